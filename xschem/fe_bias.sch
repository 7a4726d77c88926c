v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: vbp for the inverter headers and the follower's sink} -420 -420 0 0 0.5 0.5 {}
T {vbp leg: unit 0, units 1 to 3 by fast} -40 -260 0 0 0.3 0.3 {}
T {follower sink on tail: the same units} 860 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -420 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -420 200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -420 260 0 0 {name=p3 lab=vref1}
C {devices/ipin.sym} -420 -300 0 0 {name=p4 lab=bias}
C {devices/ipin.sym} -420 300 0 0 {name=p5 lab=fast}
C {devices/opin.sym} 700 -200 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} 860 -110 0 1 {name=p7 lab=tail}
N -420 200 -280 200 {lab=vss}
N -280 200 20 200 {lab=vss}
N -280 -340 -140 -340 {lab=vdd}
N -280 -340 -280 -290 {lab=vdd}
N -140 -340 -140 -290 {lab=vdd}
N -420 -340 -280 -340 {lab=vdd}
N -280 -230 -280 -200 {lab=vbp}
N -320 -260 -340 -260 {lab=vbp}
N -340 -260 -340 -200 {lab=vbp}
N -340 -200 -280 -200 {lab=vbp}
N -280 -200 -140 -200 {lab=vbp}
N -140 -230 -140 -200 {lab=vbp}
N -140 -200 -80 -200 {lab=vbp}
N -80 -200 -80 -170 {lab=vbp}
N -80 -200 20 -200 {lab=vbp}
N 20 -200 220 -200 {lab=vbp}
N 220 -200 420 -200 {lab=vbp}
N 420 -200 620 -200 {lab=vbp}
N 620 -200 700 -200 {lab=vbp}
N -80 -110 -80 -80 {lab=bias_n}
N -280 -30 -280 -10 {lab=vdd}
N -280 30 -280 60 {lab=bias_n}
N -280 60 -280 90 {lab=bias_n}
N -280 60 -200 60 {lab=bias_n}
N -280 150 -280 200 {lab=vss}
N -320 0 -340 0 {lab=bias}
N -340 0 -340 60 {lab=bias}
N -340 60 -340 120 {lab=bias}
N -340 120 -320 120 {lab=bias}
N -380 60 -340 60 {lab=bias}
N 20 200 220 200 {lab=vss}
N 220 200 420 200 {lab=vss}
N 420 200 620 200 {lab=vss}
N 620 200 920 200 {lab=vss}
N 920 200 1120 200 {lab=vss}
N 1120 200 1320 200 {lab=vss}
N 1320 200 1520 200 {lab=vss}
N 860 -110 920 -110 {lab=tail}
N 920 -110 1120 -110 {lab=tail}
N 1120 -110 1320 -110 {lab=tail}
N 1320 -110 1520 -110 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -300 -260 0 0 {name=MDIODE
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {0.42/2 diode,
copied 1:1 by the headers} -420 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -260 0 0 {name=MPULL
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -260 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -260 0 0 {name=l3 sig_type=std_logic lab=bias}
T {L=0.5: leaks 2 nA
at L=0.15, ff_hot} -140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -140 0 0 {name=CKICK model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 -80 0 1 {name=l4 sig_type=std_logic lab=bias_n}
T {3x3 kick: vbp starts
near its level} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MINVP
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -10 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MINVN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 60 0 0 {name=l8 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -200 60 0 1 {name=l9 sig_type=std_logic lab=bias_n}
T {local bias_n for the kick;
minimum NMOS, 6 pA off at ff_hot} -420 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MSW0
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -140 0 1 {name=lsw0 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -140 0 0 {name=lswg0 sig_type=std_logic lab=bias}
N 20 -200 20 -170 {lab=vbp}
N 20 -110 20 10 {lab=tail0}
C {devices/lab_wire.sym} 20 -10 0 0 {name=wtleg0 sig_type=std_logic lab=tail0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 40 0 0 {name=MUNIT0
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 40 0 1 {name=luleg0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MDEGEN0
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 140 0 1 {name=ldleg0 sig_type=std_logic lab=vss}
N 20 70 20 110 {lab=degen0}
C {devices/lab_wire.sym} 20 90 0 0 {name=wdleg0 sig_type=std_logic lab=degen0}
N 20 170 20 200 {lab=vss}
N -20 40 -40 40 {lab=vref1}
N -40 40 -40 90 {lab=vref1}
N -40 90 -40 140 {lab=vref1}
N -40 140 -20 140 {lab=vref1}
C {devices/lab_pin.sym} -40 90 0 0 {name=lvleg0 sig_type=std_logic lab=vref1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MSW1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -140 0 1 {name=lsw1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -140 0 0 {name=lswg1 sig_type=std_logic lab=bias}
N 220 -200 220 -170 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MFAST1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -60 0 1 {name=lfa1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -60 0 0 {name=lfag1 sig_type=std_logic lab=fast}
N 220 -110 220 -90 {lab=leg1}
N 220 -30 220 10 {lab=tail1}
C {devices/lab_wire.sym} 220 -100 0 0 {name=wl1 sig_type=std_logic lab=leg1}
C {devices/lab_wire.sym} 220 -10 0 0 {name=wtleg1 sig_type=std_logic lab=tail1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 40 0 0 {name=MUNIT1
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 40 0 1 {name=luleg1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MDEGEN1
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 140 0 1 {name=ldleg1 sig_type=std_logic lab=vss}
N 220 70 220 110 {lab=degen1}
C {devices/lab_wire.sym} 220 90 0 0 {name=wdleg1 sig_type=std_logic lab=degen1}
N 220 170 220 200 {lab=vss}
N 180 40 160 40 {lab=vref1}
N 160 40 160 90 {lab=vref1}
N 160 90 160 140 {lab=vref1}
N 160 140 180 140 {lab=vref1}
C {devices/lab_pin.sym} 160 90 0 0 {name=lvleg1 sig_type=std_logic lab=vref1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MSW2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -140 0 1 {name=lsw2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -140 0 0 {name=lswg2 sig_type=std_logic lab=bias}
N 420 -200 420 -170 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MFAST2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -60 0 1 {name=lfa2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -60 0 0 {name=lfag2 sig_type=std_logic lab=fast}
N 420 -110 420 -90 {lab=leg2}
N 420 -30 420 10 {lab=tail2}
C {devices/lab_wire.sym} 420 -100 0 0 {name=wl2 sig_type=std_logic lab=leg2}
C {devices/lab_wire.sym} 420 -10 0 0 {name=wtleg2 sig_type=std_logic lab=tail2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 40 0 0 {name=MUNIT2
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 40 0 1 {name=luleg2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MDEGEN2
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 140 0 1 {name=ldleg2 sig_type=std_logic lab=vss}
N 420 70 420 110 {lab=degen2}
C {devices/lab_wire.sym} 420 90 0 0 {name=wdleg2 sig_type=std_logic lab=degen2}
N 420 170 420 200 {lab=vss}
N 380 40 360 40 {lab=vref1}
N 360 40 360 90 {lab=vref1}
N 360 90 360 140 {lab=vref1}
N 360 140 380 140 {lab=vref1}
C {devices/lab_pin.sym} 360 90 0 0 {name=lvleg2 sig_type=std_logic lab=vref1}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MSW3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -140 0 1 {name=lsw3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -140 0 0 {name=lswg3 sig_type=std_logic lab=bias}
N 620 -200 620 -170 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MFAST3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -60 0 1 {name=lfa3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -60 0 0 {name=lfag3 sig_type=std_logic lab=fast}
N 620 -110 620 -90 {lab=leg3}
N 620 -30 620 10 {lab=tail3}
C {devices/lab_wire.sym} 620 -100 0 0 {name=wl3 sig_type=std_logic lab=leg3}
C {devices/lab_wire.sym} 620 -10 0 0 {name=wtleg3 sig_type=std_logic lab=tail3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 40 0 0 {name=MUNIT3
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 40 0 1 {name=luleg3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MDEGEN3
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 140 0 1 {name=ldleg3 sig_type=std_logic lab=vss}
N 620 70 620 110 {lab=degen3}
C {devices/lab_wire.sym} 620 90 0 0 {name=wdleg3 sig_type=std_logic lab=degen3}
N 620 170 620 200 {lab=vss}
N 580 40 560 40 {lab=vref1}
N 560 40 560 90 {lab=vref1}
N 560 90 560 140 {lab=vref1}
N 560 140 580 140 {lab=vref1}
C {devices/lab_pin.sym} 560 90 0 0 {name=lvleg3 sig_type=std_logic lab=vref1}
N 920 -110 920 10 {lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 40 0 0 {name=MSINKUNIT0
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 40 0 1 {name=lusink0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MSINKDEGEN0
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 140 0 1 {name=ldsink0 sig_type=std_logic lab=vss}
N 920 70 920 110 {lab=sinkdegen0}
C {devices/lab_wire.sym} 920 90 0 0 {name=wdsink0 sig_type=std_logic lab=sinkdegen0}
N 920 170 920 200 {lab=vss}
N 880 40 860 40 {lab=vref1}
N 860 40 860 90 {lab=vref1}
N 860 90 860 140 {lab=vref1}
N 860 140 880 140 {lab=vref1}
C {devices/lab_pin.sym} 860 90 0 0 {name=lvsink0 sig_type=std_logic lab=vref1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MSINKFAST1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=lsf1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=lsfg1 sig_type=std_logic lab=fast}
N 1120 -110 1120 -90 {lab=tail}
N 1120 -30 1120 10 {lab=sink1}
C {devices/lab_wire.sym} 1120 -10 0 0 {name=wtsink1 sig_type=std_logic lab=sink1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 40 0 0 {name=MSINKUNIT1
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 40 0 1 {name=lusink1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=MSINKDEGEN1
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 140 0 1 {name=ldsink1 sig_type=std_logic lab=vss}
N 1120 70 1120 110 {lab=sinkdegen1}
C {devices/lab_wire.sym} 1120 90 0 0 {name=wdsink1 sig_type=std_logic lab=sinkdegen1}
N 1120 170 1120 200 {lab=vss}
N 1080 40 1060 40 {lab=vref1}
N 1060 40 1060 90 {lab=vref1}
N 1060 90 1060 140 {lab=vref1}
N 1060 140 1080 140 {lab=vref1}
C {devices/lab_pin.sym} 1060 90 0 0 {name=lvsink1 sig_type=std_logic lab=vref1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MSINKFAST2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=lsf2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=lsfg2 sig_type=std_logic lab=fast}
N 1320 -110 1320 -90 {lab=tail}
N 1320 -30 1320 10 {lab=sink2}
C {devices/lab_wire.sym} 1320 -10 0 0 {name=wtsink2 sig_type=std_logic lab=sink2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 40 0 0 {name=MSINKUNIT2
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 40 0 1 {name=lusink2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=MSINKDEGEN2
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 140 0 1 {name=ldsink2 sig_type=std_logic lab=vss}
N 1320 70 1320 110 {lab=sinkdegen2}
C {devices/lab_wire.sym} 1320 90 0 0 {name=wdsink2 sig_type=std_logic lab=sinkdegen2}
N 1320 170 1320 200 {lab=vss}
N 1280 40 1260 40 {lab=vref1}
N 1260 40 1260 90 {lab=vref1}
N 1260 90 1260 140 {lab=vref1}
N 1260 140 1280 140 {lab=vref1}
C {devices/lab_pin.sym} 1260 90 0 0 {name=lvsink2 sig_type=std_logic lab=vref1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MSINKFAST3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=lsf3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=lsfg3 sig_type=std_logic lab=fast}
N 1520 -110 1520 -90 {lab=tail}
N 1520 -30 1520 10 {lab=sink3}
C {devices/lab_wire.sym} 1520 -10 0 0 {name=wtsink3 sig_type=std_logic lab=sink3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 40 0 0 {name=MSINKUNIT3
L=5.4
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 40 0 1 {name=lusink3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=MSINKDEGEN3
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 140 0 1 {name=ldsink3 sig_type=std_logic lab=vss}
N 1520 70 1520 110 {lab=sinkdegen3}
C {devices/lab_wire.sym} 1520 90 0 0 {name=wdsink3 sig_type=std_logic lab=sinkdegen3}
N 1520 170 1520 200 {lab=vss}
N 1480 40 1460 40 {lab=vref1}
N 1460 40 1460 90 {lab=vref1}
N 1460 90 1460 140 {lab=vref1}
N 1460 140 1480 140 {lab=vref1}
C {devices/lab_pin.sym} 1460 90 0 0 {name=lvsink3 sig_type=std_logic lab=vref1}
T {minimum switches: the leg is cut while bias is low,
and units 1 to 3 join in fast mode} 0 250 0 0 0.2 0.2 {}
T {thick oxide 1.26/5.4 over an L=12 degeneration:
25 nA each, 0.34x at ss_cold, 2.6x at ff_hot} 0 300 0 0 0.2 0.2 {}
