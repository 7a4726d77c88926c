// Sequencer wrapper for d_cosim, column 0 of six

`timescale 1ns / 1ps

module seq_column_cosim (
  input  logic [4:0]  controls,
  output logic [46:0] phases
);

  localparam int COLUMNS = 6;
  localparam int PIXELS = 24;

  logic [COLUMNS-1:0] bias, fol, az, az_n, rst, thr, lat, lat_n, hold, hold_n, fast, park;
  logic [COLUMNS*PIXELS-1:0] sel;

  fe_sequencer #(.COLUMNS(COLUMNS), .PIXELS(PIXELS)) sequencer (
    .clk         (controls[0]),
    .rst_n       (controls[1]),
    .frame_start (controls[2]),
    .speed       (controls[3]),
    .col_bit     ({{(COLUMNS - 1){1'b0}}, controls[4]}),
    .bias        (bias),
    .fol         (fol),
    .az          (az),
    .az_n        (az_n),
    .rst         (rst),
    .thr         (thr),
    .lat         (lat),
    .lat_n       (lat_n),
    .hold        (hold),
    .hold_n      (hold_n),
    .fast        (fast),
    .sel         (sel),
    .park        (park),
    .dout        (phases[36]),
    .dout_valid  (phases[37]),
    .dout_pixel  (phases[46:42]),
    .dout_column (phases[41:39]),
    .valid       (phases[38])
  );

  // Column 0's lines
  assign phases[10:0] = {fast[0], hold_n[0], hold[0], lat_n[0], lat[0], thr[0], rst[0], az_n[0],
                         az[0], fol[0], bias[0]};
  assign phases[34:11] = sel[PIXELS-1:0];
  assign phases[35] = park[0];

endmodule
