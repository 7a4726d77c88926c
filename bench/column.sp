* Column of 24 pixels read over its shared line

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/fe_column.spice
.include column_drive.inc

.param vdd=1.8
.param fast=1
* chgtol of 1e-15 takes a third of the time points out of the readouts, and
* moves col at the samples by under 1 uV against 1e-16.
.option klu xtrtol=7 gmin=1e-15 reltol=1e-3 abstol=1e-12 chgtol=1e-15 method=gear

* two windows of column 0 one frame apart at 4 MHz: the read (8 clocks fast or
* 32 slow), the readout of 24 pixels and the clock that ends the park
.param read_clocks={fast == 1 ? 8 : 32}
.param clocks={read_clocks+25}
.param t_half={fast == 1 ? 125n : 500n}
.param t_window1=1u
.param t_window2={t_window1+20u}
.param t_windows={clocks*250n}
.param t_setup_charge={t_window1+50n}
.param t_charge={t_window1+t_windows+300n}
.param t_skip={t_window1+t_windows+600n}
.csparam t_window2={t_window2}
.csparam read_clocks={read_clocks}
.csparam t_stop={t_window2+(read_clocks+24)*250n+20n}
.csparam vdd_level={vdd}

* supplies and references: the pixels', the periphery's
vsupply vdd 0 {vdd}
vdigital vdig 0 {vdd}
vref1 vref1_source 0 {vref1_level}
vref2 vref2_source 0 {vref1_level+dvref}

* matrix control: reset, speed, frame_start around both windows of column 0
* The five windows of columns 1 to 5 between them are frame_start pulses with no
* clock, which move the pointer and read nothing.
vreset rst_n_source 0 pwl(0 0 200n 0 201n {vdd})
vspeed speed_source 0 {vdd*fast}
vframe frame_source frame_skip pwl(0 0 {t_window1-100n} 0 {t_window1-99n} {vdd} {t_window1+t_windows+100n} {vdd}
+ {t_window1+t_windows+101n} 0 {t_window2-100n} 0 {t_window2-99n} {vdd})
vframe_skip frame_skip 0 pulse(0 {vdd} {t_skip} 1n 1n 200n 500n 5)
vclock1 clock clock_2 pulse(0 {vdd} {t_window1} 1n 1n 124n 250n {clocks})
vclock2 clock_2 0 pulse(0 {vdd} {t_window2} 1n 1n 124n 250n {clocks})

* The clock goes straight into the sequencer's input bridge. A kit clock buffer
* here made every clock edge an analog event in the buffer, and a slow run took
* 10.4 minutes at tt instead of 5.1.

* the sequencer RTL in Icarus with six columns, column 0's lines out
* ivlng maps the ports in their order, each vector MSB first: controls in, then
* lines[22:0] and sels[23:0] out (two output vectors, because the shim keeps at
* most 32 bits per port)
acontrols [col_bit speed_source frame_source rst_n_source clock]
+ [col_bit_d speed_d frame_d rst_n_d clock_d] to_digital
asequencer [col_bit_d speed_d frame_d rst_n_d clock_d]
+ [dout_pixel4_d dout_pixel3_d dout_pixel2_d dout_pixel1_d dout_pixel0_d
+ dout_column2_d dout_column1_d dout_column0_d valid_d dout_valid_d dout_d park_d
+ fast_d hold_n_d hold_d lat_n_d lat_d thr_d rst_d az_n_d az_d fol_d bias_d
+ sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d
+ sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] sequencer
aphases [bias_d fol_d az_d az_n_d rst_d thr_d lat_d lat_n_d hold_d hold_n_d fast_d park_d]
+ [bias_q fol_q az_q az_n_q rst_q thr_q lat_q lat_n_q hold_q hold_n_q fast_q park_q] to_analog
aselects [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d
+ sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d sel23_d]
+ [sel0_q sel1_q sel2_q sel3_q sel4_q sel5_q sel6_q sel7_q sel8_q sel9_q sel10_q sel11_q
+ sel12_q sel13_q sel14_q sel15_q sel16_q sel17_q sel18_q sel19_q sel20_q sel21_q sel22_q sel23_q] to_analog

* the bits that the sequencer takes off col, for the measures
aoutputs [dout_d dout_valid_d valid_d dout_pixel0_d dout_pixel1_d dout_pixel2_d dout_pixel3_d dout_pixel4_d
+ dout_column0_d dout_column1_d dout_column2_d]
+ [dout dout_valid valid dout_pixel0 dout_pixel1 dout_pixel2 dout_pixel3 dout_pixel4
+ dout_column0 dout_column1 dout_column2] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_column_cosim.vvp"]

* operating point with every node driven
* The sequencer's outputs are all low at the operating point, which leaves in,
* fol_out, the bias legs and inverter 2's stack on leakage alone, and Newton, gmin
* and source stepping take minutes there or fail. Newton solves with these lines
* held high and each latch set, and the lines fall to the sequencer's levels in
* the first nanoseconds, a microsecond before the set-up read.
.ic v(xdut.bias)={vdd}
.ic v(xdut.fol)={vdd}
.ic v(xdut.thr)={vdd}
.ic v(xdut.lat)={vdd}
.ic v(xdut.hold)={vdd}
.ic v(xdut.az_n)={vdd}
.ic v(xdut.fast)={vdd}
.ic v(xdut.park)={vdd}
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

* the column read, with its drivers and references
xdut vdd vdig vref1_source vref2_source
+ bias_q fol_q az_q az_n_q rst_q thr_q lat_q lat_n_q hold_q hold_n_q fast_q
+ sel0_q sel1_q sel2_q sel3_q sel4_q sel5_q sel6_q sel7_q sel8_q sel9_q sel10_q sel11_q
+ sel12_q sel13_q sel14_q sel15_q sel16_q sel17_q sel18_q sel19_q sel20_q sel21_q sel22_q sel23_q park_q
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23
+ col col_bit
+ vss_tap0 vss_tap1 vss_tap2 vss_tap3 vss_tap4 vss_tap5 vss_tap6 vss_tap7 vss_tap8 vss_tap9 vss_tap10
+ vss_tap11 vss_tap12 vss_tap13 vss_tap14 vss_tap15 vss_tap16 vss_tap17 vss_tap18 vss_tap19 vss_tap20
+ vss_tap21 vss_tap22 vss_tap23 driven_column

* charge of each pixel in the frame before the deciding read, in fC
* Every 50 fC pixel sits between two empty ones, and the pattern has runs of
* equal bits. The last pixel is at 50 fC, so the readout ends on a high col.
.param pattern0=0 pattern1=0.4 pattern2=2 pattern3=2 pattern4=0.4 pattern5=0
.param pattern6=0 pattern7=2 pattern8=0.4 pattern9=0 pattern10=50 pattern11=0
.param pattern12=50 pattern13=0 pattern14=0.4 pattern15=0.4 pattern16=0.4 pattern17=0
.param pattern18=0 pattern19=0 pattern20=2 pattern21=0.4 pattern22=0 pattern23=50
.param setup_fc=50
.csparam pattern0={pattern0}
.csparam pattern1={pattern1}
.csparam pattern2={pattern2}
.csparam pattern3={pattern3}
.csparam pattern4={pattern4}
.csparam pattern5={pattern5}
.csparam pattern6={pattern6}
.csparam pattern7={pattern7}
.csparam pattern8={pattern8}
.csparam pattern9={pattern9}
.csparam pattern10={pattern10}
.csparam pattern11={pattern11}
.csparam pattern12={pattern12}
.csparam pattern13={pattern13}
.csparam pattern14={pattern14}
.csparam pattern15={pattern15}
.csparam pattern16={pattern16}
.csparam pattern17={pattern17}
.csparam pattern18={pattern18}
.csparam pattern19={pattern19}
.csparam pattern20={pattern20}
.csparam pattern21={pattern21}
.csparam pattern22={pattern22}
.csparam pattern23={pattern23}

* 2 ns pulses of collected charge after the set-up read
isensor0 in0 vss_tap0 pulse(0 {pattern0*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor1 in1 vss_tap1 pulse(0 {pattern1*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor2 in2 vss_tap2 pulse(0 {pattern2*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor3 in3 vss_tap3 pulse(0 {pattern3*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor4 in4 vss_tap4 pulse(0 {pattern4*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor5 in5 vss_tap5 pulse(0 {pattern5*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor6 in6 vss_tap6 pulse(0 {pattern6*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor7 in7 vss_tap7 pulse(0 {pattern7*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor8 in8 vss_tap8 pulse(0 {pattern8*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor9 in9 vss_tap9 pulse(0 {pattern9*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor10 in10 vss_tap10 pulse(0 {pattern10*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor11 in11 vss_tap11 pulse(0 {pattern11*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor12 in12 vss_tap12 pulse(0 {pattern12*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor13 in13 vss_tap13 pulse(0 {pattern13*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor14 in14 vss_tap14 pulse(0 {pattern14*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor15 in15 vss_tap15 pulse(0 {pattern15*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor16 in16 vss_tap16 pulse(0 {pattern16*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor17 in17 vss_tap17 pulse(0 {pattern17*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor18 in18 vss_tap18 pulse(0 {pattern18*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor19 in19 vss_tap19 pulse(0 {pattern19*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor20 in20 vss_tap20 pulse(0 {pattern20*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor21 in21 vss_tap21 pulse(0 {pattern21*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor22 in22 vss_tap22 pulse(0 {pattern22*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)
isensor23 in23 vss_tap23 pulse(0 {pattern23*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

* the 50 fC pixels' charge in the set-up read as well, so that its readout ends
* with the last pixel's hit before col is parked
* thr holds in at vref2 from reset until the read starts, so the charge comes
* just after thr falls and before the auto-zero.
isetup10 in10 vss_tap10 pulse(0 {setup_fc*1f/2n} {t_setup_charge} 0.2n 0.2n 1.8n 1)
isetup12 in12 vss_tap12 pulse(0 {setup_fc*1f/2n} {t_setup_charge} 0.2n 0.2n 1.8n 1)
isetup23 in23 vss_tap23 pulse(0 {setup_fc*1f/2n} {t_setup_charge} 0.2n 0.2n 1.8n 1)

.control
set num_threads=1
let half_vdd = vdd_level/2

save v(col) v(dout) v(dout_valid) v(valid) v(clock)
save v(dout_pixel0) v(dout_pixel1) v(dout_pixel2) v(dout_pixel3) v(dout_pixel4)
save v(dout_column0) v(dout_column1) v(dout_column2)
save v(xdut.xcolumn.sel_tap0) v(xdut.xcolumn.sel_tap1) v(xdut.xcolumn.sel_tap2) v(xdut.xcolumn.sel_tap3)
save v(xdut.xcolumn.sel_tap4) v(xdut.xcolumn.sel_tap5) v(xdut.xcolumn.sel_tap6) v(xdut.xcolumn.sel_tap7)
save v(xdut.xcolumn.sel_tap8) v(xdut.xcolumn.sel_tap9) v(xdut.xcolumn.sel_tap10) v(xdut.xcolumn.sel_tap11)
save v(xdut.xcolumn.sel_tap12) v(xdut.xcolumn.sel_tap13) v(xdut.xcolumn.sel_tap14) v(xdut.xcolumn.sel_tap15)
save v(xdut.xcolumn.sel_tap16) v(xdut.xcolumn.sel_tap17) v(xdut.xcolumn.sel_tap18) v(xdut.xcolumn.sel_tap19)
save v(xdut.xcolumn.sel_tap20) v(xdut.xcolumn.sel_tap21) v(xdut.xcolumn.sel_tap22) v(xdut.xcolumn.sel_tap23)
save v(rst_q) v(thr_q) v(sel0_q) v(vss_tap23) v(xdut.xcolumn.vdd_tap23)
echo "column: set-up read, frame and deciding read to $&t_stop s"
tran 2n $&t_stop 0 200n

* take each bit of the deciding readout as the matrix does: on the rising clock
* edge after its sample, while dout_valid marks it, with its pixel and column
* A bit that is missing, out of place or not valid counts as an error.
let errors = 0
let missing = 0
let invalid = 0
let settle_pct = 100
let pixel = 0
while pixel < 24
  let t_take = t_window2 + (read_clocks + pixel + 1)*250e-9 - 5e-9
  let bit = -1
  let strobe = -1
  let flag = -1
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  let c0 = -1
  let c1 = -1
  let c2 = -1
  meas tran bit find v(dout) at=$&t_take
  meas tran strobe find v(dout_valid) at=$&t_take
  meas tran flag find v(valid) at=$&t_take
  meas tran b0 find v(dout_pixel0) at=$&t_take
  meas tran b1 find v(dout_pixel1) at=$&t_take
  meas tran b2 find v(dout_pixel2) at=$&t_take
  meas tran b3 find v(dout_pixel3) at=$&t_take
  meas tran b4 find v(dout_pixel4) at=$&t_take
  meas tran c0 find v(dout_column0) at=$&t_take
  meas tran c1 find v(dout_column1) at=$&t_take
  meas tran c2 find v(dout_column2) at=$&t_take
  if bit < -0.5 or strobe < -0.5 or flag < -0.5 or b0 < -0.5 or b1 < -0.5 or b2 < -0.5 or b3 < -0.5 or b4 < -0.5 or c0 < -0.5 or c1 < -0.5 or c2 < -0.5
    echo "column: pixel $&pixel was not measured"
    quit 1
  end
  let taken_pixel = (b0 gt half_vdd) + 2*(b1 gt half_vdd) + 4*(b2 gt half_vdd) + 8*(b3 gt half_vdd) + 16*(b4 gt half_vdd)
  let taken_column = (c0 gt half_vdd) + 2*(c1 gt half_vdd) + 4*(c2 gt half_vdd)
  let charge = pattern$&pixel
  let expected = charge gt 0
  if strobe < half_vdd or taken_pixel <> pixel or taken_column <> 0
    let missing = missing + 1
    echo "column: bit of pixel $&pixel missing (dout_valid $&strobe V, pixel $&taken_pixel, column $&taken_column)"
  else
    let taken = bit gt half_vdd
    if taken <> expected
      let errors = errors + 1
      echo "column: pixel $&pixel at $&charge fC read $&taken, expected $&expected"
    end
  end
  if flag < half_vdd
    let invalid = invalid + 1
    echo "column: bit of pixel $&pixel not valid"
  end

  * col at the column end where the sequencer samples col_bit
  let t_sample = -1
  let fall_count = read_clocks + pixel + 1
  meas tran t_sample when v(clock)=$&half_vdd fall=$&fall_count from=$&t_window2
  if t_sample < 0
    echo "column: no sampling edge for pixel $&pixel"
    quit 1
  end
  let col_level = -1
  meas tran col_level find v(col) at=$&t_sample
  if col_level < -0.5
    echo "column: col was not sampled for pixel $&pixel"
    quit 1
  end
  if expected > 0
    let settled = 100*col_level/vdd_level
  else
    let settled = 100*(1 - col_level/vdd_level)
  end
  let settle_pct = min(settle_pct, settled)
  let pixel = pixel + 1
end
let wrong = errors
let errors = wrong + missing + invalid
echo "wrong_bits = $&wrong"
echo "missing_bits = $&missing"
echo "invalid_bits = $&invalid"
echo "errors = $&errors"
echo "settle_pct = $&settle_pct"

* gap from one pixel's sel falling through 10% of vdd to the next one's rising
* through it, at the pixels, over the deciding readout
let level = 0.1*vdd_level
let sel_gap_ns = 1e9
let pixel = 0
while pixel < 23
  let next = pixel + 1
  let t_off = -1
  let t_on = -1
  meas tran t_off when v(xdut.xcolumn.sel_tap$&pixel)=$&level fall=1 from=$&t_window2
  meas tran t_on when v(xdut.xcolumn.sel_tap$&next)=$&level rise=1 from=$&t_window2
  if t_off < 0 or t_on < 0
    echo "column: sel edges of pixels $&pixel and $&next were not found"
    quit 1
  end
  let sel_gap_ns = min(sel_gap_ns, 1e9*(t_on - t_off))
  let pixel = pixel + 1
end
echo "sel_gap_ns = $&sel_gap_ns"

* far pixel's rails against the column end, over the deciding read from rst
* rising to thr rising (reset, decision, latch and hold) and over its readout
* (sel of pixel 0 rising to the end)
let t_reset = -1
let t_threshold = -1
let t_select = -1
meas tran t_reset when v(rst_q)=$&half_vdd rise=1 from=$&t_window2
meas tran t_threshold when v(thr_q)=$&half_vdd rise=1 from=$&t_window2
meas tran t_select when v(sel0_q)=$&half_vdd rise=1 from=$&t_window2
if t_reset < 0 or t_threshold < t_reset or t_select < t_threshold
  echo "column: rst, thr or sel edge of the deciding read not found"
  quit 1
end
let window = 0
while window < 2
  if window = 0
    let t_from = t_reset
    let t_to = t_threshold
  else
    let t_from = t_select
    let t_to = t_stop
  end
  let vss_high = -10
  let vss_low = 10
  let vdd_low = -10
  meas tran vss_high max v(vss_tap23) from=$&t_from to=$&t_to
  meas tran vss_low min v(vss_tap23) from=$&t_from to=$&t_to
  meas tran vdd_low min v(xdut.xcolumn.vdd_tap23) from=$&t_from to=$&t_to
  if vss_high < -5 or vss_low > 5 or vdd_low < -5
    echo "column: rails of pixel 23 were not measured"
    quit 1
  end
  let vss_bounce = 1000*max(vss_high, -vss_low)
  let vdd_drop = 1000*(vdd_level - vdd_low)
  if window = 0
    echo "vss_bounce_decision_mv = $&vss_bounce"
    echo "vdd_drop_decision_mv = $&vdd_drop"
  else
    echo "vss_bounce_readout_mv = $&vss_bounce"
    echo "vdd_drop_readout_mv = $&vdd_drop"
  end
  let window = window + 1
end

.endc
.end
