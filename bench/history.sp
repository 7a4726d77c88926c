* Threshold and auto-zero level after a hit frame and after an empty frame

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel.inc

.param fast=1 frame_us=100 charge_fc=0.3 prior_fc=0
* At reltol 1e-4 the solver's error on the floating disc_in reaches about 0.15 mV
* before the latch at tt (0.002 fC of threshold), so the search decks run at 1e-5.
.option gmin=1e-15 reltol=1e-5 abstol=1e-14 chgtol=1e-18 method=gear

* phases: a set-up read, a frame of prior_fc, a read, a frame of charge_fc, the read that decides
.param t_read1=1u
.param t_read2={t_read1+frame_us*1u}
.param t_read3={t_read2+frame_us*1u}
.include ../build/phases/phases.inc
.param t_prior={t_read1+t_window+t_readout+200n}
.param t_charge={t_read2+t_window+t_readout+200n}
.param t_decide={t_read3}

* sensor: two 2 ns pulses of collected charge
iprior in 0 pulse(0 {prior_fc*1f/2n} {t_prior} 0.2n 0.2n 1.8n 1)
isensor in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

* one search after an empty frame and one after a 2 fC frame
.control
set num_threads=1
save v(col_bit) v(xdut.disc_in)
set search_param = prior_fc
set search_values = ( 0 2 )
.endc

.include search.inc

* both thresholds, their difference and the auto-zero levels
.control
let shift = abs($qthr_2 - $qthr_0)
let step = max($qthr_step_0, $qthr_step_2)
let residual = 1000*abs($az_level_2 - $az_level_0)
echo "qthr_after_empty_fc = $qthr_0"
echo "qthr_after_hit_fc = $qthr_2"
echo "qthr_step_fc = $&step"
echo "history_fc = $&shift"
echo "residual_mv = $&residual"
.endc
.end
