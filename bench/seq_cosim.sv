// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

module seq_cosim (
  input  logic [3:0]  controls,
  output logic [10:0] phases
);

  fe_sequencer sequencer (
    .clk         (controls[0]),
    .rst_n       (controls[1]),
    .frame_start (controls[2]),
    .speed       (controls[3]),
    .bias        (phases[0]),
    .fol         (phases[1]),
    .az          (phases[2]),
    .az_n        (phases[3]),
    .rst         (phases[4]),
    .thr         (phases[5]),
    .lat         (phases[6]),
    .lat_n       (phases[7]),
    .hold        (phases[8]),
    .hold_n      (phases[9]),
    .fast        (phases[10])
  );

endmodule
