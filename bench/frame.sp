* One frame: a set-up read, a hit at the frame start, the read that decides

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel.inc
.include sequencer.inc

.param fast=1 frame_us=200 charge_fc=0.4
.option gmin=1e-15 reltol=1e-3 abstol=1e-14 chgtol=1e-18 method=gear

* two read windows one frame apart at 4 MHz: the read (8 clocks fast or 32 slow),
* the readout of 24 pixels and the clock that ends the park
.param read_clocks={fast == 1 ? 8 : 32}
.param clocks={read_clocks+25}
.param t_window1=1u
.param t_window2={t_window1+frame_us*1u}
.param t_reads={read_clocks*250n}
.param t_windows={clocks*250n}
.param t_charge={t_window1+t_windows+300n}
.param t_period_end={t_window2+frame_us*1u}

* Inside a window the clock and phase edges set breakpoints at least every 125 ns,
* so TMAX acts only on the quiet frame and the rest of the period.
.tran 2n {t_period_end} 0 1u

* matrix control: reset, frame_start around each window, speed, gated clock
vreset rst_n_source 0 pwl(0 0 200n 0 201n {vdd})
vframe frame_source 0 pwl(0 0 {t_window1-100n} 0 {t_window1-99n} {vdd} {t_window1+t_windows+100n} {vdd}
+ {t_window1+t_windows+101n} 0 {t_window2-100n} 0 {t_window2-99n} {vdd})
vspeed speed_source 0 {vdd*fast}
vclock1 clock_source clock_2 pulse(0 {vdd} {t_window1} 1n 1n 124n 250n {clocks})
vclock2 clock_2 0 pulse(0 {vdd} {t_window2} 1n 1n 124n 250n {clocks})

* sensor: a 2 ns pulse of collected charge
isensor in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

* the pixel's bit as the sequencer takes it off col at the end of the readout's
* first half clock, read while dout_valid marks it
* A bit with no strobe reads as 0.5, which fails both the hit and the no-hit rows.
.meas tran hit_volts find v(dout) at={t_window2+t_reads+200n}
.meas tran strobe_volts find v(dout_valid) at={t_window2+t_reads+200n}
.meas tran hit param='strobe_volts > vdd/2 ? (hit_volts > vdd/2 ? 1 : 0) : 0.5'

* latch time in the deciding read, as a share of lat rising to thr rising
bapart apart 0 v=abs(v(xdut.out)-v(xdut.disc_in))
.meas tran t_lat when v(lat)={vdd/2} rise=1 td={t_window2}
.meas tran t_thr when v(thr)={vdd/2} rise=1 td={t_window2}
.meas tran t_apart when v(apart)={0.9*vdd} rise=1 td={t_window2+t_reads*8.5/16}
.meas tran latch_pct param='100*(t_apart-t_lat)/(t_thr-t_lat)'

* power of vdd, vref1 and vref2 over one frame period from the second window
* The set-up read after reset decides on the levels left by power-up and may read
* a hit, which would charge col, so the period of the read that decides is taken.
.meas tran charge_vdd integ i(vsupply) from={t_window2} to={t_period_end}
.meas tran charge_ref1 integ i(vref1) from={t_window2} to={t_period_end}
.meas tran charge_ref2 integ i(vref2) from={t_window2} to={t_period_end}
.meas tran pixel_nw param='-(vdd*charge_vdd+vref1_level*charge_ref1+(vref1_level+dvref)*charge_ref2)/(frame_us*1u)*1e9'

* idle supply current and droop of in, between the reads
.meas tran idle_amps avg i(vsupply) from={t_charge+10u} to={t_window2-1u}
.meas tran idle_na param='-idle_amps*1e9'
* in is compared with the follower on at both ends, because the idle follower
* couples fol_out's drift into in and gives it back when it turns on again
.meas tran in_start find v(in) at={t_window1+t_reads*14.9/16}
.meas tran in_end find v(in) at={t_window2+t_reads*5.9/16}
.meas tran droop_mv param='abs(in_start-in_end)*1000'

.save v(dout) v(dout_valid) v(lat) v(thr) v(apart) v(in) i(vsupply) i(vref1) i(vref2)

.control
set num_threads=1

* The sequencer's bridges make ngspice lower trtol to 1 for the whole circuit.
* The pixel is solved at the default of 7 instead, as in the decks on PWL phases.
set xtrtol=7
.endc
.end
