* Model block run: one frame with in placed by a charge or the threshold switch

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core.inc

* threshold_shift_mv moves the threshold switch's level, which places in at the
* auto-zero as a signal charge would, for the comparator's offset runs
.param fast=1 frame_us=200 threshold_shift_mv=0 charge_fc=0
* reltol 1e-4 moves out before the latch by about 1 mV against 1e-5 at tt, which is
* under 0.1 mV referred to in, and halves the run time of the many block runs
.option gmin=1e-15 reltol=1e-4 abstol=1e-14 chgtol=1e-18 method=gear

* a set-up read, the frame, the read that decides
.param t_read1=1u
.param t_read2={t_read1+frame_us*1u}
.param t_read3=1
.include ../build/phases/phases.inc
vreset reset_level 0 {vref1_level}
vthreshold threshold_level 0 {vref1_level+dvref+threshold_shift_mv*1m}

* signal charge after the set-up read, as in the threshold search
.param t_charge={t_read1+t_window+t_readout+200n}
isensor in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

* the bit on col_bit where the sequencer samples it, at the end of the readout's
* first half clock
.param t_hit={t_read2+t_window+125n}
.tran 2n {t_hit+100n} 0 200n

* in after the threshold switch releases, with the follower on
.meas tran in_released find v(in) at={t_read1+14.9*t_half}
.meas tran hold_seconds param={t_read2+4.9*t_half-t_read1-14.9*t_half}

* the next auto-zero, its release, the reset, the state before the latch, the bit
.meas tran in_auto_zero find v(in) at={t_read2+4.9*t_half}
.meas tran disc_in_auto_zero find v(disc_in) at={t_read2+4.9*t_half}
.meas tran disc_in_released find v(disc_in) at={t_read2+5.9*t_half}
.meas tran in_decision find v(in) at={t_read2+8.9*t_half}
.meas tran out_decision find v(out) at={t_read2+8.9*t_half}
.meas tran hit_volts find v(col_bit) at={t_hit}

.control
set num_threads=1
save v(in) v(disc_in) v(out) v(col_bit)
.endc
.end
