* Supplies, references and row lines shared by the pixel and block benches

.include levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* typical supply for a run by hand, where signoff sets none
.param vdd=1.8

* supplies: the pixel's own, the references, the row drivers'
vsupply vdd 0 {vdd}
vref1 vref1_source 0 {vref1_level}
vref2 vref2_source 0 {vref1_level+dvref}
vdigital vdig 0 {vdd}

xline_vref1 vref1_source vref1 reference_line
xline_vref2 vref2_source vref2 reference_line

* one kit buffer and one row line for each phase
.subckt row_line in out vdig
xdriver in 0 0 vdig vdig near sky130_fd_sc_hd__buf_2
cnear near 0 50f
rline near out 500
cfar out 0 50f
.ends row_line

xline_bias bias_q bias vdig row_line
xline_fol fol_q fol vdig row_line
xline_az az_q az vdig row_line
xline_az_n az_n_q az_n vdig row_line
xline_rst rst_q rst vdig row_line
xline_thr thr_q thr vdig row_line
xline_lat lat_q lat vdig row_line
xline_lat_n lat_n_q lat_n vdig row_line
xline_hold hold_q hold vdig row_line
xline_hold_n hold_n_q hold_n vdig row_line
xline_fast fast_q fast vdig row_line
