v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias leg and vbp} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=vref1}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=bias}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=fast}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MDIODE L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {0.42/2 diode, copied 1:1 by the headers} -20 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MPULL L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l12 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {L=0.5: leaks 2 nA at L=0.15, ff_hot} 280 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MINVP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l16 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l17 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {local bias_n drives the kick} 580 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l19 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l20 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 10 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l22 sig_type=std_logic lab=vss}
T {min size, 6 pA off at ff_hot} 580 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CKICK W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l24 sig_type=std_logic lab=bias_n}
T {3x3 kick: vbp starts near its level} 880 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSW0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l27 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {leg cut while bias is low} -20 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MSW1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 70 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 240 100 0 0 {name=l30 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 280 130 0 1 {name=l31 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 280 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 230 0 0 {name=MFAST1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 1 {name=l33 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 240 230 0 0 {name=l34 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 280 260 0 1 {name=l35 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 280 230 0 1 {name=l36 sig_type=std_logic lab=vss}
T {three more units in fast mode} 240 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MSW2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 100 0 0 {name=l38 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 540 130 0 1 {name=l39 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 540 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=MFAST2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 200 0 1 {name=l41 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 500 230 0 0 {name=l42 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 540 260 0 1 {name=l43 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 540 230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MSW3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 760 100 0 0 {name=l46 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 800 130 0 1 {name=l47 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 800 100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 230 0 0 {name=MFAST3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 200 0 1 {name=l49 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 760 230 0 0 {name=l50 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 800 260 0 1 {name=l51 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 800 230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MUNIT0 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l53 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l55 sig_type=std_logic lab=degen0}
C {devices/lab_pin.sym} 20 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {thick oxide 1.26/5.4: 25 nA, settles in ns} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 530 0 0 {name=MDEGEN0 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 500 0 1 {name=l57 sig_type=std_logic lab=degen0}
C {devices/lab_pin.sym} -20 530 0 0 {name=l58 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 20 560 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 530 0 1 {name=l60 sig_type=std_logic lab=vss}
T {L=12 degeneration: ss_cold 0.34x, ff_hot 2.6x} -20 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=MUNIT1 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l61 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 240 400 0 0 {name=l62 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 280 430 0 1 {name=l63 sig_type=std_logic lab=degen1}
C {devices/lab_pin.sym} 280 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 530 0 0 {name=MDEGEN1 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 1 {name=l65 sig_type=std_logic lab=degen1}
C {devices/lab_pin.sym} 240 530 0 0 {name=l66 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 280 560 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 530 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=MUNIT2 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l69 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 500 400 0 0 {name=l70 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 540 430 0 1 {name=l71 sig_type=std_logic lab=degen2}
C {devices/lab_pin.sym} 540 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 530 0 0 {name=MDEGEN2 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 500 0 1 {name=l73 sig_type=std_logic lab=degen2}
C {devices/lab_pin.sym} 500 530 0 0 {name=l74 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 540 560 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 530 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=MUNIT3 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l77 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 760 400 0 0 {name=l78 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 800 430 0 1 {name=l79 sig_type=std_logic lab=degen3}
C {devices/lab_pin.sym} 800 400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 530 0 0 {name=MDEGEN3 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 500 0 1 {name=l81 sig_type=std_logic lab=degen3}
C {devices/lab_pin.sym} 760 530 0 0 {name=l82 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 800 560 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 530 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 230 0 0 {name=MSINKFAST1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 200 0 1 {name=ls33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1440 230 0 0 {name=ls34 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1480 260 0 1 {name=ls35 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1480 230 0 1 {name=ls36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 230 0 0 {name=MSINKFAST2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 200 0 1 {name=ls41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 230 0 0 {name=ls42 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1740 260 0 1 {name=ls43 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1740 230 0 1 {name=ls44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 230 0 0 {name=MSINKFAST3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 200 0 1 {name=ls49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1960 230 0 0 {name=ls50 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 2000 260 0 1 {name=ls51 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2000 230 0 1 {name=ls52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MSINKUNIT0 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=ls53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=ls54 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=ls55 sig_type=std_logic lab=sinkdegen0}
C {devices/lab_pin.sym} 1220 400 0 1 {name=ls56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 530 0 0 {name=MSINKDEGEN0 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 500 0 1 {name=ls57 sig_type=std_logic lab=sinkdegen0}
C {devices/lab_pin.sym} 1180 530 0 0 {name=ls58 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 1220 560 0 1 {name=ls59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 530 0 1 {name=ls60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 400 0 0 {name=MSINKUNIT1 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 370 0 1 {name=ls61 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1440 400 0 0 {name=ls62 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 1480 430 0 1 {name=ls63 sig_type=std_logic lab=sinkdegen1}
C {devices/lab_pin.sym} 1480 400 0 1 {name=ls64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 530 0 0 {name=MSINKDEGEN1 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 1 {name=ls65 sig_type=std_logic lab=sinkdegen1}
C {devices/lab_pin.sym} 1440 530 0 0 {name=ls66 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 1480 560 0 1 {name=ls67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 530 0 1 {name=ls68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 400 0 0 {name=MSINKUNIT2 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1740 370 0 1 {name=ls69 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1700 400 0 0 {name=ls70 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 1740 430 0 1 {name=ls71 sig_type=std_logic lab=sinkdegen2}
C {devices/lab_pin.sym} 1740 400 0 1 {name=ls72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 530 0 0 {name=MSINKDEGEN2 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 500 0 1 {name=ls73 sig_type=std_logic lab=sinkdegen2}
C {devices/lab_pin.sym} 1700 530 0 0 {name=ls74 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 1740 560 0 1 {name=ls75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 530 0 1 {name=ls76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 400 0 0 {name=MSINKUNIT3 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 1 {name=ls77 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 1960 400 0 0 {name=ls78 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 2000 430 0 1 {name=ls79 sig_type=std_logic lab=sinkdegen3}
C {devices/lab_pin.sym} 2000 400 0 1 {name=ls80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 530 0 0 {name=MSINKDEGEN3 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 500 0 1 {name=ls81 sig_type=std_logic lab=sinkdegen3}
C {devices/lab_pin.sym} 1960 530 0 0 {name=ls82 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 2000 560 0 1 {name=ls83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 530 0 1 {name=ls84 sig_type=std_logic lab=vss}
T {follower sink: the same units, unit 0 always on, units 1 to 3 by fast} 1180 300 0 0 0.3 0.3 {}
