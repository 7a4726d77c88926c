* Pixel front-end core

.include ../build/netlist/fe_input.spice
.include ../build/netlist/fe_disc.spice

.subckt fe_core vdd vss in vref1 vref2 rst thr fol tail vbp az az_n lat lat_n hold hold_n disc_in fb out
xinput vdd vss in vref1 vref2 rst thr fol tail fol_out fe_input

* coupling capacitor, top plate on the floating disc_in
* W=L=2.09: 10.0 fF at tt with the plate's perimeter counted
xcap disc_in fol_out sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1

xdisc vdd vss disc_in out fb vbp az az_n lat lat_n hold hold_n fe_disc
.ends fe_core
