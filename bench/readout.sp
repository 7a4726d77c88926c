* Readout of one bit over the column line

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include rows.inc
.include ../spice/column_line.spice
.include ../build/netlist/fe_readout.spice
.include ../build/netlist/fe_colend.spice

* At reltol 3e-4 the keeper ratio stays within about 1% of its value at 1e-4 and 1e-5
* (tt, ff_hot), while 1e-3 reads it 1.3% high at tt.
.option gmin=1e-15 reltol=3e-4 abstol=1e-15 chgtol=1e-18 method=gear

* readout clocks at 4 MHz: sel high for the first half of a clock
.param t_half=125n
.param t_clock=250n
.param t_reset=1u
.param t_bit=2u
.param t_write1=3u
.param t_write0=4u
.param t_rewrite=5u
.param t_park={t_rewrite+t_half}
.param t_end={t_park+1u}

* Between the edges the lines are held, so TMAX only paces the idle stretches.
.tran 0.1n {t_end} 0 20n

* idle phase lines of a held pixel
vbias_q bias_q 0 0
vfol_q fol_q 0 0
vaz_q az_q 0 0
vaz_n_q az_n_q 0 0
vrst_q rst_q 0 0
vthr_q thr_q 0 0
vlat_q lat_q 0 {vdd}
vlat_n_q lat_n_q 0 0
vhold_q hold_q 0 {vdd}
vhold_n_q hold_n_q 0 0
vfast_q fast_q 0 0

* sel of the far pixel: writes 1 over 0, 0 over 1, then 1 again
vsel_q sel_q 0 pwl(0 0 {t_write1} 0 {t_write1+1n} {vdd} {t_write1+t_half} {vdd} {t_write1+t_half+1n} 0
+ {t_write0} 0 {t_write0+1n} {vdd} {t_write0+t_half} {vdd} {t_write0+t_half+1n} 0
+ {t_rewrite} 0 {t_rewrite+1n} {vdd} {t_rewrite+t_half} {vdd} {t_rewrite+t_half+1n} 0)
xline_sel sel_q sel vdig row_line

* park: high from reset, then for the half clock after the last bit
vpark_q park_q 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+1n} 0 {t_park} 0 {t_park+1n} {vdd}
+ {t_park+t_half} {vdd} {t_park+t_half+1n} 0)
xline_park park_q park vdig row_line

* sel of the other 23 pixels, held low
vsel_idle_q sel_idle_q 0 0
xline_sel_idle sel_idle_q sel_idle vdig row_line

* held bits stand in for each core's out (hit when low)
* The far pixel holds an empty bit until t_bit and then the bit of each write. The
* other pixels hold the bit that leaks against the keeper (1 while col is low).
vout_q out_q 0 pwl(0 {vdd} {t_bit} {vdd} {t_bit+1n} 0 {t_write1+2*t_clock} 0 {t_write1+2*t_clock+1n} {vdd}
+ {t_write0+2*t_clock} {vdd} {t_write0+2*t_clock+1n} 0)
xout_driver out_q 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
vout_idle_q out_idle_q 0 pwl(0 0 {t_write1+2*t_clock} 0 {t_write1+2*t_clock+1n} {vdd}
+ {t_write0+2*t_clock} {vdd} {t_write0+2*t_clock+1n} 0)
xout_idle out_idle_q 0 0 vdd vdd out_idle sky130_fd_sc_hd__buf_1

* column: the far pixel on its own supply, 23 idle pixels, the column end on vdig
vreadout vdd_readout 0 {vdd}
xline end tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 column_line
xdriver vdd_readout 0 out hold_n sel tap23 fe_readout
xidle0 vdd 0 out_idle hold_n sel_idle tap0 fe_readout
xidle1 vdd 0 out_idle hold_n sel_idle tap1 fe_readout
xidle2 vdd 0 out_idle hold_n sel_idle tap2 fe_readout
xidle3 vdd 0 out_idle hold_n sel_idle tap3 fe_readout
xidle4 vdd 0 out_idle hold_n sel_idle tap4 fe_readout
xidle5 vdd 0 out_idle hold_n sel_idle tap5 fe_readout
xidle6 vdd 0 out_idle hold_n sel_idle tap6 fe_readout
xidle7 vdd 0 out_idle hold_n sel_idle tap7 fe_readout
xidle8 vdd 0 out_idle hold_n sel_idle tap8 fe_readout
xidle9 vdd 0 out_idle hold_n sel_idle tap9 fe_readout
xidle10 vdd 0 out_idle hold_n sel_idle tap10 fe_readout
xidle11 vdd 0 out_idle hold_n sel_idle tap11 fe_readout
xidle12 vdd 0 out_idle hold_n sel_idle tap12 fe_readout
xidle13 vdd 0 out_idle hold_n sel_idle tap13 fe_readout
xidle14 vdd 0 out_idle hold_n sel_idle tap14 fe_readout
xidle15 vdd 0 out_idle hold_n sel_idle tap15 fe_readout
xidle16 vdd 0 out_idle hold_n sel_idle tap16 fe_readout
xidle17 vdd 0 out_idle hold_n sel_idle tap17 fe_readout
xidle18 vdd 0 out_idle hold_n sel_idle tap18 fe_readout
xidle19 vdd 0 out_idle hold_n sel_idle tap19 fe_readout
xidle20 vdd 0 out_idle hold_n sel_idle tap20 fe_readout
xidle21 vdd 0 out_idle hold_n sel_idle tap21 fe_readout
xidle22 vdd 0 out_idle hold_n sel_idle tap22 fe_readout
xcolend vdig 0 end park col_bit fe_colend
xsample col_bit 0 0 vdig vdig sample sky130_fd_sc_hd__inv_1

.csparam vdd={vdd}
.csparam t_half={t_half}
.csparam t_reset={t_reset}
.csparam t_bit={t_bit}
.csparam t_write1={t_write1}
.csparam t_write0={t_write0}
.csparam t_rewrite={t_rewrite}
.csparam t_park={t_park}
.csparam t_end={t_end}

.save v(end) v(col_bit) i(vreadout)
+ @m.xdriver.xmenablep.msky130_fd_pr__pfet_01v8[id]
+ @m.xdriver.xmenablen.msky130_fd_pr__nfet_01v8[id]
+ @m.xcolend.xmkeepp.msky130_fd_pr__pfet_01v8[id]
+ @m.xcolend.xmkeepn.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
run

* sample col and col_bit on the falling edge that ends each sel and the park
let t_sample1 = t_write1 + t_half
let t_sample0 = t_write0 + t_half
let t_sample_again = t_rewrite + t_half
let t_sample_parked = t_park + t_half
let col_write1 = -1
let col_write0 = -1
let col_rewrite = -1
let col_parked = -1
let bit_write1 = -1
let bit_write0 = -1
let bit_rewrite = -1
let bit_parked = -1
meas tran col_write1 find v(end) at=$&t_sample1
meas tran col_write0 find v(end) at=$&t_sample0
meas tran col_rewrite find v(end) at=$&t_sample_again
meas tran col_parked find v(end) at=$&t_sample_parked
meas tran bit_write1 find v(col_bit) at=$&t_sample1
meas tran bit_write0 find v(col_bit) at=$&t_sample0
meas tran bit_rewrite find v(col_bit) at=$&t_sample_again
meas tran bit_parked find v(col_bit) at=$&t_sample_parked
if col_write1 < -0.5 or col_write0 < -0.5 or col_rewrite < -0.5 or col_parked < -0.5
  echo "readout: col was not sampled"
  quit 1
end
if bit_write1 < -0.5 or bit_write0 < -0.5 or bit_rewrite < -0.5 or bit_parked < -0.5
  echo "readout: col_bit was not sampled"
  quit 1
end

* settling of col toward its rail, in % of the swing
let settle_write1_pct = 100*col_write1/vdd
let settle_write0_pct = 100*(1 - col_write0/vdd)
let settle_rewrite_pct = 100*col_rewrite/vdd
let settle_park_pct = 100*(1 - col_parked/vdd)
let settle_pct = min(min(settle_write1_pct, settle_write0_pct), min(settle_rewrite_pct, settle_park_pct))
echo "settle_write1_pct = $&settle_write1_pct"
echo "settle_write0_pct = $&settle_write0_pct"
echo "settle_rewrite_pct = $&settle_rewrite_pct"
echo "settle_park_pct = $&settle_park_pct"
echo "settle_pct = $&settle_pct"

* wrong col_bit samples: 1, 0, 1, then 0 after the park
let bit_errors = (bit_write1 lt vdd/2) + (bit_write0 gt vdd/2) + (bit_rewrite lt vdd/2) + (bit_parked gt vdd/2)
echo "bit_errors = $&bit_errors"

* keeper override: the driver's current over the keeper's where the keeper
* pushes back hardest. A keeper that wins holds col where the two are equal.
* Only the transmission gate's device of the matching type is counted, which
* leaves out the other device's help and so reads low.
let drive_up = @m.xdriver.xmenablep.msky130_fd_pr__pfet_01v8[id]
let drive_down = @m.xdriver.xmenablen.msky130_fd_pr__nfet_01v8[id]
let keep_down = @m.xcolend.xmkeepn.msky130_fd_pr__nfet_01v8[id]
let keep_up = @m.xcolend.xmkeepp.msky130_fd_pr__pfet_01v8[id]
let keep_peak1 = -1
let keep_peak0 = -1
meas tran keep_peak1 max keep_down from=$&t_write1 to=$&t_sample1
meas tran keep_peak0 max keep_up from=$&t_write0 to=$&t_sample0
if keep_peak1 = -1 or keep_peak0 = -1
  echo "readout: keeper current was not measured"
  quit 1
end
* A keeper that never pushed back (col already at the written level) counts as 1 fA.
let keep_peak1 = max(keep_peak1, 1e-15)
let keep_peak0 = max(keep_peak0, 1e-15)
let level1 = 0.999*keep_peak1
let level0 = 0.999*keep_peak0
let t_peak1 = -1
let t_peak0 = -1
meas tran t_peak1 when keep_down=$&level1 rise=1 from=$&t_write1 to=$&t_sample1
meas tran t_peak0 when keep_up=$&level0 rise=1 from=$&t_write0 to=$&t_sample0
if t_peak1 < 0 or t_peak0 < 0
  echo "readout: keeper peak was not found"
  quit 1
end
let drive1 = -1
let drive0 = -1
meas tran drive1 find drive_up at=$&t_peak1
meas tran drive0 find drive_down at=$&t_peak0
if drive1 < 0 or drive0 < 0
  echo "readout: driver current was not measured"
  quit 1
end
let keeper_ratio_write1 = drive1/keep_peak1
let keeper_ratio_write0 = drive0/keep_peak0
let keeper_ratio = min(keeper_ratio_write1, keeper_ratio_write0)
let keeper_peak_ua = max(keep_peak1, keep_peak0)*1e6
echo "keeper_ratio_write1 = $&keeper_ratio_write1"
echo "keeper_ratio_write0 = $&keeper_ratio_write0"
echo "keeper_ratio = $&keeper_ratio"
echo "keeper_peak_ua = $&keeper_peak_ua"

* drive: from the clock edge that raises sel to col past mid-rail at the column end
* A col that the keeper holds never gets there, and bit_errors counts that case.
let half_swing = vdd/2
let t_cross1 = -1
let t_cross0 = -1
let t_cross_again = -1
meas tran t_cross1 when v(end)=$&half_swing rise=1 from=$&t_write1 to=$&t_sample1
meas tran t_cross0 when v(end)=$&half_swing fall=1 from=$&t_write0 to=$&t_sample0
meas tran t_cross_again when v(end)=$&half_swing rise=1 from=$&t_rewrite to=$&t_sample_again
if t_cross1 < 0 or t_cross0 < 0 or t_cross_again < 0
  echo "readout: col did not pass mid-rail in every write, no cross_ns"
else
  let cross_ns = 1e9*max(max(t_cross1 - t_write1, t_cross0 - t_write0), t_cross_again - t_rewrite)
  echo "cross_ns = $&cross_ns"
end

* park: from the clock edge that raises park to col below 10% of the swing
let t_parked = -1
let level_parked = 0.1*vdd
meas tran t_parked when v(end)=$&level_parked fall=1 from=$&t_park to=$&t_sample_parked
if t_parked < 0
  echo "readout: col did not fall under park, no park_ns"
else
  let park_ns = (t_parked - t_park)*1e9
  echo "park_ns = $&park_ns"
end

* col held by the keeper against 23 idle drivers leaking toward the other rail
let t_held_low = t_write1 - 1n
let t_held_high = t_write0 - 1n
let held_low = -1
let held_high = -1
meas tran held_low find v(end) at=$&t_held_low
meas tran held_high find v(end) at=$&t_held_high
if held_low < -0.5 or held_high < -0.5
  echo "readout: held col was not measured"
  quit 1
end
let hold_low_mv = 1e3*abs(held_low)
let hold_high_mv = 1e3*abs(vdd - held_high)
echo "hold_low_mv = $&hold_low_mv"
echo "hold_high_mv = $&hold_high_mv"

* idle current of the far pixel's readout between reads, empty and hit held
let t_idle_start = t_reset + 500n
let t_idle_hit = t_bit + 500n
let idle_empty = 1
let idle_hit = 1
meas tran idle_empty avg i(vreadout) from=$&t_idle_start to=$&t_bit
meas tran idle_hit avg i(vreadout) from=$&t_idle_hit to=$&t_write1
if idle_hit > 0.5 or idle_empty > 0.5
  echo "readout: idle current was not measured"
  quit 1
end
let idle_empty_pa = -1e12*idle_empty
let idle_hit_pa = -1e12*idle_hit
echo "idle_empty_pa = $&idle_empty_pa"
echo "idle_hit_pa = $&idle_hit_pa"
.endc
.end
