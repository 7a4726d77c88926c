* One read's waveforms for the datasheet

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel.inc
.include sequencer.inc

.param fast=1 frame_us=20 charge_fc=0.4
.option gmin=1e-15 reltol=1e-3 abstol=1e-14 chgtol=1e-18 method=gear

* two read windows one frame apart at 4 MHz: the read (8 clocks fast or 32 slow),
* the readout of 24 pixels and the clock that ends the park
.param read_clocks={fast == 1 ? 8 : 32}
.param clocks={read_clocks+25}
.param t_half={fast == 1 ? 125n : 500n}
.param t_window1=1u
.param t_window2={t_window1+frame_us*1u}
.param t_windows={clocks*250n}
.param t_charge={t_window1+t_windows+300n}
.param t_decided={t_window2+t_windows+300n}
.csparam t_stop={t_decided+100n}
.csparam t_bit={t_window2+read_clocks*250n+200n}
.csparam t_step={t_half/25}
.csparam half_vdd={vdd/2}
.csparam fast_mode={fast}
.csparam charge_level={charge_fc}

* matrix control: reset, frame_start around each window, speed, gated clock
vreset rst_n_source 0 pwl(0 0 200n 0 201n {vdd})
vframe frame_source 0 pwl(0 0 {t_window1-100n} 0 {t_window1-99n} {vdd} {t_window1+t_windows+100n} {vdd}
+ {t_window1+t_windows+101n} 0 {t_window2-100n} 0 {t_window2-99n} {vdd})
vspeed speed_source 0 {vdd*fast}
vclock1 clock_source clock_2 pulse(0 {vdd} {t_window1} 1n 1n 124n 250n {clocks})
vclock2 clock_2 0 pulse(0 {vdd} {t_window2} 1n 1n 124n 250n {clocks})

* sensor: a 2 ns pulse of collected charge
isensor in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

* The transient runs from this section, not from a .tran line, so that the
* waveforms can be written after it; a .tran line would run it a second time.
.control
set num_threads=1
save v(in) v(xdut.xcore.fol_out) v(xdut.disc_in) v(xdut.out) v(col) v(dout) v(dout_valid) v(xdut.vbp) v(bias) v(fol) v(az) v(rst) v(thr) v(lat) v(hold) i(vsupply)
save @m.xdut.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsinkunit0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsinkunit1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xmsinkunit2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsinkunit3.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2n $&t_stop 0 $&t_step

* branch currents: the vbp leg, the follower's sink and inverter 1
* Inverter 1 is the vdd current less the other two, which holds only while
* every other branch is off, as it is during auto-zero.
let leg = abs(@m.xdut.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id])
let follower = @m.xdut.xbias.xmsinkunit0.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower = follower + @m.xdut.xbias.xmsinkunit1.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower = follower + @m.xdut.xbias.xmsinkunit2.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower = follower + @m.xdut.xbias.xmsinkunit3.msky130_fd_pr__nfet_g5v0d10v5[id]
let supply = -i(vsupply)
let inverter = supply - leg - follower

* the bit that the sequencer takes off col, checked against a value it can't return
let hit_volts = -1
let strobe_volts = -1
meas tran hit_volts find v(dout) at=$&t_bit
meas tran strobe_volts find v(dout_valid) at=$&t_bit
if hit_volts < -0.5 or strobe_volts < half_vdd
  echo "waves: no bit taken after the read"
  quit 1
end
let hit = hit_volts gt half_vdd
echo "hit = $&hit"

* waveforms into the run folder, with the mode and charge as columns
let mode = 0*time + fast_mode
let charge = 0*time + charge_level
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(in) v(xdut.xcore.fol_out) v(xdut.disc_in) v(xdut.out) v(col) v(xdut.vbp) v(bias) v(fol) v(az) v(rst) v(thr) v(lat) v(hold) supply leg follower inverter mode charge
.endc
.end
