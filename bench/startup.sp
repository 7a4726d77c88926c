* Start-up of vbp and the read currents from idle

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel.inc

.param fast=1 prior_bit=0
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear

* read timing, half-slots from the sequencer's phase table
.param t_half={fast == 1 ? 125n : 500n}
.param t_read=2u
.param t_az_on={t_read+t_half}
.param t_az_off={t_read+5*t_half}
.param t_final={t_read+45*t_half}
.tran 1n {t_final+t_half} 0 {t_half/25}

* phase lines into the row drivers: idle with vbp pulled to vdd, then a read
* that keeps az high, so the currents can settle to their final values
vbias_q bias_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd})
vfol_q fol_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd})
vaz_q az_q 0 pwl(0 0 {t_az_on} 0 {t_az_on+1n} {vdd})
vaz_n_q az_n_q 0 pwl(0 {vdd} {t_az_on} {vdd} {t_az_on+1n} 0)
vrst_q rst_q 0 0
vthr_q thr_q 0 pwl(0 {vdd} {t_read} {vdd} {t_read+1n} 0)
vlat_q lat_q 0 pwl(0 {vdd} {t_read} {vdd} {t_read+1n} 0)
vlat_n_q lat_n_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd})
vhold_q hold_q 0 pwl(0 {vdd} {t_read} {vdd} {t_read+1n} 0)
vhold_n_q hold_n_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd})
vfast_q fast_q 0 {vdd*fast}

* readout idle, with sel low and col held by the keeper
vsel_q sel_q 0 0
vpark_q park_q 0 0

* bit held from the previous read
.ic v(xdut.disc_in)={prior_bit*vdd}

.csparam t_read={t_read}
.csparam t_az_on={t_az_on}
.csparam t_az_off={t_az_off}
.csparam t_before={t_final-10*t_half}
.csparam t_final={t_final}

.save v(xdut.vbp) i(vsupply)
+ @m.xdut.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmsinkunit0.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xbias.xmsinkunit1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xbias.xmsinkunit2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xbias.xmsinkunit3.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
run

* follower and inverter 1 currents from the schematic fe_bias and the supply
* The core is extracted, so its devices are renumbered. The follower's current is
* read in the sink units of fe_bias, and inverter 1's is the vdd current less the
* vbp leg's and the follower's, because every other branch is off during auto-zero.
let follower = @m.xdut.xbias.xmsinkunit0.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower = follower + @m.xdut.xbias.xmsinkunit1.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower = follower + @m.xdut.xbias.xmsinkunit2.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower = follower + @m.xdut.xbias.xmsinkunit3.msky130_fd_pr__nfet_g5v0d10v5[id]
let inverter = -i(vsupply) - abs(@m.xdut.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id]) - follower

* read each where az opens, ten half-slots before the end, and at the end
let fol_at_az_off = -1
let inv_at_az_off = -1
let fol_before = -1
let inv_before = -1
let fol_final = -1
let inv_final = -1
meas tran fol_at_az_off find follower at=$&t_az_off
meas tran inv_at_az_off find inverter at=$&t_az_off
meas tran fol_before find follower at=$&t_before
meas tran inv_before find inverter at=$&t_before
meas tran fol_final find follower at=$&t_final
meas tran inv_final find inverter at=$&t_final
if fol_final <= 0 or inv_final <= 0 or fol_at_az_off < 0 or inv_at_az_off < 0
  echo "startup: a current was not measured or is not positive"
  quit 1
end
let fol_na = fol_final*1e9
let inv_na = inv_final*1e9
echo "fol_na = $&fol_na"
echo "inv_na = $&inv_na"

* settling as a share of the final current, and a check that the end is settled
let fol_settle_pct = 100*abs(fol_at_az_off/fol_final-1)
let inv_settle_pct = 100*abs(inv_at_az_off/inv_final-1)
let settle_pct = max(fol_settle_pct, inv_settle_pct)
let final_change_pct = 100*max(abs(fol_before/fol_final-1), abs(inv_before/inv_final-1))
echo "fol_settle_pct = $&fol_settle_pct"
echo "inv_settle_pct = $&inv_settle_pct"
echo "settle_pct = $&settle_pct"
echo "final_change_pct = $&final_change_pct"

* vbp as az closes, against its final level
meas tran vbp_at_az_on find v(xdut.vbp) at=$&t_az_on
meas tran vbp_final find v(xdut.vbp) at=$&t_final
let vbp_error_mv = 1000*abs(vbp_at_az_on-vbp_final)
echo "vbp_error_mv = $&vbp_error_mv"
.endc
.end
