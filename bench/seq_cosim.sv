// Sequencer wrapper for d_cosim, one column

`timescale 1ns / 1ps

module seq_cosim (
  input  logic [4:0]  controls,
  output logic [15:0] phases
);

  localparam int PIXELS = 24;

  logic [PIXELS-1:0] sel;

  fe_sequencer #(.COLUMNS(1), .PIXELS(PIXELS)) sequencer (
    .clk         (controls[0]),
    .rst_n       (controls[1]),
    .frame_start (controls[2]),
    .speed       (controls[3]),
    .col_bit     (controls[4]),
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
    .fast        (phases[10]),
    .sel         (sel),
    .park        (phases[12]),
    .dout        (phases[13]),
    .dout_valid  (phases[14]),
    .dout_pixel  (),
    .dout_column (),
    .valid       (phases[15])
  );

  // Pixel 0 stands for the column
  assign phases[11] = sel[0];

endmodule
