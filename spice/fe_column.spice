* Column of 24 pixels

.include fe_pixel.spice
.include column_line.spice
.include ../build/netlist/fe_colend.spice

* supply rails, vdd and vss side by side in metal 3
* Both are 2 um wide and 0.4 um apart, in the strip of the 25 um tile that the
* core and the metal 2 lines leave. Each 25 um segment is the kit's metal 3
* resistor (0.58 Ohm at tt and 27 C), with the 3.5 fF between the rails (vdd's
* area and fringe to the substrate, which sits at the local vss, and the sidewall
* to vss) split over its two ends.
.subckt supply_rails vdd_end vss_end vdd_tap0 vdd_tap1 vdd_tap2 vdd_tap3 vdd_tap4 vdd_tap5 vdd_tap6
+ vdd_tap7 vdd_tap8 vdd_tap9 vdd_tap10 vdd_tap11 vdd_tap12 vdd_tap13 vdd_tap14 vdd_tap15 vdd_tap16
+ vdd_tap17 vdd_tap18 vdd_tap19 vdd_tap20 vdd_tap21 vdd_tap22 vdd_tap23 vss_tap0 vss_tap1 vss_tap2
+ vss_tap3 vss_tap4 vss_tap5 vss_tap6 vss_tap7 vss_tap8 vss_tap9 vss_tap10 vss_tap11 vss_tap12
+ vss_tap13 vss_tap14 vss_tap15 vss_tap16 vss_tap17 vss_tap18 vss_tap19 vss_tap20 vss_tap21
+ vss_tap22 vss_tap23
cnear0 vdd_end vss_end 1.75f
rvdd0 vdd_end vdd_tap0 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss0 vss_end vss_tap0 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar0 vdd_tap0 vss_tap0 1.75f
cnear1 vdd_tap0 vss_tap0 1.75f
rvdd1 vdd_tap0 vdd_tap1 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss1 vss_tap0 vss_tap1 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar1 vdd_tap1 vss_tap1 1.75f
cnear2 vdd_tap1 vss_tap1 1.75f
rvdd2 vdd_tap1 vdd_tap2 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss2 vss_tap1 vss_tap2 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar2 vdd_tap2 vss_tap2 1.75f
cnear3 vdd_tap2 vss_tap2 1.75f
rvdd3 vdd_tap2 vdd_tap3 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss3 vss_tap2 vss_tap3 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar3 vdd_tap3 vss_tap3 1.75f
cnear4 vdd_tap3 vss_tap3 1.75f
rvdd4 vdd_tap3 vdd_tap4 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss4 vss_tap3 vss_tap4 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar4 vdd_tap4 vss_tap4 1.75f
cnear5 vdd_tap4 vss_tap4 1.75f
rvdd5 vdd_tap4 vdd_tap5 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss5 vss_tap4 vss_tap5 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar5 vdd_tap5 vss_tap5 1.75f
cnear6 vdd_tap5 vss_tap5 1.75f
rvdd6 vdd_tap5 vdd_tap6 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss6 vss_tap5 vss_tap6 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar6 vdd_tap6 vss_tap6 1.75f
cnear7 vdd_tap6 vss_tap6 1.75f
rvdd7 vdd_tap6 vdd_tap7 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss7 vss_tap6 vss_tap7 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar7 vdd_tap7 vss_tap7 1.75f
cnear8 vdd_tap7 vss_tap7 1.75f
rvdd8 vdd_tap7 vdd_tap8 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss8 vss_tap7 vss_tap8 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar8 vdd_tap8 vss_tap8 1.75f
cnear9 vdd_tap8 vss_tap8 1.75f
rvdd9 vdd_tap8 vdd_tap9 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss9 vss_tap8 vss_tap9 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar9 vdd_tap9 vss_tap9 1.75f
cnear10 vdd_tap9 vss_tap9 1.75f
rvdd10 vdd_tap9 vdd_tap10 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss10 vss_tap9 vss_tap10 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar10 vdd_tap10 vss_tap10 1.75f
cnear11 vdd_tap10 vss_tap10 1.75f
rvdd11 vdd_tap10 vdd_tap11 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss11 vss_tap10 vss_tap11 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar11 vdd_tap11 vss_tap11 1.75f
cnear12 vdd_tap11 vss_tap11 1.75f
rvdd12 vdd_tap11 vdd_tap12 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss12 vss_tap11 vss_tap12 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar12 vdd_tap12 vss_tap12 1.75f
cnear13 vdd_tap12 vss_tap12 1.75f
rvdd13 vdd_tap12 vdd_tap13 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss13 vss_tap12 vss_tap13 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar13 vdd_tap13 vss_tap13 1.75f
cnear14 vdd_tap13 vss_tap13 1.75f
rvdd14 vdd_tap13 vdd_tap14 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss14 vss_tap13 vss_tap14 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar14 vdd_tap14 vss_tap14 1.75f
cnear15 vdd_tap14 vss_tap14 1.75f
rvdd15 vdd_tap14 vdd_tap15 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss15 vss_tap14 vss_tap15 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar15 vdd_tap15 vss_tap15 1.75f
cnear16 vdd_tap15 vss_tap15 1.75f
rvdd16 vdd_tap15 vdd_tap16 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss16 vss_tap15 vss_tap16 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar16 vdd_tap16 vss_tap16 1.75f
cnear17 vdd_tap16 vss_tap16 1.75f
rvdd17 vdd_tap16 vdd_tap17 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss17 vss_tap16 vss_tap17 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar17 vdd_tap17 vss_tap17 1.75f
cnear18 vdd_tap17 vss_tap17 1.75f
rvdd18 vdd_tap17 vdd_tap18 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss18 vss_tap17 vss_tap18 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar18 vdd_tap18 vss_tap18 1.75f
cnear19 vdd_tap18 vss_tap18 1.75f
rvdd19 vdd_tap18 vdd_tap19 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss19 vss_tap18 vss_tap19 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar19 vdd_tap19 vss_tap19 1.75f
cnear20 vdd_tap19 vss_tap19 1.75f
rvdd20 vdd_tap19 vdd_tap20 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss20 vss_tap19 vss_tap20 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar20 vdd_tap20 vss_tap20 1.75f
cnear21 vdd_tap20 vss_tap20 1.75f
rvdd21 vdd_tap20 vdd_tap21 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss21 vss_tap20 vss_tap21 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar21 vdd_tap21 vss_tap21 1.75f
cnear22 vdd_tap21 vss_tap21 1.75f
rvdd22 vdd_tap21 vdd_tap22 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss22 vss_tap21 vss_tap22 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar22 vdd_tap22 vss_tap22 1.75f
cnear23 vdd_tap22 vss_tap22 1.75f
rvdd23 vdd_tap22 vdd_tap23 sky130_fd_pr__res_generic_m3 w=2 l=25
rvss23 vss_tap22 vss_tap23 sky130_fd_pr__res_generic_m3 w=2 l=25
cfar23 vdd_tap23 vss_tap23 1.75f
.ends supply_rails


.subckt fe_column vdd vss vdd_periphery in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13
+ in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 vref1 vref2 bias fol az az_n rst thr lat lat_n
+ hold hold_n fast sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 park col col_bit
+ vss_tap0 vss_tap1 vss_tap2 vss_tap3 vss_tap4 vss_tap5 vss_tap6 vss_tap7 vss_tap8 vss_tap9 vss_tap10 vss_tap11
+ vss_tap12 vss_tap13 vss_tap14 vss_tap15 vss_tap16 vss_tap17 vss_tap18 vss_tap19 vss_tap20 vss_tap21 vss_tap22 vss_tap23

* supply rails, 600 um of metal 3 each from the periphery at the column end
xrails vdd vss vdd_tap0 vdd_tap1 vdd_tap2 vdd_tap3 vdd_tap4 vdd_tap5 vdd_tap6 vdd_tap7 vdd_tap8
+ vdd_tap9 vdd_tap10 vdd_tap11 vdd_tap12 vdd_tap13 vdd_tap14 vdd_tap15 vdd_tap16 vdd_tap17
+ vdd_tap18 vdd_tap19 vdd_tap20 vdd_tap21 vdd_tap22 vdd_tap23 vss_tap0 vss_tap1 vss_tap2 vss_tap3
+ vss_tap4 vss_tap5 vss_tap6 vss_tap7 vss_tap8 vss_tap9 vss_tap10 vss_tap11 vss_tap12 vss_tap13
+ vss_tap14 vss_tap15 vss_tap16 vss_tap17 vss_tap18 vss_tap19 vss_tap20 vss_tap21 vss_tap22
+ vss_tap23 supply_rails

* shared lines, 600 um of metal 2 each, pixel k at tap k
xline_vref1 vref1 vref1_tap0 vref1_tap1 vref1_tap2 vref1_tap3 vref1_tap4 vref1_tap5 vref1_tap6
+ vref1_tap7 vref1_tap8 vref1_tap9 vref1_tap10 vref1_tap11 vref1_tap12 vref1_tap13 vref1_tap14
+ vref1_tap15 vref1_tap16 vref1_tap17 vref1_tap18 vref1_tap19 vref1_tap20 vref1_tap21 vref1_tap22
+ vref1_tap23 column_line
xline_vref2 vref2 vref2_tap0 vref2_tap1 vref2_tap2 vref2_tap3 vref2_tap4 vref2_tap5 vref2_tap6
+ vref2_tap7 vref2_tap8 vref2_tap9 vref2_tap10 vref2_tap11 vref2_tap12 vref2_tap13 vref2_tap14
+ vref2_tap15 vref2_tap16 vref2_tap17 vref2_tap18 vref2_tap19 vref2_tap20 vref2_tap21 vref2_tap22
+ vref2_tap23 column_line
xline_bias bias bias_tap0 bias_tap1 bias_tap2 bias_tap3 bias_tap4 bias_tap5 bias_tap6 bias_tap7
+ bias_tap8 bias_tap9 bias_tap10 bias_tap11 bias_tap12 bias_tap13 bias_tap14 bias_tap15 bias_tap16
+ bias_tap17 bias_tap18 bias_tap19 bias_tap20 bias_tap21 bias_tap22 bias_tap23 column_line
xline_fol fol fol_tap0 fol_tap1 fol_tap2 fol_tap3 fol_tap4 fol_tap5 fol_tap6 fol_tap7 fol_tap8
+ fol_tap9 fol_tap10 fol_tap11 fol_tap12 fol_tap13 fol_tap14 fol_tap15 fol_tap16 fol_tap17 fol_tap18
+ fol_tap19 fol_tap20 fol_tap21 fol_tap22 fol_tap23 column_line
xline_az az az_tap0 az_tap1 az_tap2 az_tap3 az_tap4 az_tap5 az_tap6 az_tap7 az_tap8 az_tap9 az_tap10
+ az_tap11 az_tap12 az_tap13 az_tap14 az_tap15 az_tap16 az_tap17 az_tap18 az_tap19 az_tap20 az_tap21
+ az_tap22 az_tap23 column_line
xline_az_n az_n az_n_tap0 az_n_tap1 az_n_tap2 az_n_tap3 az_n_tap4 az_n_tap5 az_n_tap6 az_n_tap7
+ az_n_tap8 az_n_tap9 az_n_tap10 az_n_tap11 az_n_tap12 az_n_tap13 az_n_tap14 az_n_tap15 az_n_tap16
+ az_n_tap17 az_n_tap18 az_n_tap19 az_n_tap20 az_n_tap21 az_n_tap22 az_n_tap23 column_line
xline_rst rst rst_tap0 rst_tap1 rst_tap2 rst_tap3 rst_tap4 rst_tap5 rst_tap6 rst_tap7 rst_tap8
+ rst_tap9 rst_tap10 rst_tap11 rst_tap12 rst_tap13 rst_tap14 rst_tap15 rst_tap16 rst_tap17 rst_tap18
+ rst_tap19 rst_tap20 rst_tap21 rst_tap22 rst_tap23 column_line
xline_thr thr thr_tap0 thr_tap1 thr_tap2 thr_tap3 thr_tap4 thr_tap5 thr_tap6 thr_tap7 thr_tap8
+ thr_tap9 thr_tap10 thr_tap11 thr_tap12 thr_tap13 thr_tap14 thr_tap15 thr_tap16 thr_tap17 thr_tap18
+ thr_tap19 thr_tap20 thr_tap21 thr_tap22 thr_tap23 column_line
xline_lat lat lat_tap0 lat_tap1 lat_tap2 lat_tap3 lat_tap4 lat_tap5 lat_tap6 lat_tap7 lat_tap8
+ lat_tap9 lat_tap10 lat_tap11 lat_tap12 lat_tap13 lat_tap14 lat_tap15 lat_tap16 lat_tap17 lat_tap18
+ lat_tap19 lat_tap20 lat_tap21 lat_tap22 lat_tap23 column_line
xline_lat_n lat_n lat_n_tap0 lat_n_tap1 lat_n_tap2 lat_n_tap3 lat_n_tap4 lat_n_tap5 lat_n_tap6
+ lat_n_tap7 lat_n_tap8 lat_n_tap9 lat_n_tap10 lat_n_tap11 lat_n_tap12 lat_n_tap13 lat_n_tap14
+ lat_n_tap15 lat_n_tap16 lat_n_tap17 lat_n_tap18 lat_n_tap19 lat_n_tap20 lat_n_tap21 lat_n_tap22
+ lat_n_tap23 column_line
xline_hold hold hold_tap0 hold_tap1 hold_tap2 hold_tap3 hold_tap4 hold_tap5 hold_tap6 hold_tap7
+ hold_tap8 hold_tap9 hold_tap10 hold_tap11 hold_tap12 hold_tap13 hold_tap14 hold_tap15 hold_tap16
+ hold_tap17 hold_tap18 hold_tap19 hold_tap20 hold_tap21 hold_tap22 hold_tap23 column_line
xline_hold_n hold_n hold_n_tap0 hold_n_tap1 hold_n_tap2 hold_n_tap3 hold_n_tap4 hold_n_tap5
+ hold_n_tap6 hold_n_tap7 hold_n_tap8 hold_n_tap9 hold_n_tap10 hold_n_tap11 hold_n_tap12
+ hold_n_tap13 hold_n_tap14 hold_n_tap15 hold_n_tap16 hold_n_tap17 hold_n_tap18 hold_n_tap19
+ hold_n_tap20 hold_n_tap21 hold_n_tap22 hold_n_tap23 column_line
xline_fast fast fast_tap0 fast_tap1 fast_tap2 fast_tap3 fast_tap4 fast_tap5 fast_tap6 fast_tap7
+ fast_tap8 fast_tap9 fast_tap10 fast_tap11 fast_tap12 fast_tap13 fast_tap14 fast_tap15 fast_tap16
+ fast_tap17 fast_tap18 fast_tap19 fast_tap20 fast_tap21 fast_tap22 fast_tap23 column_line
xline_col col col_tap0 col_tap1 col_tap2 col_tap3 col_tap4 col_tap5 col_tap6 col_tap7 col_tap8
+ col_tap9 col_tap10 col_tap11 col_tap12 col_tap13 col_tap14 col_tap15 col_tap16 col_tap17 col_tap18
+ col_tap19 col_tap20 col_tap21 col_tap22 col_tap23 column_line

* one sel line per pixel, (k+1) x 25 um of metal 2 from the column end
csel_near0 sel0 vss 1.25f
rsel0 sel0 sel_tap0 22.5
csel_far0 sel_tap0 vss 1.25f
csel_near1 sel1 vss 2.5f
rsel1 sel1 sel_tap1 45
csel_far1 sel_tap1 vss 2.5f
csel_near2 sel2 vss 3.75f
rsel2 sel2 sel_tap2 67.5
csel_far2 sel_tap2 vss 3.75f
csel_near3 sel3 vss 5f
rsel3 sel3 sel_tap3 90
csel_far3 sel_tap3 vss 5f
csel_near4 sel4 vss 6.25f
rsel4 sel4 sel_tap4 112.5
csel_far4 sel_tap4 vss 6.25f
csel_near5 sel5 vss 7.5f
rsel5 sel5 sel_tap5 135
csel_far5 sel_tap5 vss 7.5f
csel_near6 sel6 vss 8.75f
rsel6 sel6 sel_tap6 157.5
csel_far6 sel_tap6 vss 8.75f
csel_near7 sel7 vss 10f
rsel7 sel7 sel_tap7 180
csel_far7 sel_tap7 vss 10f
csel_near8 sel8 vss 11.25f
rsel8 sel8 sel_tap8 202.5
csel_far8 sel_tap8 vss 11.25f
csel_near9 sel9 vss 12.5f
rsel9 sel9 sel_tap9 225
csel_far9 sel_tap9 vss 12.5f
csel_near10 sel10 vss 13.75f
rsel10 sel10 sel_tap10 247.5
csel_far10 sel_tap10 vss 13.75f
csel_near11 sel11 vss 15f
rsel11 sel11 sel_tap11 270
csel_far11 sel_tap11 vss 15f
csel_near12 sel12 vss 16.25f
rsel12 sel12 sel_tap12 292.5
csel_far12 sel_tap12 vss 16.25f
csel_near13 sel13 vss 17.5f
rsel13 sel13 sel_tap13 315
csel_far13 sel_tap13 vss 17.5f
csel_near14 sel14 vss 18.75f
rsel14 sel14 sel_tap14 337.5
csel_far14 sel_tap14 vss 18.75f
csel_near15 sel15 vss 20f
rsel15 sel15 sel_tap15 360
csel_far15 sel_tap15 vss 20f
csel_near16 sel16 vss 21.25f
rsel16 sel16 sel_tap16 382.5
csel_far16 sel_tap16 vss 21.25f
csel_near17 sel17 vss 22.5f
rsel17 sel17 sel_tap17 405
csel_far17 sel_tap17 vss 22.5f
csel_near18 sel18 vss 23.75f
rsel18 sel18 sel_tap18 427.5
csel_far18 sel_tap18 vss 23.75f
csel_near19 sel19 vss 25f
rsel19 sel19 sel_tap19 450
csel_far19 sel_tap19 vss 25f
csel_near20 sel20 vss 26.25f
rsel20 sel20 sel_tap20 472.5
csel_far20 sel_tap20 vss 26.25f
csel_near21 sel21 vss 27.5f
rsel21 sel21 sel_tap21 495
csel_far21 sel_tap21 vss 27.5f
csel_near22 sel22 vss 28.75f
rsel22 sel22 sel_tap22 517.5
csel_far22 sel_tap22 vss 28.75f
csel_near23 sel23 vss 30f
rsel23 sel23 sel_tap23 540
csel_far23 sel_tap23 vss 30f

* pixels, pixel 0 nearest the column end
xpixel0 vdd_tap0 vss_tap0 in0 vref1_tap0 vref2_tap0 bias_tap0 fol_tap0 az_tap0 az_n_tap0 rst_tap0 thr_tap0
+ lat_tap0 lat_n_tap0 hold_tap0 hold_n_tap0 fast_tap0 sel_tap0 col_tap0 fe_pixel
xpixel1 vdd_tap1 vss_tap1 in1 vref1_tap1 vref2_tap1 bias_tap1 fol_tap1 az_tap1 az_n_tap1 rst_tap1 thr_tap1
+ lat_tap1 lat_n_tap1 hold_tap1 hold_n_tap1 fast_tap1 sel_tap1 col_tap1 fe_pixel
xpixel2 vdd_tap2 vss_tap2 in2 vref1_tap2 vref2_tap2 bias_tap2 fol_tap2 az_tap2 az_n_tap2 rst_tap2 thr_tap2
+ lat_tap2 lat_n_tap2 hold_tap2 hold_n_tap2 fast_tap2 sel_tap2 col_tap2 fe_pixel
xpixel3 vdd_tap3 vss_tap3 in3 vref1_tap3 vref2_tap3 bias_tap3 fol_tap3 az_tap3 az_n_tap3 rst_tap3 thr_tap3
+ lat_tap3 lat_n_tap3 hold_tap3 hold_n_tap3 fast_tap3 sel_tap3 col_tap3 fe_pixel
xpixel4 vdd_tap4 vss_tap4 in4 vref1_tap4 vref2_tap4 bias_tap4 fol_tap4 az_tap4 az_n_tap4 rst_tap4 thr_tap4
+ lat_tap4 lat_n_tap4 hold_tap4 hold_n_tap4 fast_tap4 sel_tap4 col_tap4 fe_pixel
xpixel5 vdd_tap5 vss_tap5 in5 vref1_tap5 vref2_tap5 bias_tap5 fol_tap5 az_tap5 az_n_tap5 rst_tap5 thr_tap5
+ lat_tap5 lat_n_tap5 hold_tap5 hold_n_tap5 fast_tap5 sel_tap5 col_tap5 fe_pixel
xpixel6 vdd_tap6 vss_tap6 in6 vref1_tap6 vref2_tap6 bias_tap6 fol_tap6 az_tap6 az_n_tap6 rst_tap6 thr_tap6
+ lat_tap6 lat_n_tap6 hold_tap6 hold_n_tap6 fast_tap6 sel_tap6 col_tap6 fe_pixel
xpixel7 vdd_tap7 vss_tap7 in7 vref1_tap7 vref2_tap7 bias_tap7 fol_tap7 az_tap7 az_n_tap7 rst_tap7 thr_tap7
+ lat_tap7 lat_n_tap7 hold_tap7 hold_n_tap7 fast_tap7 sel_tap7 col_tap7 fe_pixel
xpixel8 vdd_tap8 vss_tap8 in8 vref1_tap8 vref2_tap8 bias_tap8 fol_tap8 az_tap8 az_n_tap8 rst_tap8 thr_tap8
+ lat_tap8 lat_n_tap8 hold_tap8 hold_n_tap8 fast_tap8 sel_tap8 col_tap8 fe_pixel
xpixel9 vdd_tap9 vss_tap9 in9 vref1_tap9 vref2_tap9 bias_tap9 fol_tap9 az_tap9 az_n_tap9 rst_tap9 thr_tap9
+ lat_tap9 lat_n_tap9 hold_tap9 hold_n_tap9 fast_tap9 sel_tap9 col_tap9 fe_pixel
xpixel10 vdd_tap10 vss_tap10 in10 vref1_tap10 vref2_tap10 bias_tap10 fol_tap10 az_tap10 az_n_tap10 rst_tap10
+ thr_tap10 lat_tap10 lat_n_tap10 hold_tap10 hold_n_tap10 fast_tap10 sel_tap10 col_tap10 fe_pixel
xpixel11 vdd_tap11 vss_tap11 in11 vref1_tap11 vref2_tap11 bias_tap11 fol_tap11 az_tap11 az_n_tap11 rst_tap11
+ thr_tap11 lat_tap11 lat_n_tap11 hold_tap11 hold_n_tap11 fast_tap11 sel_tap11 col_tap11 fe_pixel
xpixel12 vdd_tap12 vss_tap12 in12 vref1_tap12 vref2_tap12 bias_tap12 fol_tap12 az_tap12 az_n_tap12 rst_tap12
+ thr_tap12 lat_tap12 lat_n_tap12 hold_tap12 hold_n_tap12 fast_tap12 sel_tap12 col_tap12 fe_pixel
xpixel13 vdd_tap13 vss_tap13 in13 vref1_tap13 vref2_tap13 bias_tap13 fol_tap13 az_tap13 az_n_tap13 rst_tap13
+ thr_tap13 lat_tap13 lat_n_tap13 hold_tap13 hold_n_tap13 fast_tap13 sel_tap13 col_tap13 fe_pixel
xpixel14 vdd_tap14 vss_tap14 in14 vref1_tap14 vref2_tap14 bias_tap14 fol_tap14 az_tap14 az_n_tap14 rst_tap14
+ thr_tap14 lat_tap14 lat_n_tap14 hold_tap14 hold_n_tap14 fast_tap14 sel_tap14 col_tap14 fe_pixel
xpixel15 vdd_tap15 vss_tap15 in15 vref1_tap15 vref2_tap15 bias_tap15 fol_tap15 az_tap15 az_n_tap15 rst_tap15
+ thr_tap15 lat_tap15 lat_n_tap15 hold_tap15 hold_n_tap15 fast_tap15 sel_tap15 col_tap15 fe_pixel
xpixel16 vdd_tap16 vss_tap16 in16 vref1_tap16 vref2_tap16 bias_tap16 fol_tap16 az_tap16 az_n_tap16 rst_tap16
+ thr_tap16 lat_tap16 lat_n_tap16 hold_tap16 hold_n_tap16 fast_tap16 sel_tap16 col_tap16 fe_pixel
xpixel17 vdd_tap17 vss_tap17 in17 vref1_tap17 vref2_tap17 bias_tap17 fol_tap17 az_tap17 az_n_tap17 rst_tap17
+ thr_tap17 lat_tap17 lat_n_tap17 hold_tap17 hold_n_tap17 fast_tap17 sel_tap17 col_tap17 fe_pixel
xpixel18 vdd_tap18 vss_tap18 in18 vref1_tap18 vref2_tap18 bias_tap18 fol_tap18 az_tap18 az_n_tap18 rst_tap18
+ thr_tap18 lat_tap18 lat_n_tap18 hold_tap18 hold_n_tap18 fast_tap18 sel_tap18 col_tap18 fe_pixel
xpixel19 vdd_tap19 vss_tap19 in19 vref1_tap19 vref2_tap19 bias_tap19 fol_tap19 az_tap19 az_n_tap19 rst_tap19
+ thr_tap19 lat_tap19 lat_n_tap19 hold_tap19 hold_n_tap19 fast_tap19 sel_tap19 col_tap19 fe_pixel
xpixel20 vdd_tap20 vss_tap20 in20 vref1_tap20 vref2_tap20 bias_tap20 fol_tap20 az_tap20 az_n_tap20 rst_tap20
+ thr_tap20 lat_tap20 lat_n_tap20 hold_tap20 hold_n_tap20 fast_tap20 sel_tap20 col_tap20 fe_pixel
xpixel21 vdd_tap21 vss_tap21 in21 vref1_tap21 vref2_tap21 bias_tap21 fol_tap21 az_tap21 az_n_tap21 rst_tap21
+ thr_tap21 lat_tap21 lat_n_tap21 hold_tap21 hold_n_tap21 fast_tap21 sel_tap21 col_tap21 fe_pixel
xpixel22 vdd_tap22 vss_tap22 in22 vref1_tap22 vref2_tap22 bias_tap22 fol_tap22 az_tap22 az_n_tap22 rst_tap22
+ thr_tap22 lat_tap22 lat_n_tap22 hold_tap22 hold_n_tap22 fast_tap22 sel_tap22 col_tap22 fe_pixel
xpixel23 vdd_tap23 vss_tap23 in23 vref1_tap23 vref2_tap23 bias_tap23 fol_tap23 az_tap23 az_n_tap23 rst_tap23
+ thr_tap23 lat_tap23 lat_n_tap23 hold_tap23 hold_n_tap23 fast_tap23 sel_tap23 col_tap23 fe_pixel

* column end on the periphery supply
xcolend vdd_periphery vss col park col_bit fe_colend
.ends fe_column
