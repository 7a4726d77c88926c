v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column end: keeper, receiver and park of the readout line} -200 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -190 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=col}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=park}
C {devices/opin.sym} 600 0 0 0 {name=p5 lab=col_bit}
N -200 0 100 0 {lab=col}
N 100 -120 100 -90 {lab=vdd}
N 100 -30 100 0 {lab=col}
N 100 0 100 30 {lab=col}
N 100 90 100 120 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 -60 0 0 {name=MKEEPP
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
C {devices/lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l3 sig_type=std_logic lab=col_n}
C {sky130_fd_pr/nfet_01v8.sym} 80 60 0 0 {name=MKEEPN
L=8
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
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 60 0 0 {name=l6 sig_type=std_logic lab=col_n}
T {weak keeper, 0.42/2 up and 0.42/8 down:
the far driver wins by 5.3x at ss_cold} -160 -140 0 0 0.2 0.2 {}
N 100 0 220 0 {lab=col}
N 220 0 220 30 {lab=col}
N 220 90 220 120 {lab=vss}
N -200 160 160 160 {lab=park}
N 160 60 160 160 {lab=park}
N 160 60 180 60 {lab=park}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MPARK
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
C {devices/lab_pin.sym} 220 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum: col low in 3.8 ns at ss_cold} 60 190 0 0 0.2 0.2 {}
N 220 0 280 0 {lab=col}
N 280 -60 280 0 {lab=col}
N 280 0 280 60 {lab=col}
N 280 -60 300 -60 {lab=col}
N 280 60 300 60 {lab=col}
N 340 -120 340 -90 {lab=vdd}
N 340 -30 340 0 {lab=col_n}
N 340 0 340 30 {lab=col_n}
N 340 0 440 0 {lab=col_n}
N 340 90 340 120 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MRECEIVEP
L=0.15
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
C {devices/lab_pin.sym} 340 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 60 0 0 {name=MRECEIVEN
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
C {devices/lab_pin.sym} 340 60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 390 0 0 0 {name=w1 sig_type=std_logic lab=col_n}
T {2:1 at minimum length: on vdig,
outside the pixel's idle current} 260 -180 0 0 0.2 0.2 {}
N 440 -60 440 0 {lab=col_n}
N 440 0 440 60 {lab=col_n}
N 440 -60 460 -60 {lab=col_n}
N 440 60 460 60 {lab=col_n}
N 500 -120 500 -90 {lab=vdd}
N 500 -30 500 0 {lab=col_bit}
N 500 0 500 30 {lab=col_bit}
N 500 0 600 0 {lab=col_bit}
N 500 90 500 120 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=MOUTP
L=0.15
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
C {devices/lab_pin.sym} 500 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MOUTN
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
C {devices/lab_pin.sym} 500 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2:1 into the sequencer's input} 440 150 0 0 0.2 0.2 {}
