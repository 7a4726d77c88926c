* Victim case of the column: an empty pixel's threshold shift from its neighbours

* Pixel 11 stays empty. Its neighbours 10 and 12 and the last pixel 23 collect
* aggressor_fc in the set-up read and in the frame, so the set-up readout ends
* on a high col before the park and the deciding read resets three hits on the
* shared lines. A second transient repeats the same column with nothing on any
* pixel. The shift is the change of the victim's step on disc_in between the
* auto-zero and the decision, referred to in.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/fe_column.spice
.include column_drive.inc

.param vdd=1.8
.param fast=1
.param aggressor_fc=50
* The solver runs at the column bench's tolerances. With abstol 1e-14 and
* chgtol 1e-18, as in the single-pixel decks, one transient of the column ran for
* more than 18 minutes. The shift at these tolerances is the solver's error: at tt
* in fast mode it reads 0.00012 fC here, 0.00063 fC with chgtol 1e-16 and
* 0.000013 fC at reltol 1e-4 with chgtol 1e-16 (make victim-fine).
.option klu gmin=1e-15 reltol=1e-3 abstol=1e-12 chgtol=1e-15 method=gear

* phases from the sequencer's own edges: the set-up read with its readout and
* park, the frame, and the read that decides, which ends the run at lat
.param t_read1=1u
.param t_read2={t_read1+20u}
.param t_read3=1
.include ../build/phases/phases.inc
.param t_setup_charge={t_read1+50n}
.param t_charge={t_read1+t_window+t_readout+200n}
.csparam t_read2={t_read2}
.csparam t_stop={t_read2+10*t_half}
.csparam vdd_level={vdd}

* supplies and references: the pixels', the periphery's
vsupply vdd 0 {vdd}
vdigital vdig 0 {vdd}
vref1 vref1_source 0 {vref1_level}
vref2 vref2_source 0 {vref1_level+dvref}

* sel of pixels 1 to 23 in the set-up readout, one clock each after pixel 0's
* (phases.inc gives pixel 0's as sel_q), high in the first half of the clock
vsel1 sel1_q 0 pulse(0 {vdd} {t_read1+t_window+1*250n} 1n 1n 124n 1 1)
vsel2 sel2_q 0 pulse(0 {vdd} {t_read1+t_window+2*250n} 1n 1n 124n 1 1)
vsel3 sel3_q 0 pulse(0 {vdd} {t_read1+t_window+3*250n} 1n 1n 124n 1 1)
vsel4 sel4_q 0 pulse(0 {vdd} {t_read1+t_window+4*250n} 1n 1n 124n 1 1)
vsel5 sel5_q 0 pulse(0 {vdd} {t_read1+t_window+5*250n} 1n 1n 124n 1 1)
vsel6 sel6_q 0 pulse(0 {vdd} {t_read1+t_window+6*250n} 1n 1n 124n 1 1)
vsel7 sel7_q 0 pulse(0 {vdd} {t_read1+t_window+7*250n} 1n 1n 124n 1 1)
vsel8 sel8_q 0 pulse(0 {vdd} {t_read1+t_window+8*250n} 1n 1n 124n 1 1)
vsel9 sel9_q 0 pulse(0 {vdd} {t_read1+t_window+9*250n} 1n 1n 124n 1 1)
vsel10 sel10_q 0 pulse(0 {vdd} {t_read1+t_window+10*250n} 1n 1n 124n 1 1)
vsel11 sel11_q 0 pulse(0 {vdd} {t_read1+t_window+11*250n} 1n 1n 124n 1 1)
vsel12 sel12_q 0 pulse(0 {vdd} {t_read1+t_window+12*250n} 1n 1n 124n 1 1)
vsel13 sel13_q 0 pulse(0 {vdd} {t_read1+t_window+13*250n} 1n 1n 124n 1 1)
vsel14 sel14_q 0 pulse(0 {vdd} {t_read1+t_window+14*250n} 1n 1n 124n 1 1)
vsel15 sel15_q 0 pulse(0 {vdd} {t_read1+t_window+15*250n} 1n 1n 124n 1 1)
vsel16 sel16_q 0 pulse(0 {vdd} {t_read1+t_window+16*250n} 1n 1n 124n 1 1)
vsel17 sel17_q 0 pulse(0 {vdd} {t_read1+t_window+17*250n} 1n 1n 124n 1 1)
vsel18 sel18_q 0 pulse(0 {vdd} {t_read1+t_window+18*250n} 1n 1n 124n 1 1)
vsel19 sel19_q 0 pulse(0 {vdd} {t_read1+t_window+19*250n} 1n 1n 124n 1 1)
vsel20 sel20_q 0 pulse(0 {vdd} {t_read1+t_window+20*250n} 1n 1n 124n 1 1)
vsel21 sel21_q 0 pulse(0 {vdd} {t_read1+t_window+21*250n} 1n 1n 124n 1 1)
vsel22 sel22_q 0 pulse(0 {vdd} {t_read1+t_window+22*250n} 1n 1n 124n 1 1)
vsel23 sel23_q 0 pulse(0 {vdd} {t_read1+t_window+23*250n} 1n 1n 124n 1 1)

* operating point with every node driven
* In the reset state of the phases fol_out and the bias legs float on leakage and
* Newton does not converge. Newton solves with bias, fol and fast held high and
* each latch set, and the three lines fall in the first nanoseconds.
.ic v(xdut.bias)={vdd}
.ic v(xdut.fol)={vdd}
.ic v(xdut.fast)={vdd}
.ic v(xdut.xcolumn.xpixel0.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel1.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel2.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel3.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel4.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel5.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel6.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel7.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel8.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel9.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel10.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel11.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel12.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel13.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel14.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel15.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel16.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel17.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel18.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel19.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel20.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel21.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel22.disc_in)={vdd}
.ic v(xdut.xcolumn.xpixel23.disc_in)={vdd}

* the column with its drivers and references
xdut vdd vdig vref1_source vref2_source
+ bias_q fol_q az_q az_n_q rst_q thr_q lat_q lat_n_q hold_q hold_n_q fast_q
+ sel_q sel1_q sel2_q sel3_q sel4_q sel5_q sel6_q sel7_q sel8_q sel9_q sel10_q sel11_q
+ sel12_q sel13_q sel14_q sel15_q sel16_q sel17_q sel18_q sel19_q sel20_q sel21_q sel22_q sel23_q park_q
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23
+ col col_bit
+ vss_tap0 vss_tap1 vss_tap2 vss_tap3 vss_tap4 vss_tap5 vss_tap6 vss_tap7 vss_tap8 vss_tap9 vss_tap10
+ vss_tap11 vss_tap12 vss_tap13 vss_tap14 vss_tap15 vss_tap16 vss_tap17 vss_tap18 vss_tap19 vss_tap20
+ vss_tap21 vss_tap22 vss_tap23 driven_column

* aggressors: 2 ns pulses of collected charge just after thr falls in the set-up
* read and after its readout, as the column bench's
vhit hit 0 pwl(0 0 {t_setup_charge} 0 {t_setup_charge+0.2n} 1 {t_setup_charge+2n} 1 {t_setup_charge+2.2n} 0
+ {t_charge} 0 {t_charge+0.2n} 1 {t_charge+2n} 1 {t_charge+2.2n} 0)
gaggressor10 in10 vss_tap10 hit 0 {aggressor_fc*1f/2n}
gaggressor12 in12 vss_tap12 hit 0 {aggressor_fc*1f/2n}
gaggressor23 in23 vss_tap23 hit 0 {aggressor_fc*1f/2n}

.control
set num_threads=1
save v(in11) v(xdut.xcolumn.xpixel11.disc_in) v(az_q) v(lat_q) v(col)
let in_step = vector(2)
let disc_step = vector(2)
let run = 0
while run < 2
  if run = 0
    echo "column_victim: aggressors at the set-up read and in the frame"
  else
    echo "column_victim: nothing on any pixel"
    alter gaggressor10 gain=0
    alter gaggressor12 gain=0
    alter gaggressor23 gain=0
  end
  tran 2n $&t_stop 0 200n

  * the victim's levels just before az opens and just before lat rises in the
  * deciding read
  let t_az = -1
  let t_lat = -1
  let level_az = 0.9*vdd_level
  let level_lat = 0.1*vdd_level
  meas tran t_az when v(az_q)=$&level_az fall=1 from=$&t_read2
  meas tran t_lat when v(lat_q)=$&level_lat rise=1 from=$&t_read2
  if t_az < 0 or t_lat < 0
    echo "column_victim: az or lat edge of the deciding read not found"
    quit 1
  end
  let in_az = -10
  let in_decision = -10
  let disc_az = -10
  let disc_decision = -10
  meas tran in_az find v(in11) at=$&t_az
  meas tran in_decision find v(in11) at=$&t_lat
  meas tran disc_az find v(xdut.xcolumn.xpixel11.disc_in) at=$&t_az
  meas tran disc_decision find v(xdut.xcolumn.xpixel11.disc_in) at=$&t_lat
  if in_az < -5 or in_decision < -5 or disc_az < -5 or disc_decision < -5
    echo "column_victim: victim levels not measured"
    quit 1
  end
  let in_step[run] = in_decision - in_az
  let disc_step[run] = disc_decision - disc_az
  echo "victim in run $&run: in $&in_az V at the auto-zero, $&in_decision V at the decision"
  echo "victim in run $&run: disc_in $&disc_az V at the auto-zero, $&disc_decision V at the decision"
  let run = run + 1
end

* shift referred to the input through the ratio of the disc_in and in steps of
* the empty run
* That ratio is 0.06 to 0.3, below the small-signal gain at the trip point
* (0.57 at tt), because an empty pixel's out has swung and pulls disc_in back
* through inverter 1's gate-drain capacitance. Referring by it overstates a
* shift, never hides one. C_in is the model bench's 6.8 fF on the extracted
* core, the same at every corner.
let gain = disc_step[1]/in_step[1]
echo "victim_gain = $&gain"
if gain < 0.01
  echo "column_victim: gain from in to disc_in not readable"
  quit 1
end
let victim_shift_fc = 6.8*abs(disc_step[0] - disc_step[1])/gain
echo "victim_shift_fc = $&victim_shift_fc"
.endc
.end
