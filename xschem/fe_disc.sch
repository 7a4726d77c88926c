v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {fe_disc: auto-zeroed starved discriminator and latch} 40 -880 0 0 0.5 0.5 {}
T {inverter 1 (az loop)} 340 -790 0 0 0.4 0.4 {}
T {inverter 2 (latch feedback)} 940 -790 0 0 0.4 0.4 {}
T {auto-zero switch} 1540 -520 0 0 0.4 0.4 {}
T {No PMOS half: it cannot conduct at the 0.35 to 0.48 V auto-zero level
and only adds injection. Dummies are lvt because the kit gives a minimum
nfet_01v8 56 mV of Vth sigma against 22 mV for lvt. Switch length and
dummies are trimmed for 1 ns az edges.} 1540 20 0 0 0.25 0.25 {}
C {iopin.sym} 100 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -710 0 0 {name=p2 lab=vss}
C {iopin.sym} 100 -660 0 0 {name=p3 lab=disc_in}
C {opin.sym} 100 -610 0 0 {name=p4 lab=out}
C {iopin.sym} 100 -560 0 0 {name=p5 lab=fb}
C {ipin.sym} 100 -510 0 0 {name=p6 lab=vbp}
C {ipin.sym} 100 -460 0 0 {name=p7 lab=az}
C {ipin.sym} 100 -410 0 0 {name=p8 lab=az_n}
C {ipin.sym} 100 -360 0 0 {name=p9 lab=lat}
C {ipin.sym} 100 -310 0 0 {name=p10 lab=lat_n}
C {ipin.sym} 100 -260 0 0 {name=p11 lab=hold}
C {ipin.sym} 100 -210 0 0 {name=p12 lab=hold_n}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MH1
L=2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 420 -730 420 -750 {lab=vdd}
C {lab_pin.sym} 420 -750 3 1 {name=l100 sig_type=std_logic lab=vdd}
N 420 -670 420 -650 {lab=h1}
C {lab_pin.sym} 420 -650 1 1 {name=l101 sig_type=std_logic lab=h1}
N 380 -700 360 -700 {lab=vbp}
C {lab_pin.sym} 360 -700 0 0 {name=l102 sig_type=std_logic lab=vbp}
N 420 -700 440 -700 {lab=vdd}
C {lab_pin.sym} 440 -700 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {L=2 W=0.42: copy of the vbp diode} 460 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=ME1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 420 -590 420 -610 {lab=h1}
C {lab_pin.sym} 420 -610 3 1 {name=l104 sig_type=std_logic lab=h1}
N 420 -530 420 -510 {lab=p1}
C {lab_pin.sym} 420 -510 1 1 {name=l105 sig_type=std_logic lab=p1}
N 380 -560 360 -560 {lab=hold}
C {lab_pin.sym} 360 -560 0 0 {name=l106 sig_type=std_logic lab=hold}
N 420 -560 440 -560 {lab=vdd}
C {lab_pin.sym} 440 -560 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {L=0.5: enable, off leakage fA} 460 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -630 0 0 {name=MB1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -660 620 -680 {lab=vdd}
C {lab_pin.sym} 620 -680 3 1 {name=l108 sig_type=std_logic lab=vdd}
N 620 -600 620 -580 {lab=p1}
C {lab_pin.sym} 620 -580 1 1 {name=l109 sig_type=std_logic lab=p1}
N 580 -630 560 -630 {lab=hold_n}
C {lab_pin.sym} 560 -630 0 0 {name=l110 sig_type=std_logic lab=hold_n}
N 620 -630 640 -630 {lab=vdd}
C {lab_pin.sym} 640 -630 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {L=0.5: bypass, off leakage fA} 660 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MP1
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 420 -450 420 -470 {lab=p1}
C {lab_pin.sym} 420 -470 3 1 {name=l112 sig_type=std_logic lab=p1}
N 420 -390 420 -370 {lab=out}
C {lab_pin.sym} 420 -370 1 1 {name=l113 sig_type=std_logic lab=out}
N 380 -420 360 -420 {lab=disc_in}
C {lab_pin.sym} 360 -420 0 0 {name=l114 sig_type=std_logic lab=disc_in}
N 420 -420 440 -420 {lab=vdd}
C {lab_pin.sym} 440 -420 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {L=0.35: headroom at ss_cold, 0.5 pA off at ff_hot} 460 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -280 0 0 {name=MN1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 -310 420 -330 {lab=out}
C {lab_pin.sym} 420 -330 3 1 {name=l116 sig_type=std_logic lab=out}
N 420 -250 420 -230 {lab=vss}
C {lab_pin.sym} 420 -230 1 1 {name=l117 sig_type=std_logic lab=vss}
N 380 -280 360 -280 {lab=disc_in}
C {lab_pin.sym} 360 -280 0 0 {name=l118 sig_type=std_logic lab=disc_in}
N 420 -280 440 -280 {lab=vss}
C {lab_pin.sym} 440 -280 0 1 {name=l119 sig_type=std_logic lab=vss}
T {lvt L=0.5: Vgs 0.46 V at 100 nA} 460 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MH2
L=2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -730 1020 -750 {lab=vdd}
C {lab_pin.sym} 1020 -750 3 1 {name=l120 sig_type=std_logic lab=vdd}
N 1020 -670 1020 -650 {lab=h2}
C {lab_pin.sym} 1020 -650 1 1 {name=l121 sig_type=std_logic lab=h2}
N 980 -700 960 -700 {lab=vbp}
C {lab_pin.sym} 960 -700 0 0 {name=l122 sig_type=std_logic lab=vbp}
N 1020 -700 1040 -700 {lab=vdd}
C {lab_pin.sym} 1040 -700 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {L=2 W=0.42: copy of the vbp diode} 1060 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=ME2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -590 1020 -610 {lab=h2}
C {lab_pin.sym} 1020 -610 3 1 {name=l124 sig_type=std_logic lab=h2}
N 1020 -530 1020 -510 {lab=p2}
C {lab_pin.sym} 1020 -510 1 1 {name=l125 sig_type=std_logic lab=p2}
N 980 -560 960 -560 {lab=lat_n}
C {lab_pin.sym} 960 -560 0 0 {name=l126 sig_type=std_logic lab=lat_n}
N 1020 -560 1040 -560 {lab=vdd}
C {lab_pin.sym} 1040 -560 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {L=0.5: below the header, so h2 never drains into disc_in} 1060 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -630 0 0 {name=MB2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -660 1220 -680 {lab=vdd}
C {lab_pin.sym} 1220 -680 3 1 {name=l128 sig_type=std_logic lab=vdd}
N 1220 -600 1220 -580 {lab=p2}
C {lab_pin.sym} 1220 -580 1 1 {name=l129 sig_type=std_logic lab=p2}
N 1180 -630 1160 -630 {lab=hold_n}
C {lab_pin.sym} 1160 -630 0 0 {name=l130 sig_type=std_logic lab=hold_n}
N 1220 -630 1240 -630 {lab=vdd}
C {lab_pin.sym} 1240 -630 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {L=0.5: bypass, off leakage fA} 1260 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=MP2
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -450 1020 -470 {lab=p2}
C {lab_pin.sym} 1020 -470 3 1 {name=l132 sig_type=std_logic lab=p2}
N 1020 -390 1020 -370 {lab=disc_in}
C {lab_pin.sym} 1020 -370 1 1 {name=l133 sig_type=std_logic lab=disc_in}
N 980 -420 960 -420 {lab=out}
C {lab_pin.sym} 960 -420 0 0 {name=l134 sig_type=std_logic lab=out}
N 1020 -420 1040 -420 {lab=vdd}
C {lab_pin.sym} 1040 -420 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {matched to MP1} 1060 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -280 0 0 {name=MN2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 -310 1020 -330 {lab=disc_in}
C {lab_pin.sym} 1020 -330 3 1 {name=l136 sig_type=std_logic lab=disc_in}
N 1020 -250 1020 -230 {lab=n2}
C {lab_pin.sym} 1020 -230 1 1 {name=l137 sig_type=std_logic lab=n2}
N 980 -280 960 -280 {lab=out}
C {lab_pin.sym} 960 -280 0 0 {name=l138 sig_type=std_logic lab=out}
N 1020 -280 1040 -280 {lab=vss}
C {lab_pin.sym} 1040 -280 0 1 {name=l139 sig_type=std_logic lab=vss}
T {matched to MN1} 1060 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=MNE1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1020 -170 1020 -190 {lab=n2}
C {lab_pin.sym} 1020 -190 3 1 {name=l140 sig_type=std_logic lab=n2}
N 1020 -110 1020 -90 {lab=n2s}
C {lab_pin.sym} 1020 -90 1 1 {name=l141 sig_type=std_logic lab=n2s}
N 980 -140 960 -140 {lab=lat}
C {lab_pin.sym} 960 -140 0 0 {name=l142 sig_type=std_logic lab=lat}
N 1020 -140 1040 -140 {lab=vss}
C {lab_pin.sym} 1040 -140 0 1 {name=l143 sig_type=std_logic lab=vss}
T {two in series: 0.3 pA off at ff_hot} 1060 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNE2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1020 -30 1020 -50 {lab=n2s}
C {lab_pin.sym} 1020 -50 3 1 {name=l144 sig_type=std_logic lab=n2s}
N 1020 30 1020 50 {lab=vss}
C {lab_pin.sym} 1020 50 1 1 {name=l145 sig_type=std_logic lab=vss}
N 980 0 960 0 {lab=lat}
C {lab_pin.sym} 960 0 0 0 {name=l146 sig_type=std_logic lab=lat}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -420 0 0 {name=MS
L=0.29
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 -450 1620 -470 {lab=out}
C {lab_pin.sym} 1620 -470 3 1 {name=l148 sig_type=std_logic lab=out}
N 1620 -390 1620 -370 {lab=fb}
C {lab_pin.sym} 1620 -370 1 1 {name=l149 sig_type=std_logic lab=fb}
N 1580 -420 1560 -420 {lab=az}
C {lab_pin.sym} 1560 -420 0 0 {name=l150 sig_type=std_logic lab=az}
N 1620 -420 1640 -420 {lab=vss}
C {lab_pin.sym} 1640 -420 0 1 {name=l151 sig_type=std_logic lab=vss}
T {L=0.29: trimmed against the lvt dummies over corners} 1660 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -240 0 0 {name=MDF
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1620 -270 1620 -290 {lab=fb}
C {lab_pin.sym} 1620 -290 3 1 {name=l152 sig_type=std_logic lab=fb}
N 1620 -210 1620 -190 {lab=fb}
C {lab_pin.sym} 1620 -190 1 1 {name=l153 sig_type=std_logic lab=fb}
N 1580 -240 1560 -240 {lab=az_n}
C {lab_pin.sym} 1560 -240 0 0 {name=l154 sig_type=std_logic lab=az_n}
N 1620 -240 1640 -240 {lab=vss}
C {lab_pin.sym} 1640 -240 0 1 {name=l155 sig_type=std_logic lab=vss}
T {dummy on fb: absorbs the fb share of the channel} 1660 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -80 0 0 {name=MDO
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1620 -110 1620 -130 {lab=out}
C {lab_pin.sym} 1620 -130 3 1 {name=l156 sig_type=std_logic lab=out}
N 1620 -50 1620 -30 {lab=out}
C {lab_pin.sym} 1620 -30 1 1 {name=l157 sig_type=std_logic lab=out}
N 1580 -80 1560 -80 {lab=az_n}
C {lab_pin.sym} 1560 -80 0 0 {name=l158 sig_type=std_logic lab=az_n}
N 1620 -80 1640 -80 {lab=vss}
C {lab_pin.sym} 1640 -80 0 1 {name=l159 sig_type=std_logic lab=vss}
T {dummy on out: out stays put, nothing flows back into fb} 1660 -100 0 0 0.25 0.25 {}
