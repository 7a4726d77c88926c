* Frame sequence in both modes with a mode change, wrong decisions counted

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel.inc
.include sequencer.inc

.option gmin=1e-15 reltol=1e-3 abstol=1e-14 chgtol=1e-18 method=gear

* a set-up read, six fast frames, then six slow ones, 100 us each
.param t_frame=100u
.param t_first=1u
* each window holds the read (8 clocks fast or 32 slow), 24 readout clocks and the
* clock that ends the park
.param fast_window={33*250n} slow_window={57*250n}
.param t_slow={t_first+7*t_frame}
.param t_speed_low={t_first+6.5*t_frame}
.csparam t_first={t_first}
.csparam t_frame={t_frame}
.csparam t_stop={t_slow+5*t_frame+slow_window+500n}
.csparam half_vdd={vdd/2}
.csparam vdd_level={vdd}

* matrix control: reset, speed, and frame_start around each window
vreset rst_n_source 0 pwl(0 0 200n 0 201n {vdd})
vspeed speed_source 0 pwl(0 {vdd} {t_speed_low} {vdd} {t_speed_low+1n} 0)
vframe_fast frame_source frame_slow pulse(0 {vdd} {t_first-100n} 1n 1n {fast_window+200n} {t_frame} 7)
vframe_slow frame_slow 0 pulse(0 {vdd} {t_slow-100n} 1n 1n {slow_window+200n} {t_frame} 6)

* 4 MHz clock, built in the control section: 33 clocks in each fast window, 57 in each slow one
vclock clock_source 0 pwl(0 0 1 0)

* sensor: 2, 0.4 and 10 fC every sixth frame, each after the slow window's length
isensor_2 in 0 pulse(0 {2f/2n} {t_first+slow_window+400n} 0.2n 0.2n 1.8n {6*t_frame} 2)
isensor_04 in 0 pulse(0 {0.4f/2n} {t_first+2*t_frame+slow_window+400n} 0.2n 0.2n 1.8n {6*t_frame} 2)
isensor_10 in 0 pulse(0 {10f/2n} {t_first+4*t_frame+slow_window+400n} 0.2n 0.2n 1.8n {6*t_frame} 2)

.control
set num_threads=1
save v(dout) v(dout_valid) v(valid) v(in)

* build the gated clock, one window each frame
let clocks = 7*33 + 6*57
let points = vector(8*clocks)
let index = 0
let window = 0
while window < 13
  let count = 33
  if window > 6
    let count = 57
  end
  let t_clock = t_first + window*t_frame
  let clock = 0
  while clock < count
    let points[index] = t_clock
    let points[index+1] = 0
    let points[index+2] = t_clock + 1e-9
    let points[index+3] = vdd_level
    let points[index+4] = t_clock + 125e-9
    let points[index+5] = vdd_level
    let points[index+6] = t_clock + 126e-9
    let points[index+7] = 0
    let index = index + 8
    let t_clock = t_clock + 250e-9
    let clock = clock + 1
  end
  let window = window + 1
end
alter @vclock[pwl] = points

* The sequencer's bridges make ngspice lower trtol to 1 for the whole circuit.
* The pixel is solved at the default of 7 instead, as in the decks on PWL phases.
* Breakpoints of the clock and phase edges set the step inside each window, so
* TMAX acts only on the quiet frames between them.
set xtrtol=7
tran 2n $&t_stop 0 1u

* read each pixel bit as the sequencer takes it off col, against its frame's charge
* Frames alternate between a charge of 0.4 fC or more and none. The bit is taken
* at the end of the readout's first half clock and read while dout_valid marks it.
* Every read after the set-up read follows a whole read, so a bit flagged not
* valid is counted as wrong.
let errors = 0
let read = 1
while read <= 12
  let read_clocks = 8
  if read > 6
    let read_clocks = 32
  end
  let t_bit = t_first + read*t_frame + read_clocks*250e-9 + 200e-9
  let bit = -1
  let strobe = -1
  let flag = -1
  meas tran bit find v(dout) at=$&t_bit
  meas tran strobe find v(dout_valid) at=$&t_bit
  meas tran flag find v(valid) at=$&t_bit
  if bit < 0 or strobe < 0 or flag < 0
    echo "read $&read: no bit measured"
    quit 1
  end
  if strobe < $&half_vdd
    echo "read $&read: no bit marked by dout_valid"
    quit 1
  end
  if bit > $&half_vdd
    let decided = 1
  else
    let decided = 0
  end
  let expected = (read % 2)
  if decided <> expected
    let errors = errors + 1
    echo "read $&read: bit $&decided, expected $&expected"
  else
    if flag < $&half_vdd
      let errors = errors + 1
      echo "read $&read: bit flagged not valid"
    end
  end
  let read = read + 1
end
echo "errors = $&errors"
.endc
.end
