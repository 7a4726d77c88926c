v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switches and dynamic follower} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=vref1}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=vref2}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=thr}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=fol}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=fast}
C {devices/opin.sym} -300 160 0 0 {name=p10 lab=fol_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MRST L=0.15 W=0.42 nf=1 mult=1 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l12 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l13 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
T {min size, same as MTHR so injections cancel} -20 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=MTHR L=0.15 W=0.42 nf=1 mult=1 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l15 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l16 sig_type=std_logic lab=thr}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l17 sig_type=std_logic lab=vref2}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l18 sig_type=std_logic lab=vss}
T {in diffusion shared with MRST: ad, pd halved} 280 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -150 0 0 {name=MFOL L=0.8 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l20 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l21 sig_type=std_logic lab=fol_out}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l22 sig_type=std_logic lab=vss}
T {0.84/0.8: 1.4 fF on in, gain 0.85} 580 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MSW0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l23 sig_type=std_logic lab=fol_out}
C {devices/lab_pin.sym} -20 50 0 0 {name=l24 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 20 80 0 1 {name=l25 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 20 50 0 1 {name=l26 sig_type=std_logic lab=vss}
T {min switches, drop under 1 mV} -20 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 50 0 0 {name=MSW1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 20 0 1 {name=l27 sig_type=std_logic lab=fol_out}
C {devices/lab_pin.sym} 240 50 0 0 {name=l28 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 280 80 0 1 {name=l29 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 280 50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 180 0 0 {name=MFAST1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 1 {name=l31 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 240 180 0 0 {name=l32 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 280 210 0 1 {name=l33 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 280 180 0 1 {name=l34 sig_type=std_logic lab=vss}
T {three more units in fast mode} 240 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 50 0 0 {name=MSW2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 20 0 1 {name=l35 sig_type=std_logic lab=fol_out}
C {devices/lab_pin.sym} 500 50 0 0 {name=l36 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 540 80 0 1 {name=l37 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 540 50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=MFAST2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 150 0 1 {name=l39 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 500 180 0 0 {name=l40 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 540 210 0 1 {name=l41 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 540 180 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 50 0 0 {name=MSW3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 20 0 1 {name=l43 sig_type=std_logic lab=fol_out}
C {devices/lab_pin.sym} 760 50 0 0 {name=l44 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 800 80 0 1 {name=l45 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 800 50 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 180 0 0 {name=MFAST3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 150 0 1 {name=l47 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 760 180 0 0 {name=l48 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 800 210 0 1 {name=l49 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 800 180 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 350 0 0 {name=MUNIT0 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l51 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} -20 350 0 0 {name=l52 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 20 380 0 1 {name=l53 sig_type=std_logic lab=degen0}
C {devices/lab_pin.sym} 20 350 0 1 {name=l54 sig_type=std_logic lab=vss}
T {thick oxide 1.26/5.4: 25 nA, settles in ns} -20 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MDEGEN0 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l55 sig_type=std_logic lab=degen0}
C {devices/lab_pin.sym} -20 480 0 0 {name=l56 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l58 sig_type=std_logic lab=vss}
T {L=12 degeneration: ss_cold 0.34x, ff_hot 2.6x} -20 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 350 0 0 {name=MUNIT1 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 1 {name=l59 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 240 350 0 0 {name=l60 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 280 380 0 1 {name=l61 sig_type=std_logic lab=degen1}
C {devices/lab_pin.sym} 280 350 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MDEGEN1 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l63 sig_type=std_logic lab=degen1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l64 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 280 510 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 350 0 0 {name=MUNIT2 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 1 {name=l67 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 500 350 0 0 {name=l68 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 540 380 0 1 {name=l69 sig_type=std_logic lab=degen2}
C {devices/lab_pin.sym} 540 350 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MDEGEN2 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l71 sig_type=std_logic lab=degen2}
C {devices/lab_pin.sym} 500 480 0 0 {name=l72 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 540 510 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 480 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 350 0 0 {name=MUNIT3 L=5.4 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 320 0 1 {name=l75 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 760 350 0 0 {name=l76 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 800 380 0 1 {name=l77 sig_type=std_logic lab=degen3}
C {devices/lab_pin.sym} 800 350 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MDEGEN3 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l79 sig_type=std_logic lab=degen3}
C {devices/lab_pin.sym} 760 480 0 0 {name=l80 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 800 510 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 480 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MINVP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l84 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l85 sig_type=std_logic lab=fol_n}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {local fol_n for the kick} 880 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l87 sig_type=std_logic lab=fol_n}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l88 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 920 10 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l90 sig_type=std_logic lab=vss}
T {min size, 6 pA off at ff_hot} 880 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MKICK L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l91 sig_type=std_logic lab=fol_out}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l92 sig_type=std_logic lab=fol_n}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l93 sig_type=std_logic lab=fol_out}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l94 sig_type=std_logic lab=vss}
T {channel charge pulls fol_out down at fol rise} 1180 -55 0 0 0.2 0.2 {}
