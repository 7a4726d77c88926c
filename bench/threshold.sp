* Threshold charge by bisection on the latched bit

.include levels.inc
.include ../spice/fe_pixel.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param fast=1 frame_us=200 charge_fc=0.3
.option gmin=1e-15 reltol=1e-4 abstol=1e-14 chgtol=1e-18 method=gear

* phases from the sequencer's own edges: a set-up read, the frame, the read that decides
.param t_read1=1u
.param t_read2={t_read1+frame_us*1u}
.param t_read3=1
.include ../build/phases/phases.inc
.param t_charge={t_read1+t_window+200n}
.param t_decided={t_read2+t_window+200n}
.csparam t_stop={t_decided+100n}
.csparam t_decided={t_decided}
.csparam half_vdd={vdd/2}

* supplies and references
vsupply vdd 0 {vdd}
vref1 vref1 0 {vref1_level}
vref2 vref2 0 {vref1_level+dvref}

* sensor: 5 fF and a 2 ns pulse of collected charge
csensor in 0 5f
isensor in 0 pulse(0 {charge_fc*1f/2n} {t_charge} 0.2n 0.2n 1.8n 1)

xdut vdd 0 in vref1 vref2 bias fol az az_n rst thr lat lat_n hold hold_n fast hit fe_pixel
chit hit 0 20f

.control
set num_threads=1
save v(hit)

* check the bracket at 0 and 0.6 fC
alterparam charge_fc = 0
reset
tran 2n $&t_stop 0 200n
meas tran bit_at_low find v(hit) at=$&t_decided
set bit_low = "$&bit_at_low"
alterparam charge_fc = 0.6
reset
tran 2n $&t_stop 0 200n
meas tran bit_at_high find v(hit) at=$&t_decided
set bit_high = "$&bit_at_high"

* halve the bracket six times, to 0.01 fC
set low = 0
set high = 0.6
if $bit_low > $&half_vdd
  set estimate = 0
else
  if $bit_high < $&half_vdd
    set estimate = 0.6
  else
    repeat 6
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
echo "qthr_fc = $estimate"
.endc
.end
