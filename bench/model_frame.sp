* Model block run: one frame, the input capacitance and the gain to disc_in

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core.inc

* threshold_shift_mv moves the threshold switch's level, which places in at the
* auto-zero as a signal charge would, for the comparator's offset runs
.param fast=1 frame_us=200 threshold_shift_mv=0 charge_fc=0 calibration_fc=0.26 gain_fc=0.02
* calibrate=0 stops once the bit of the second read is held, without the third read
.param calibrate=1
* reltol 1e-4 moves out before the latch by about 1 mV against 1e-5 at tt, which is
* under 0.1 mV referred to in, and halves the run time of the many block runs
.option gmin=1e-15 reltol=1e-4 abstol=1e-14 chgtol=1e-18 method=gear

* a set-up read, an empty frame, the read whose auto-zero sees it, a third read
.param t_read1=1u
.param t_read2={t_read1+frame_us*1u}
.param t_read3={t_read2+t_window+8u}
.include ../build/phases/phases.inc
vreset reset_level 0 {vref1_level}

* the threshold switch's level
vthreshold threshold_level 0 {vref1_level+dvref+threshold_shift_mv*1m}

* signal charge after the set-up read, as in the threshold search
.param t_charge={t_read1+t_window+200n}
isignal in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

* calibration charges: with the follower off, on during auto-zero, and a small
* one after auto-zero whose step on disc_in gives the gain from in
.param t_charge_off={t_read2+t_window+4u}
.param t_charge_on={t_read3+2.5*t_half}
.param t_charge_gain={t_read3+5.4*t_half}
.param calibration_amps={calibration_fc*1f/2n}
.param gain_amps={gain_fc*1f/2n}
isensor in 0 pwl(0 0 {t_charge_off} 0 {t_charge_off+0.2n} {calibration_amps}
+ {t_charge_off+2n} {calibration_amps} {t_charge_off+2.2n} 0
+ {t_charge_on} 0 {t_charge_on+0.2n} {calibration_amps}
+ {t_charge_on+2n} {calibration_amps} {t_charge_on+2.2n} 0
+ {t_charge_gain} 0 {t_charge_gain+0.2n} {gain_amps}
+ {t_charge_gain+2n} {gain_amps} {t_charge_gain+2.2n} 0)

.param t_hit={t_read2+t_window+200n}
.param t_stop={calibrate == 1 ? t_read3+5.8*t_half : t_hit+100n}
.tran 2n {t_stop} 0 200n

* in after the threshold switch releases, with the follower on
.meas tran in_released find v(in) at={t_read1+14.9*t_half}

* time that in is held from its release to the next auto-zero
.meas tran hold_seconds param={t_read2+4.9*t_half-t_read1-14.9*t_half}

* in, disc_in and out in the next auto-zero, after the reset and before the latch
.meas tran in_auto_zero find v(in) at={t_read2+4.9*t_half}
.meas tran disc_in_auto_zero find v(disc_in) at={t_read2+4.9*t_half}
.meas tran out_auto_zero find v(out) at={t_read2+4.9*t_half}
.meas tran disc_in_released find v(disc_in) at={t_read2+5.9*t_half}
.meas tran in_reset find v(in) at={t_read2+6.9*t_half}
.meas tran in_decision find v(in) at={t_read2+8.9*t_half}
.meas tran disc_in_decision find v(disc_in) at={t_read2+8.9*t_half}
.meas tran out_decision find v(out) at={t_read2+8.9*t_half}
.meas tran hit_volts find v(hit) at={t_hit}

* the calibration steps, read at the bit's time when there is no third read
.meas tran in_off_before find v(in) at={calibrate == 1 ? t_charge_off-0.5u : t_hit}
.meas tran in_off_after find v(in) at={calibrate == 1 ? t_charge_off+0.5u : t_hit}
.meas tran in_on_before find v(in) at={calibrate == 1 ? t_charge_on-0.2*t_half : t_hit}
.meas tran in_on_after find v(in) at={calibrate == 1 ? t_charge_on+1.5*t_half : t_hit}
.meas tran in_gain_before find v(in) at={calibrate == 1 ? t_charge_gain-5n : t_hit}
.meas tran in_gain_after find v(in) at={calibrate == 1 ? t_charge_gain+40n : t_hit}
.meas tran disc_in_gain_before find v(disc_in) at={calibrate == 1 ? t_charge_gain-5n : t_hit}
.meas tran disc_in_gain_after find v(disc_in) at={calibrate == 1 ? t_charge_gain+40n : t_hit}

.control
set num_threads=1
save v(in) v(disc_in) v(out) v(hit)
.endc
.end
