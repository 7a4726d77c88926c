* Column with its drivers and references at the column end

.subckt driven_column vdd vdig vref1_source vref2_source bias_q fol_q az_q az_n_q rst_q thr_q lat_q
+ lat_n_q hold_q hold_n_q fast_q sel0_q sel1_q sel2_q sel3_q sel4_q sel5_q sel6_q sel7_q sel8_q
+ sel9_q sel10_q sel11_q sel12_q sel13_q sel14_q sel15_q sel16_q sel17_q sel18_q sel19_q sel20_q
+ sel21_q sel22_q sel23_q park_q in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14
+ in15 in16 in17 in18 in19 in20 in21 in22 in23 col col_bit
+ vss_tap0 vss_tap1 vss_tap2 vss_tap3 vss_tap4 vss_tap5 vss_tap6 vss_tap7 vss_tap8 vss_tap9 vss_tap10
+ vss_tap11 vss_tap12 vss_tap13 vss_tap14 vss_tap15 vss_tap16 vss_tap17 vss_tap18 vss_tap19 vss_tap20
+ vss_tap21 vss_tap22 vss_tap23

* references through their source resistance and the decoupling at the column
* end; the 600 um lines to the pixels are part of fe_column
rsource_vref1 vref1_source vref1 1k
cdecouple_vref1 vref1 0 10p
rsource_vref2 vref2_source vref2 1k
cdecouple_vref2 vref2 0 10p

* phase line drivers
* buf_2 drives each shared line, 60 fF of wire and 24 taps of 1 to 8 fF each.
* It keeps the switch edges (rst, thr, az, az_n, with 80 to 90 fF in all) as fast
* as the row drive of the single-pixel benches on which the threshold was set,
* and gives the heaviest lines (bias and hold_n, about 250 fF) edges of 2 ns.
xdrive_bias bias_q 0 0 vdig vdig bias sky130_fd_sc_hd__buf_2
xdrive_fol fol_q 0 0 vdig vdig fol sky130_fd_sc_hd__buf_2
xdrive_az az_q 0 0 vdig vdig az sky130_fd_sc_hd__buf_2
xdrive_az_n az_n_q 0 0 vdig vdig az_n sky130_fd_sc_hd__buf_2
xdrive_rst rst_q 0 0 vdig vdig rst sky130_fd_sc_hd__buf_2
xdrive_thr thr_q 0 0 vdig vdig thr sky130_fd_sc_hd__buf_2
xdrive_lat lat_q 0 0 vdig vdig lat sky130_fd_sc_hd__buf_2
xdrive_lat_n lat_n_q 0 0 vdig vdig lat_n sky130_fd_sc_hd__buf_2
xdrive_hold hold_q 0 0 vdig vdig hold sky130_fd_sc_hd__buf_2
xdrive_hold_n hold_n_q 0 0 vdig vdig hold_n sky130_fd_sc_hd__buf_2
xdrive_fast fast_q 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* sel and park drivers
* A sel line carries at most 60 fF of wire and one pixel's 7 fF of gates, and
* park one gate, so buf_1 settles them within a few ns of the 125 ns half clock.
xdrive_sel0 sel0_q 0 0 vdig vdig sel0 sky130_fd_sc_hd__buf_1
xdrive_sel1 sel1_q 0 0 vdig vdig sel1 sky130_fd_sc_hd__buf_1
xdrive_sel2 sel2_q 0 0 vdig vdig sel2 sky130_fd_sc_hd__buf_1
xdrive_sel3 sel3_q 0 0 vdig vdig sel3 sky130_fd_sc_hd__buf_1
xdrive_sel4 sel4_q 0 0 vdig vdig sel4 sky130_fd_sc_hd__buf_1
xdrive_sel5 sel5_q 0 0 vdig vdig sel5 sky130_fd_sc_hd__buf_1
xdrive_sel6 sel6_q 0 0 vdig vdig sel6 sky130_fd_sc_hd__buf_1
xdrive_sel7 sel7_q 0 0 vdig vdig sel7 sky130_fd_sc_hd__buf_1
xdrive_sel8 sel8_q 0 0 vdig vdig sel8 sky130_fd_sc_hd__buf_1
xdrive_sel9 sel9_q 0 0 vdig vdig sel9 sky130_fd_sc_hd__buf_1
xdrive_sel10 sel10_q 0 0 vdig vdig sel10 sky130_fd_sc_hd__buf_1
xdrive_sel11 sel11_q 0 0 vdig vdig sel11 sky130_fd_sc_hd__buf_1
xdrive_sel12 sel12_q 0 0 vdig vdig sel12 sky130_fd_sc_hd__buf_1
xdrive_sel13 sel13_q 0 0 vdig vdig sel13 sky130_fd_sc_hd__buf_1
xdrive_sel14 sel14_q 0 0 vdig vdig sel14 sky130_fd_sc_hd__buf_1
xdrive_sel15 sel15_q 0 0 vdig vdig sel15 sky130_fd_sc_hd__buf_1
xdrive_sel16 sel16_q 0 0 vdig vdig sel16 sky130_fd_sc_hd__buf_1
xdrive_sel17 sel17_q 0 0 vdig vdig sel17 sky130_fd_sc_hd__buf_1
xdrive_sel18 sel18_q 0 0 vdig vdig sel18 sky130_fd_sc_hd__buf_1
xdrive_sel19 sel19_q 0 0 vdig vdig sel19 sky130_fd_sc_hd__buf_1
xdrive_sel20 sel20_q 0 0 vdig vdig sel20 sky130_fd_sc_hd__buf_1
xdrive_sel21 sel21_q 0 0 vdig vdig sel21 sky130_fd_sc_hd__buf_1
xdrive_sel22 sel22_q 0 0 vdig vdig sel22 sky130_fd_sc_hd__buf_1
xdrive_sel23 sel23_q 0 0 vdig vdig sel23 sky130_fd_sc_hd__buf_1
xdrive_park park_q 0 0 vdig vdig park sky130_fd_sc_hd__buf_1

* the column with its rails fed at the column end, col_bit into the sequencer
xcolumn vdd 0 vdig in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17
+ in18 in19 in20 in21 in22 in23 vref1 vref2 bias fol az az_n rst thr lat lat_n hold hold_n fast sel0
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
+ sel19 sel20 sel21 sel22 sel23 park col col_bit vss_tap0 vss_tap1 vss_tap2 vss_tap3 vss_tap4 vss_tap5
+ vss_tap6 vss_tap7 vss_tap8 vss_tap9 vss_tap10 vss_tap11 vss_tap12 vss_tap13 vss_tap14 vss_tap15
+ vss_tap16 vss_tap17 vss_tap18 vss_tap19 vss_tap20 vss_tap21 vss_tap22 vss_tap23 fe_column
xcol_bit_load col_bit 0 0 vdig vdig col_bit_load sky130_fd_sc_hd__buf_1

* sensors on their own pixel's vss
csensor0 in0 vss_tap0 5f
csensor1 in1 vss_tap1 5f
csensor2 in2 vss_tap2 5f
csensor3 in3 vss_tap3 5f
csensor4 in4 vss_tap4 5f
csensor5 in5 vss_tap5 5f
csensor6 in6 vss_tap6 5f
csensor7 in7 vss_tap7 5f
csensor8 in8 vss_tap8 5f
csensor9 in9 vss_tap9 5f
csensor10 in10 vss_tap10 5f
csensor11 in11 vss_tap11 5f
csensor12 in12 vss_tap12 5f
csensor13 in13 vss_tap13 5f
csensor14 in14 vss_tap14 5f
csensor15 in15 vss_tap15 5f
csensor16 in16 vss_tap16 5f
csensor17 in17 vss_tap17 5f
csensor18 in18 vss_tap18 5f
csensor19 in19 vss_tap19 5f
csensor20 in20 vss_tap20 5f
csensor21 in21 vss_tap21 5f
csensor22 in22 vss_tap22 5f
csensor23 in23 vss_tap23 5f
.ends driven_column
