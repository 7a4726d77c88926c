* Threshold charge on the row drive

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel.inc

.param fast=1 frame_us=200 charge_fc=0.3
* At reltol 1e-4 the solver's error on the floating disc_in reaches about 0.15 mV
* before the latch at tt (0.002 fC of threshold), so the search decks run at 1e-5.
.option gmin=1e-15 reltol=1e-5 abstol=1e-14 chgtol=1e-18 method=gear

* phases from the sequencer's own edges: a set-up read, the frame, the read that decides
.param t_read1=1u
.param t_read2={t_read1+frame_us*1u}
.param t_read3=1
.include ../build/phases/phases.inc
.param t_charge={t_read1+t_window+t_readout+200n}
.param t_decide={t_read2}

* sensor: a 2 ns pulse of collected charge
isensor in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

.control
set num_threads=1
save v(col_bit) v(xdut.disc_in)
.endc

* one search
.include search.inc

* threshold, its step and the auto-zero level
.control
echo "qthr_fc = $qthr"
echo "qthr_step_fc = $qthr_step"
let level_mv = 1000*$az_level
let step_mv = 1000*$az_step
echo "az_level_mv = $&level_mv"
echo "az_step_mv = $&step_mv"
.endc
.end
