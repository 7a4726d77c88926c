v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=hold_n}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=hit}
T {Output gate: hit is the latched bit while hold is high and low during a read} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=lM1_20_-130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lM1_-20_-100 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 -70 0 1 {name=lM1_20_-70 sig_type=std_logic lab=norp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=lM1_20_-100 sig_type=std_logic lab=vdd}
T {L=0.35: 68 nA leakage at ff_hot with L=0.15} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM2_20_-30 sig_type=std_logic lab=norp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM2_-20_0 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM2_20_30 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM2_20_0 sig_type=std_logic lab=vdd}
T {W=0.84: two in series} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 90 0 1 {name=lM3_20_90 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} -20 120 0 0 {name=lM3_-20_120 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 150 0 1 {name=lM3_20_150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=lM3_20_120 sig_type=std_logic lab=vss}
T {minimum: one gate on out} 60 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M4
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
C {devices/lab_pin.sym} 220 90 0 1 {name=lM4_220_90 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 180 120 0 0 {name=lM4_180_120 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 220 150 0 1 {name=lM4_220_150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 120 0 1 {name=lM4_220_120 sig_type=std_logic lab=vss}
T {minimum} 260 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM5_420_-30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=lM5_380_0 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 420 30 0 1 {name=lM5_420_30 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 0 0 1 {name=lM5_420_0 sig_type=std_logic lab=vdd}
T {2:1 for equal edges} 460 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M6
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
C {devices/lab_pin.sym} 420 90 0 1 {name=lM6_420_90 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 120 0 0 {name=lM6_380_120 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 420 150 0 1 {name=lM6_420_150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 1 {name=lM6_420_120 sig_type=std_logic lab=vss}
T {minimum} 460 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=lM7_620_-30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM7_580_0 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 30 0 1 {name=lM7_620_30 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 620 0 0 1 {name=lM7_620_0 sig_type=std_logic lab=vdd}
T {W=1.68: drives the column line} 660 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M8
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
C {devices/lab_pin.sym} 620 90 0 1 {name=lM8_620_90 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 580 120 0 0 {name=lM8_580_120 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 150 0 1 {name=lM8_620_150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=lM8_620_120 sig_type=std_logic lab=vss}
T {W=0.84: drives the column line} 660 110 0 0 0.25 0.25 {}
