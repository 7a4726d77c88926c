* Threshold and auto-zero level after a hit frame and after an empty frame

.include levels.inc
.include ../spice/fe_pixel.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param fast=1 frame_us=100 charge_fc=0.3 prior_fc=0
.option gmin=1e-15 reltol=1e-4 abstol=1e-14 chgtol=1e-18 method=gear

* phases: a set-up read, a frame of prior_fc, a read, a frame of charge_fc, the read that decides
.param t_read1=1u
.param t_read2={t_read1+frame_us*1u}
.param t_read3={t_read2+frame_us*1u}
.include ../build/phases/phases.inc
.param t_prior={t_read1+t_window+200n}
.param t_charge={t_read2+t_window+200n}
.param t_decided={t_read3+t_window+200n}
.csparam t_stop={t_decided+100n}
.csparam t_decided={t_decided}
.csparam t_az_open={t_read3+5*t_half-2n}
.csparam half_vdd={vdd/2}

* supplies and references
vsupply vdd 0 {vdd}
vref1 vref1 0 {vref1_level}
vref2 vref2 0 {vref1_level+dvref}

* sensor: 5 fF and two 2 ns pulses of collected charge
csensor in 0 5f
iprior in 0 pulse(0 {prior_fc*1f/2n} {t_prior} 0.2n 0.2n 1.8n 1)
isensor in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

xdut vdd 0 in vref1 vref2 bias fol az az_n rst thr lat lat_n hold hold_n fast hit fe_pixel
chit hit 0 20f

.control
set num_threads=1
save v(hit) v(xdut.xcore.disc_in)

* run the search once after an empty frame and once after a 2 fC frame
foreach prior 0 2
  alterparam prior_fc = $prior

  * auto-zero level of the deciding read with no charge, and the bracket
  alterparam charge_fc = 0
  reset
  tran 2n $&t_stop 0 200n
  meas tran az_level find v(xdut.xcore.disc_in) at=$&t_az_open
  meas tran bit_at_low find v(hit) at=$&t_decided
  set level_$prior = "$&az_level"
  set bit_low = "$&bit_at_low"
  alterparam charge_fc = 0.6
  reset
  tran 2n $&t_stop 0 200n
  meas tran bit_at_high find v(hit) at=$&t_decided
  set bit_high = "$&bit_at_high"

  * halve the bracket eight times, to 0.0023 fC, finer than the 0.01 fC bound
  set low = 0
  set high = 0.6
  if $bit_low > $&half_vdd
    set estimate = 0
  else
    if $bit_high < $&half_vdd
      set estimate = 0.6
    else
      repeat 8
        let middle = ($low + $high)/2
        set middle = "$&middle"
        alterparam charge_fc = $middle
        reset
        tran 2n $&t_stop 0 200n
        meas tran bit find v(hit) at=$&t_decided
        if bit > $&half_vdd
          set high = $middle
        else
          set low = $middle
        end
      end
      let estimate = ($low + $high)/2
      set estimate = "$&estimate"
    end
  end
  set threshold_$prior = $estimate
end

* report both and their differences
let after_empty = $threshold_0
let after_hit = $threshold_2
let shift = abs(after_hit - after_empty)
let residual = 1000*abs($level_2 - $level_0)
echo "qthr_after_empty_fc = $&after_empty"
echo "qthr_after_hit_fc = $&after_hit"
echo "history_fc = $&shift"
echo "residual_mv = $&residual"
.endc
.end
