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

* bit held from the previous read
.ic v(xdut.disc_in)={prior_bit*vdd}

* follower and inverter 1 header currents where az would open, and at the end
* The probes name devices of the schematic, which an extracted core renumbers.
.meas tran vbp_idle find v(xdut.vbp) at={t_read}
.meas tran fol_at_az_off find @m.xdut.xcore.xinput.xmfol.msky130_fd_pr__nfet_01v8_lvt[id] at={t_az_off}
.meas tran inv_at_az_off find @m.xdut.xcore.xdisc.xmh1.msky130_fd_pr__pfet_01v8[id] at={t_az_off}
.meas tran fol_before find @m.xdut.xcore.xinput.xmfol.msky130_fd_pr__nfet_01v8_lvt[id] at={t_final-10*t_half}
.meas tran inv_before find @m.xdut.xcore.xdisc.xmh1.msky130_fd_pr__pfet_01v8[id] at={t_final-10*t_half}
.meas tran fol_final find @m.xdut.xcore.xinput.xmfol.msky130_fd_pr__nfet_01v8_lvt[id] at={t_final}
.meas tran inv_final find @m.xdut.xcore.xdisc.xmh1.msky130_fd_pr__pfet_01v8[id] at={t_final}
.meas tran fol_na param='fol_final*1e9'
.meas tran inv_na param='abs(inv_final)*1e9'

* settling as a share of the final current
.meas tran fol_settle_pct param='100*abs(fol_at_az_off/fol_final-1)'
.meas tran inv_settle_pct param='100*abs(inv_at_az_off/inv_final-1)'
.meas tran settle_pct param='max(fol_settle_pct, inv_settle_pct)'

* check that the end is settled
.meas tran final_change_pct param='100*max(abs(fol_before/fol_final-1), abs(inv_before/inv_final-1))'

* vbp as az closes, against its final level
.meas tran vbp_at_az_on find v(xdut.vbp) at={t_az_on}
.meas tran vbp_final find v(xdut.vbp) at={t_final}
.meas tran vbp_error_mv param='1000*abs(vbp_at_az_on-vbp_final)'

.save v(xdut.vbp) @m.xdut.xcore.xinput.xmfol.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xdisc.xmh1.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
.endc
.end
