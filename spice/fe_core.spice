* Pixel front-end core

.include ../build/netlist/fe_input.spice
.include ../build/netlist/fe_disc.spice

.subckt fe_core vdd vss in vref1 vref2 rst thr fol fast vbp az az_n lat lat_n hold hold_n out
xinput vdd vss in vref1 vref2 rst thr fol fast fol_out fe_input

* coupling capacitor, top plate on the floating disc_in
* W=L=2.09: 10.0 fF at tt with the plate's perimeter counted
xcap disc_in fol_out sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1

* fb closes the auto-zero loop here
xdisc vdd vss disc_in out disc_in vbp az az_n lat lat_n hold hold_n fe_disc

* estimated wire loads inside the core
cwire_in in vss 0.4f
cwire_fol fol_out vss 0.5f
cwire_disc disc_in vss 0.3f
cwire_out out vss 0.5f
.ends fe_core
