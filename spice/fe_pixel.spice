* Pixel front-end

.include fe_core.spice
.include ../build/netlist/fe_bias.spice
.include ../build/netlist/fe_readout.spice

.subckt fe_pixel vdd vss in vref1 vref2 bias fol az az_n rst thr lat lat_n hold hold_n fast sel col
xcore vdd vss in vref1 vref2 rst thr fol tail vbp az az_n lat lat_n hold hold_n disc_in disc_in out fe_core
xbias vdd vss vref1 bias fast vbp tail fe_bias
xreadout vdd vss out hold_n sel col fe_readout

* estimated wire loads outside the core
cwire_tail tail vss 1f
cwire_vbp vbp vss 2f
cwire_readout out vss 1f
.ends fe_pixel
