* Model block run: noise of the read's auto-zero and decision configurations

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core.inc

* auto_zero=1 closes the auto-zero switch; with 0, disc_in is held at disc_level
.param fast=1 auto_zero=1 in_level=0.80 disc_level=0.45
.option gmin=1e-15 reltol=1e-5 abstol=1e-14

* static phases of the read: bias and follower on, headers starved, latch off
Vph_bias bias_q 0 {vdd}
Vph_fol fol_q 0 {vdd}
Vph_hold hold_q 0 0
Vph_hold_n hold_n_q 0 {vdd}
Vph_lat lat_q 0 0
Vph_lat_n lat_n_q 0 {vdd}
Vph_thr thr_q 0 0
Vph_rst rst_q 0 0
Vph_az az_q 0 {vdd*auto_zero}
Vph_az_n az_n_q 0 {vdd*(1-auto_zero)}
Vph_fast fast_q 0 {vdd*fast}
Vph_sel sel_q 0 0
Vph_park park_q 0 0
vreset reset_level 0 {vref1_level}

* Noiseless 1 Gohm resistors give the floating in and disc_in their levels. Their
* poles, near 20 kHz, lie where the double sampling passes under 1 % of the noise,
* and the off devices' leakage moves disc_in by well under 0.1 mV through them.
rin_bias in in_bias 1e9 noisy=0
vin_bias in_bias 0 {in_level}
rdisc_bias disc_in disc_bias 1e9 noisy=0
vdisc_bias disc_bias 0 {disc_level}

* charge input: a current into in, which is a charge of 1/(2 pi f)
isignal 0 in dc 0 ac 1

* load that holds out still for the gain from in to disc_in, off for the noise
chold out 0 1e-21

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let disc_level = v(disc_in)
let out_level = v(out)
echo "disc_level = $&disc_level"
echo "out_level = $&out_level"
noise v(out) isignal dec 20 1k 10g
setplot noise1
wrdata out_noise.txt onoise_spectrum inoise_spectrum
noise v(disc_in) isignal dec 20 1k 10g
setplot noise3
wrdata disc_in_noise.txt onoise_spectrum inoise_spectrum

* gain from in to disc_in with out held, as a charge on disc_in sees it
alter chold 1u
ac lin 1 1meg 1meg
let disc_in_gain = mag(v(disc_in))/mag(v(in))
echo "disc_in_gain = $&disc_in_gain"
.endc
.end
