v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pixel readout: the held bit onto the column line while sel is high} -160 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -160 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 -350 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -20 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -160 -200 0 0 {name=p4 lab=hold_n}
C {devices/ipin.sym} -160 300 0 0 {name=p5 lab=sel}
C {devices/iopin.sym} 720 0 0 1 {name=p6 lab=col}
N -160 -200 -20 -200 {lab=hold_n}
N 20 -260 20 -230 {lab=vdd}
N 20 -170 20 -130 {lab=norp}
N -160 -20 -60 -20 {lab=out}
N -60 -100 -60 -20 {lab=out}
N -60 -20 -60 40 {lab=out}
N -60 -100 -20 -100 {lab=out}
N -60 40 -20 40 {lab=out}
N 20 -70 20 -20 {lab=bit}
N 20 -20 20 10 {lab=bit}
N 20 -20 140 -20 {lab=bit}
N 140 -20 140 10 {lab=bit}
N 140 -20 260 -20 {lab=bit}
N 80 40 100 40 {lab=hold_n}
N 20 70 20 100 {lab=vss}
N 140 70 140 100 {lab=vss}
N 20 100 140 100 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MHOLDP
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MOUTP
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {W=0.84: two in series} 40 -140 0 0 0.2 0.2 {}
T {L=0.35 throughout: 60 nA of idle
current at ff_hot with L=0.15} -220 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MOUTN
L=0.35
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
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=MHOLDN
L=0.35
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
C {devices/lab_pin.sym} 140 40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 40 0 0 {name=l6 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=vss}
T {minimum: one gate on out} -60 130 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 -150 0 0 {name=w1 sig_type=std_logic lab=norp}
C {devices/lab_wire.sym} 200 -20 0 0 {name=w2 sig_type=std_logic lab=bit}
N 260 -60 260 -20 {lab=bit}
N 260 -20 260 60 {lab=bit}
N 260 -60 280 -60 {lab=bit}
N 260 60 280 60 {lab=bit}
N 320 -120 320 -90 {lab=vdd}
N 320 -30 320 0 {lab=bit_n}
N 320 0 320 30 {lab=bit_n}
N 320 0 520 0 {lab=bit_n}
N 320 90 320 120 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MINVP
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 320 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MINVN
L=0.35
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
C {devices/lab_pin.sym} 320 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 120 0 1 {name=l11 sig_type=std_logic lab=vss}
T {2:1 for equal edges} 260 150 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 420 0 0 0 {name=w3 sig_type=std_logic lab=bit_n}
N -160 300 240 300 {lab=sel}
N 240 260 240 300 {lab=sel}
N 240 300 240 340 {lab=sel}
N 240 260 260 260 {lab=sel}
N 240 340 260 340 {lab=sel}
N 300 200 300 230 {lab=vdd}
N 300 290 300 300 {lab=sel_n}
N 300 300 300 310 {lab=sel_n}
N 300 300 400 300 {lab=sel_n}
N 300 370 300 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 260 0 0 {name=MSELP
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 300 260 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 200 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 340 0 0 {name=MSELN
L=0.35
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
C {devices/lab_pin.sym} 300 340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 300 0 1 {name=l16 sig_type=std_logic lab=sel_n}
T {local sel_n for the PMOS enable, 2:1} 200 430 0 0 0.2 0.2 {}
N 520 -120 520 0 {lab=bit_n}
N 520 0 520 120 {lab=bit_n}
N 520 -120 560 -120 {lab=bit_n}
N 520 120 560 120 {lab=bit_n}
N 600 -180 600 -150 {lab=vdd}
N 600 -90 600 -70 {lab=drive}
N 600 -10 600 0 {lab=col}
N 600 0 600 10 {lab=col}
N 600 0 720 0 {lab=col}
N 600 70 600 90 {lab=drive}
N 600 150 600 180 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -120 0 0 {name=MDRIVEP
L=0.35
W=1.68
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
C {devices/lab_pin.sym} 600 -120 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 -40 0 0 {name=MENABLEP
L=0.35
W=1.68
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
C {devices/lab_pin.sym} 600 -40 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l20 sig_type=std_logic lab=sel_n}
C {sky130_fd_pr/nfet_01v8.sym} 580 40 0 0 {name=MENABLEN
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 600 40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 40 0 0 {name=l22 sig_type=std_logic lab=sel}
C {sky130_fd_pr/nfet_01v8.sym} 580 120 0 0 {name=MDRIVEN
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 600 120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 180 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 600 -80 0 0 {name=w4 sig_type=std_logic lab=drive}
C {devices/lab_wire.sym} 600 80 0 0 {name=w5 sig_type=std_logic lab=drive}
T {1.68/0.84 stacks: 5.3x the keeper
at ss_cold from the far end} 640 -200 0 0 0.2 0.2 {}
T {inverter and transmission gate: no node
floats while sel is low} 640 60 0 0 0.2 0.2 {}
