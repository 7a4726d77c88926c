* Drift of the floating disc_in between az off and lat on

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel.inc

.param fast=0 prior_bit=0 balance_fc=0
.option gmin=1e-15 reltol=1e-4 abstol=1e-14 chgtol=1e-18 method=gear

* read timing, half-slots from the sequencer's phase table
.param t_half={fast == 1 ? 125n : 500n}
.param t_read=2u
.param t_az_on={t_read+t_half}
.param t_az_off={t_read+5*t_half}
.param t_lat_on={t_read+9*t_half}
.param t_hold_on={t_read+11*t_half}
.param t_balance={t_az_off+5n}
.param t_select={t_read+12*t_half}
.csparam t_stop={t_select+200n}
.csparam t_decided={t_select+125n}
.csparam half_vdd={vdd/2}

* drift window
* The first half-slot after az off is left out, because the follower and the
* auto-zero release are still settling there, and the drift is scaled to the
* whole four half-slots.
.csparam t_start={t_az_off+t_half}
.csparam t_end={t_lat_on}
.csparam interval_share={3/4}

* The runs that read only disc_in stop just after lat on.
.csparam t_float_stop={t_lat_on+20n}

* phase lines into the row drivers: idle after reset, then a read whose rst
* stays low, so that no signal step reaches disc_in
vbias_q bias_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd})
vfol_q fol_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd})
vaz_q az_q 0 pwl(0 0 {t_az_on} 0 {t_az_on+1n} {vdd} {t_az_off} {vdd} {t_az_off+1n} 0)
vaz_n_q az_n_q 0 pwl(0 {vdd} {t_az_on} {vdd} {t_az_on+1n} 0 {t_az_off} 0 {t_az_off+1n} {vdd})
vrst_q rst_q 0 0
vthr_q thr_q 0 pwl(0 {vdd} {t_read} {vdd} {t_read+1n} 0)
vlat_q lat_q 0 pwl(0 {vdd} {t_read} {vdd} {t_read+1n} 0 {t_lat_on} 0 {t_lat_on+1n} {vdd})
vlat_n_q lat_n_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd} {t_lat_on} {vdd} {t_lat_on+1n} 0)
vhold_q hold_q 0 pwl(0 {vdd} {t_read} {vdd} {t_read+1n} 0 {t_hold_on} 0 {t_hold_on+1n} {vdd})
vhold_n_q hold_n_q 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd} {t_hold_on} {vdd} {t_hold_on+1n} 0)
vfast_q fast_q 0 {vdd*fast}

* readout of the held bit: sel for half a clock, col_bit read as it ends
vsel_q sel_q 0 pwl(0 0 {t_select} 0 {t_select+1n} {vdd} {t_select+125n} {vdd} {t_select+126n} 0)
vpark_q park_q 0 0

* bit held from the previous read
.ic v(xdut.disc_in)={prior_bit*vdd}

* sensor charge just after az opens, searched so that the pixel sits at its
* trip point for the whole interval, as it does in a read at the threshold
isensor in 0 pulse(0 {balance_fc*1f/2n} {t_balance} 0.2n 0.2n 1.8n 1)

.control
set num_threads=1
save v(col_bit) v(xdut.disc_in)
set failed = 0

* first bracket, 0.055 to 0.13 fC, around the balances of the CI corners
* A bracket with no flip in it is moved past the side that did not flip, at twice
* its width, at most three times, and each move adds a halving. The search so ends
* on the step of 16 halvings of -0.3 to 0.3 fC.
set low = 0.055
set high = 0.13
set width = 0.075
set halvings = 13
alterparam balance_fc = $low
reset
tran 1n $&t_stop 0 20n
let bit = -1
meas tran bit find v(col_bit) at=$&t_decided
if bit < 0
  set failed = 1
end
set bit_low = "$&bit"
alterparam balance_fc = $high
reset
tran 1n $&t_stop 0 20n
let bit = -1
meas tran bit find v(col_bit) at=$&t_decided
if bit < 0
  set failed = 1
end
set bit_high = "$&bit"
repeat 3
  if $failed = 0
    if $bit_low < $&half_vdd
      let moved = $low - 2*$width
      set high = $low
      set bit_high = $bit_low
      set low = "$&moved"
      let width = 2*$width
      set width = "$&width"
      let halvings = $halvings + 1
      set halvings = "$&halvings"
      echo "drift: no flip in the bracket, moved down to $low"
      alterparam balance_fc = $low
      reset
      tran 1n $&t_stop 0 20n
      let bit = -1
      meas tran bit find v(col_bit) at=$&t_decided
      if bit < 0
        set failed = 1
      end
      set bit_low = "$&bit"
    else
      if $bit_high > $&half_vdd
        let moved = $high + 2*$width
        set low = $high
        set bit_low = $bit_high
        set high = "$&moved"
        let width = 2*$width
        set width = "$&width"
        let halvings = $halvings + 1
        set halvings = "$&halvings"
        echo "drift: no flip in the bracket, moved up to $high"
        alterparam balance_fc = $high
        reset
        tran 1n $&t_stop 0 20n
        let bit = -1
        meas tran bit find v(col_bit) at=$&t_decided
        if bit < 0
          set failed = 1
        end
        set bit_high = "$&bit"
      end
    end
  end
end
if $bit_low < $&half_vdd
  set failed = 1
end
if $bit_high > $&half_vdd
  set failed = 1
end

* halve the bracket to 1e-5 fC
if $failed = 0
  repeat $halvings
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam balance_fc = $middle
    reset
    tran 1n $&t_stop 0 20n
    let bit = -1
    meas tran bit find v(col_bit) at=$&t_decided
    if bit < 0
      set failed = 1
    end
    if bit > $&half_vdd
      set low = $middle
    else
      set high = $middle
    end
  end
end

* drift at the balance point
let balance = ($low + $high)/2
set balance = "$&balance"
alterparam balance_fc = $balance
reset
tran 1n $&t_float_stop 0 20n
let disc_start = -1
let disc_end = -1
meas tran disc_start find v(xdut.disc_in) at=$&t_start
meas tran disc_end find v(xdut.disc_in) at=$&t_end
if disc_start < 0
  set failed = 1
end
if disc_end < 0
  set failed = 1
end
let rise_mv = 1000*(disc_end - disc_start)/$&interval_share
set rise_mv = "$&rise_mv"

* threshold charge per mV on disc_in, 0.01 fC either side of the balance
* The smallest response of disc_in over the interval is taken, because out
* pulls disc_in back through the Miller capacitance as it follows.
foreach side 1 2
  let charge = $balance + (2*$side - 3)*0.01
  set charge = "$&charge"
  alterparam balance_fc = $charge
  reset
  tran 1n $&t_float_stop 0 20n
  set plot_$side = $curplot
end
set response_mv = 1e3
foreach k 0 1 2 3 4 5 6 7 8
  let t_sample = $&t_start + $k*($&t_end - $&t_start)/8
  set t_sample = "$&t_sample"
  foreach side 1 2
    if $side = 1
      setplot $plot_1
    else
      setplot $plot_2
    end
    let disc = -1
    meas tran disc find v(xdut.disc_in) at=$t_sample
    if disc < 0
      set failed = 1
    end
    set disc_$side = "$&disc"
  end
  let step_mv = 1000*($disc_1 - $disc_2)/2
  if step_mv < $response_mv
    set response_mv = "$&step_mv"
  end
end
if $response_mv <= 0
  set failed = 1
end
let fc_per_mv = 0.01/$response_mv
let drift_mv = abs($rise_mv)
let drift_fc = drift_mv*fc_per_mv

* report, or nothing when a measure failed
if $failed = 0
  echo "balance_fc = $balance"
  echo "disc_in_rise_mv = $rise_mv"
  echo "disc_in_drift_mv = $&drift_mv"
  echo "threshold_fc_per_mv = $&fc_per_mv"
  echo "drift_fc = $&drift_fc"
else
  echo "drift: a measure failed or the bracket does not hold the trip point"
end
.endc
.end
