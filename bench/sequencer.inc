* Sequencer RTL driving the row lines

* The clock goes straight into the sequencer's input bridge, as in the column
* bench. It reaches no analog block, and a kit clock buffer here made each idle
* clock edge about a hundred time points.

* the sequencer RTL in Icarus, one column
* ivlng maps each vector port MSB first
acontrols [col_bit speed_source frame_source rst_n_source clock_source]
+ [col_bit_d speed_d frame_d rst_n_d clock_d] to_digital
asequencer [col_bit_d speed_d frame_d rst_n_d clock_d]
+ [valid_d dout_valid_d dout_d park_d sel_d fast_d hold_n_d hold_d lat_n_d lat_d thr_d rst_d az_n_d az_d fol_d bias_d] sequencer
aphases [bias_d fol_d az_d az_n_d rst_d thr_d lat_d lat_n_d hold_d hold_n_d fast_d sel_d park_d]
+ [bias_q fol_q az_q az_n_q rst_q thr_q lat_q lat_n_q hold_q hold_n_q fast_q sel_q park_q] to_analog

* the bits that the sequencer takes off col, for the decks' measures
aoutputs [dout_d dout_valid_d valid_d] [dout dout_valid valid] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"]
