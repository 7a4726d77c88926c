* Threshold search on the latched bit

* times in the read that decides, which starts at the deck's t_decide
.csparam search_az_open={t_decide+5*t_half-2n}
.csparam search_az_off={t_decide+6*t_half-2n}
* the bit on col_bit at the end of the readout's first half clock, where the
* sequencer samples it
.csparam search_decided={t_decide+t_window+125n}
.csparam search_stop={t_decide+t_window+300n}
.csparam search_half_vdd={vdd/2}

* The search halves 0.05 to 0.45 fC eight times, one transient each, to a step
* of 0.0016 fC. A bracket end is simulated only when no bit was seen on its side,
* and a threshold outside the bracket stops the run.
.control
set search_halvings = 8
let search_low_start = 0.05
let search_high_start = 0.45

* one case, or one for each value of the deck's search_param
if $?search_param
  set search_cases = ( $search_values )
else
  set search_cases = ( only )
end

foreach search_case $search_cases
  if $?search_param
    alterparam $search_param = $search_case
    set search_suffix = "_$search_case"
  else
    set search_suffix = ""
  end
  let low = search_low_start
  let high = search_high_start
  let low_seen = 0
  let high_seen = 0
  let first = 1

  * halve the bracket on the bit of its middle
  repeat $search_halvings
    let charge = (low + high)/2
    alterparam charge_fc = $&charge
    reset
    tran 2n $&search_stop 0 200n

    * read every measure against a value that it can't return
    let bit = -1
    meas tran bit find v(col_bit) at=$&search_decided
    if bit < -0.5
      echo "search: no bit at $&charge fC"
      quit 1
    end

    * the auto-zero level and its step at az off, from the first transient
    if first > 0
      let level = -1
      let closed = -1
      meas tran level find v(xdut.disc_in) at=$&search_az_open
      meas tran closed find v(xdut.disc_in) at=$&search_az_off
      if level < -0.5 or closed < -0.5
        echo "search: no auto-zero level at $&charge fC"
        quit 1
      end
      let step = closed - level
      set az_level$search_suffix = "$&level"
      set az_step$search_suffix = "$&step"
      let first = 0
    end

    if bit > $&search_half_vdd
      let high = charge
      let high_seen = 1
      echo "search: $&charge fC, bit 1"
    else
      let low = charge
      let low_seen = 1
      echo "search: $&charge fC, bit 0"
    end
  end

  * confirm an end of the bracket that no bit has bounded
  if low_seen = 0
    alterparam charge_fc = $&search_low_start
    reset
    tran 2n $&search_stop 0 200n
    let bit = -1
    meas tran bit find v(col_bit) at=$&search_decided
    if bit < -0.5
      echo "search: no bit at $&search_low_start fC"
      quit 1
    end
    if bit > $&search_half_vdd
      echo "search: threshold below $&search_low_start fC"
      quit 1
    end
  end
  if high_seen = 0
    alterparam charge_fc = $&search_high_start
    reset
    tran 2n $&search_stop 0 200n
    let bit = -1
    meas tran bit find v(col_bit) at=$&search_decided
    if bit < -0.5
      echo "search: no bit at $&search_high_start fC"
      quit 1
    end
    if bit < $&search_half_vdd
      echo "search: threshold above $&search_high_start fC"
      quit 1
    end
  end

  let estimate = (low + high)/2
  let width = high - low
  set qthr$search_suffix = "$&estimate"
  set qthr_step$search_suffix = "$&width"
end
.endc
