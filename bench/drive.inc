* Sequencer and row drivers for the frame benches

* clock through its source resistance into a kit clock buffer
rclock clock_source clock_in 1k
xclockbuf clock_in 0 0 vdig vdig clock_buffered sky130_fd_sc_hd__clkbuf_1

* the sequencer RTL in Icarus
* ivlng maps each vector port MSB first
acontrols [speed_source frame_source rst_n_source clock_buffered] [speed_d frame_d rst_n_d clock_d] to_digital
asequencer [speed_d frame_d rst_n_d clock_d]
+ [fast_d hold_n_d hold_d lat_n_d lat_d thr_d rst_d az_n_d az_d fol_d bias_d] sequencer
aphases [bias_d fol_d az_d az_n_d rst_d thr_d lat_d lat_n_d hold_d hold_n_d fast_d]
+ [bias_q fol_q az_q az_n_q rst_q thr_q lat_q lat_n_q hold_q hold_n_q fast_q] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"]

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
