v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auto-zeroed starved discriminator and latch} -160 -480 0 0 0.5 0.5 {}
T {inverter 1, in the auto-zero loop} -120 -420 0 0 0.3 0.3 {}
T {inverter 2, latch feedback} 520 -420 0 0 0.3 0.3 {}
T {auto-zero switch} 240 280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -160 -20 0 1 {name=p3 lab=disc_in}
C {devices/opin.sym} 300 -60 3 0 {name=p4 lab=out}
C {devices/iopin.sym} 300 340 1 0 {name=p5 lab=fb}
C {devices/ipin.sym} -160 -300 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} 200 100 0 0 {name=p7 lab=az}
C {devices/ipin.sym} 340 50 0 0 {name=p8 lab=az_n}
C {devices/ipin.sym} 480 220 0 0 {name=p9 lab=lat}
C {devices/ipin.sym} 480 -200 0 0 {name=p10 lab=lat_n}
C {devices/ipin.sym} -160 -200 0 0 {name=p11 lab=hold}
C {devices/ipin.sym} 120 -200 0 0 {name=p12 lab=hold_n}
N -160 -300 -20 -300 {lab=vbp}
N -160 -200 -20 -200 {lab=hold}
N 20 -360 20 -330 {lab=vdd}
N 20 -360 220 -360 {lab=vdd}
N 220 -360 220 -230 {lab=vdd}
N -160 -360 20 -360 {lab=vdd}
N 20 -270 20 -230 {lab=h1}
N 20 -170 20 -150 {lab=p1}
N 20 -150 20 -130 {lab=p1}
N 20 -150 220 -150 {lab=p1}
N 220 -150 220 -170 {lab=p1}
N 120 -200 180 -200 {lab=hold_n}
N -160 -20 -60 -20 {lab=disc_in}
N -60 -100 -60 -20 {lab=disc_in}
N -60 -20 -60 40 {lab=disc_in}
N -60 -100 -20 -100 {lab=disc_in}
N -60 40 -20 40 {lab=disc_in}
N 20 -70 20 -20 {lab=out}
N 20 -20 20 10 {lab=out}
N 20 -20 300 -20 {lab=out}
N 300 -60 300 -20 {lab=out}
N 300 -20 420 -20 {lab=out}
N 420 -20 540 -20 {lab=out}
N 300 -20 300 70 {lab=out}
N 420 -20 420 20 {lab=out}
N 20 70 20 100 {lab=vss}
N 200 100 260 100 {lab=az}
N 300 130 300 190 {lab=fb}
N 300 190 420 190 {lab=fb}
N 300 190 300 340 {lab=fb}
N 420 190 420 200 {lab=fb}
N 340 50 380 50 {lab=az_n}
N 540 -100 540 -20 {lab=out}
N 540 -20 540 40 {lab=out}
N 540 -100 580 -100 {lab=out}
N 540 40 580 40 {lab=out}
N 480 -200 580 -200 {lab=lat_n}
N 620 -360 620 -330 {lab=vdd}
N 220 -360 620 -360 {lab=vdd}
N 620 -360 820 -360 {lab=vdd}
N 820 -360 820 -230 {lab=vdd}
N 620 -270 620 -230 {lab=h2}
N 620 -170 620 -150 {lab=p2}
N 620 -150 620 -130 {lab=p2}
N 620 -150 820 -150 {lab=p2}
N 820 -150 820 -170 {lab=p2}
N 620 -70 620 -20 {lab=disc_in}
N 620 -20 620 10 {lab=disc_in}
N 620 -20 700 -20 {lab=disc_in}
N 620 70 620 130 {lab=n2}
N 620 190 620 250 {lab=n2s}
N 620 310 620 340 {lab=vss}
N 480 220 540 220 {lab=lat}
N 540 160 540 220 {lab=lat}
N 540 220 540 280 {lab=lat}
N 540 160 580 160 {lab=lat}
N 540 280 580 280 {lab=lat}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MH1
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
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {L=2 W=0.42: copy of the vbp diode} 40 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=ME1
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
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {L=0.5: enable,
off leakage fA} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MB1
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
C {devices/lab_pin.sym} 220 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {L=0.5: bypass, off leakage fA} 240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {L=0.35: headroom at ss_cold,
0.5 pA off at ff_hot} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {lvt L=0.5: Vgs 0.46 V at 100 nA} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MS
L=0.29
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
C {devices/lab_pin.sym} 300 100 0 1 {name=l7 sig_type=std_logic lab=vss}
T {L=0.29: trimmed against
the lvt dummies over corners} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MDO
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 80 0 1 {name=l9 sig_type=std_logic lab=out}
T {dummy on out: out stays put,
nothing flows back into fb} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 230 0 0 {name=MDF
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 230 0 0 {name=l11 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} 420 260 0 1 {name=l12 sig_type=std_logic lab=fb}
T {dummy on fb: takes the fb share of the channel} 440 240 0 0 0.2 0.2 {}
T {No PMOS half: it cannot conduct at the 0.35 to 0.48 V auto-zero level
and only adds injection. Dummies are lvt because the kit gives a minimum
nfet_01v8 56 mV of Vth sigma against 22 mV for lvt. Switch length and
dummies were trimmed for 1 ns az edges.} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MH2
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
C {devices/lab_pin.sym} 620 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 sig_type=std_logic lab=vbp}
T {copy of MH1} 640 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=ME2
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
C {devices/lab_pin.sym} 620 -200 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {L=0.5: below the header, so h2
never drains into disc_in} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MB2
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
C {devices/lab_pin.sym} 820 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l17 sig_type=std_logic lab=hold_n}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {matched to MP1} 640 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 40 0 0 {name=MN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 40 0 1 {name=l19 sig_type=std_logic lab=vss}
T {matched to MN1} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNE1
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
C {devices/lab_pin.sym} 620 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two in series:
0.3 pA off at ff_hot} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MNE2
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
C {devices/lab_pin.sym} 620 280 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 340 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l24 sig_type=std_logic lab=disc_in}
C {devices/lab_wire.sym} 20 -250 0 0 {name=w1 sig_type=std_logic lab=h1}
C {devices/lab_wire.sym} 120 -150 0 0 {name=w2 sig_type=std_logic lab=p1}
C {devices/lab_wire.sym} 620 -250 0 0 {name=w3 sig_type=std_logic lab=h2}
C {devices/lab_wire.sym} 720 -150 0 0 {name=w4 sig_type=std_logic lab=p2}
C {devices/lab_wire.sym} 620 100 0 0 {name=w5 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 620 220 0 0 {name=w6 sig_type=std_logic lab=n2s}
