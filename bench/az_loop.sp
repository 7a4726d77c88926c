* Auto-zero loop gain, broken at fb

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include levels.inc
.include ../spice/fe_core.spice
.include ../build/netlist/fe_bias.spice

* typical supply for a run by hand, where signoff sets none
.param vdd=1.8

.param fast=1
.param inject_volts=1 inject_amps=0
.option gmin=1e-15

* supplies and references
vsupply vdd 0 {vdd}
vref1 vref1_source 0 {vref1_level}
vref2 vref2_source 0 {vref1_level+dvref}
xline_vref1 vref1_source vref1 reference_line
xline_vref2 vref2_source vref2 reference_line

* auto-zero state: bias, follower and inverter 1 on, az closed, in parked at vref2
vbias bias 0 {vdd}
vfol fol 0 {vdd}
vfast fast 0 {vdd*fast}
vrst rst 0 0
vthr thr 0 {vdd}
vaz az 0 {vdd}
vaz_n az_n 0 0
vlat lat 0 0
vlat_n lat_n 0 {vdd}
vhold hold 0 0
vhold_n hold_n 0 {vdd}
csensor in 0 5f

* the core with its loop open between disc_in and fb
xcore vdd 0 in vref1 vref2 rst thr fol tail vbp az az_n lat lat_n hold hold_n disc_in fb out fe_core
xbias vdd 0 vref1 bias fast vbp tail fe_bias
cwire_tail tail 0 1f
cwire_vbp vbp 0 2f

* Middlebrook probe: voltage run, then current run
vprobe disc_in fb dc 0 ac {inject_volts}
iprobe 0 fb dc 0 ac {inject_amps}

.control
set num_threads=1
ac dec 40 1k 10g
let tv = -v(fb)/v(disc_in)

alterparam inject_volts=0
alterparam inject_amps=1
reset
ac dec 40 1k 10g
let into_disc = -i(vprobe)
let ti = (1 - into_disc)/into_disc
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = vdb(loop)
let loop_deg = cph(loop)*180/pi

* read the margin at unity gain
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let margin = 180 + unity_deg
print margin
echo "phase_margin_deg = $&margin"
.endc
.end
