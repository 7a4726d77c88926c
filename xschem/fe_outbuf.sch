v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output gate: hit is the latched bit while hold is high, and low during a read} -160 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -160 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 -290 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -20 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -160 -200 0 0 {name=p4 lab=hold_n}
C {devices/opin.sym} 560 0 0 0 {name=p5 lab=hit}
N -160 -200 -20 -200 {lab=hold_n}
N 20 -260 20 -230 {lab=vdd}
N 20 -170 20 -130 {lab=norp}
N -160 -20 -60 -20 {lab=out}
N -60 -100 -60 -20 {lab=out}
N -60 -20 -60 40 {lab=out}
N -60 -100 -20 -100 {lab=out}
N -60 40 -20 40 {lab=out}
N 20 -70 20 -20 {lab=nor}
N 20 -20 20 10 {lab=nor}
N 20 -20 140 -20 {lab=nor}
N 140 -20 140 10 {lab=nor}
N 140 -20 260 -20 {lab=nor}
N 80 40 100 40 {lab=hold_n}
N 20 70 20 100 {lab=vss}
N 140 70 140 100 {lab=vss}
N 20 100 140 100 {lab=vss}
N 260 -60 260 -20 {lab=nor}
N 260 -20 260 60 {lab=nor}
N 260 -60 280 -60 {lab=nor}
N 260 60 280 60 {lab=nor}
N 320 -120 320 -90 {lab=vdd}
N 320 -30 320 0 {lab=mid}
N 320 0 320 30 {lab=mid}
N 320 0 400 0 {lab=mid}
N 320 90 320 120 {lab=vss}
N 400 -60 400 0 {lab=mid}
N 400 0 400 60 {lab=mid}
N 400 -60 420 -60 {lab=mid}
N 400 60 420 60 {lab=mid}
N 460 -120 460 -90 {lab=vdd}
N 460 -30 460 0 {lab=hit}
N 460 0 460 30 {lab=hit}
N 460 0 560 0 {lab=hit}
N 460 90 460 120 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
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
T {L=0.35 throughout: 68 nA of
leakage at ff_hot with L=0.15} -220 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=M7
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
C {devices/lab_pin.sym} 460 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=M8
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
C {devices/lab_pin.sym} 460 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 120 0 1 {name=l15 sig_type=std_logic lab=vss}
T {drives the column line} 420 150 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 -150 0 0 {name=w1 sig_type=std_logic lab=norp}
C {devices/lab_wire.sym} 200 -20 0 0 {name=w2 sig_type=std_logic lab=nor}
C {devices/lab_wire.sym} 360 0 0 0 {name=w3 sig_type=std_logic lab=mid}
