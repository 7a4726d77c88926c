v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switches and dynamic follower} -160 -300 0 0 0.6 0.6 {}
C {devices/iopin.sym} 420 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -160 -100 0 1 {name=p3 lab=in}
C {devices/ipin.sym} -80 80 0 0 {name=p4 lab=vref1}
C {devices/ipin.sym} 120 80 0 0 {name=p5 lab=vref2}
C {devices/ipin.sym} -80 0 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} 120 0 0 0 {name=p7 lab=thr}
C {devices/ipin.sym} 340 50 0 0 {name=p8 lab=fol}
C {devices/iopin.sym} 420 140 1 0 {name=p9 lab=tail}
C {devices/opin.sym} 700 0 0 0 {name=p10 lab=fol_out}
N -160 -100 20 -100 {lab=in}
N 20 -100 220 -100 {lab=in}
N 220 -100 380 -100 {lab=in}
N 20 -100 20 -30 {lab=in}
N 220 -100 220 -30 {lab=in}
N -80 0 -20 0 {lab=rst}
N 20 30 20 80 {lab=vref1}
N -80 80 20 80 {lab=vref1}
N 120 0 180 0 {lab=thr}
N 220 30 220 80 {lab=vref2}
N 120 80 220 80 {lab=vref2}
N 420 -180 420 -130 {lab=vdd}
N 420 -70 420 0 {lab=fol_out}
N 420 0 420 20 {lab=fol_out}
N 420 0 580 0 {lab=fol_out}
N 580 0 580 30 {lab=fol_out}
N 580 0 640 0 {lab=fol_out}
N 640 0 700 0 {lab=fol_out}
N 580 90 640 90 {lab=fol_out}
N 640 90 640 0 {lab=fol_out}
N 340 50 380 50 {lab=fol}
N 420 80 420 140 {lab=tail}
N 500 60 540 60 {lab=fol_n}
N 900 0 940 0 {lab=fol}
N 940 -60 940 0 {lab=fol}
N 940 0 940 60 {lab=fol}
N 940 -60 980 -60 {lab=fol}
N 940 60 980 60 {lab=fol}
N 1020 -130 1020 -90 {lab=vdd}
N 1020 -30 1020 0 {lab=fol_n}
N 1020 0 1020 30 {lab=fol_n}
N 1020 0 1100 0 {lab=fol_n}
N 1020 90 1020 130 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MRST
L=0.15
W=0.42
nf=1
ad="'W * 0.29 / 2'"
pd="'W + 0.29'"
as="'W * 0.29'"
ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
T {lvt minimum, twin of MTHR
so the injections cancel} -120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MTHR
L=0.15
W=0.42
nf=1
ad="'W * 0.29 / 2'"
pd="'W + 0.29'"
as="'W * 0.29'"
ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {drain on in shared with MRST,
so each counts half of it} 120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MFOL
L=0.8
W=0.84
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
C {devices/lab_pin.sym} 420 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
T {0.84/0.8: 1.4 fF on in, gain 0.85} 460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MSW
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
C {devices/lab_pin.sym} 420 50 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum: under 1 mV at 100 nA;
the sink units sit in fe_bias} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MKICK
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 60 0 0 {name=l6 sig_type=std_logic lab=fol_n}
T {L=2: its channel charge pulls
fol_out down when fol rises} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MINVP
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
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {L=0.5: low off current} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MINVN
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
C {devices/lab_pin.sym} 1020 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l11 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l12 sig_type=std_logic lab=fol_n}
T {local fol_n for the kick;
minimum, 6 pA off at ff_hot} 1060 80 0 0 0.2 0.2 {}
