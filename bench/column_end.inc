* Readout line and column end of the single-pixel benches

.include ../spice/column_line.spice
.include ../build/netlist/fe_colend.spice

* the pixel's own sel line, the length of the column
xline_sel sel_q sel vdig row_line

* the pixel at the far end of its column's readout line
* The other 23 pixels' off drivers load the line with their drains, about 1 fF
* each (estimate from the drawn sizes), lumped at its middle.
xline_col col_end tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 col column_line
ctaps tap11 0 23f

* column end on the periphery supply, loaded by the sequencer's input
xpark_driver park_q 0 0 vdig vdig park sky130_fd_sc_hd__buf_2
xcolend vdig 0 col_end park col_bit fe_colend
xcol_bit_load col_bit 0 0 vdig vdig col_bit_load sky130_fd_sc_hd__buf_1
