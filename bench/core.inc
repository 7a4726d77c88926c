* Drawn core, bias leg and readout on the row drive, reset level on its own source

.include rows.inc
.include ../spice/fe_core.spice
.include ../build/netlist/fe_bias.spice
.include ../build/netlist/fe_readout.spice

* sensor capacitance, charged by each deck's own current pulses
csensor in 0 5f

* The core's reset and threshold switches have their own levels, reset_level and
* threshold_level, which each deck drives through the same reference line as vref1
* and vref2. vref1 also gates the bias units, so it must not move when the reset
* level does.
xline_reset reset_level reset_pixel reference_line
xline_threshold threshold_level threshold_pixel reference_line
xcore vdd 0 in reset_pixel threshold_pixel rst thr fol tail vbp az az_n lat lat_n hold hold_n disc_in disc_in out fe_core
xbias vdd 0 vref1 bias fast vbp tail fe_bias
xreadout vdd 0 out hold_n sel col fe_readout

* the pixel's wire loads outside the core
cwire_tail tail 0 1f
cwire_vbp vbp 0 2f
cwire_readout out 0 1f

.include column_end.inc
