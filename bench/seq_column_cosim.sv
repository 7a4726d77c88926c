// Sequencer wrapper for d_cosim, column 0 of six

// ngspice's Icarus shim (ivlng) keeps at most 32 bits per port: its step()
// walks a port's changed bits with a 32-bit mask, and loops for ever on a wider
// port once a bit past 31 changes. Column 0's 47 outputs therefore leave on two
// vectors, the phase lines with the read-out bits, and the 24 sel lines.

`timescale 1ns / 1ps

module seq_column_cosim (
  input  logic [4:0]  controls,
  output logic [22:0] lines,
  output logic [23:0] sels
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
    .dout        (lines[12]),
    .dout_valid  (lines[13]),
    .dout_pixel  (lines[22:18]),
    .dout_column (lines[17:15]),
    .valid       (lines[14])
  );

  // Column 0's lines
  assign lines[10:0] = {fast[0], hold_n[0], hold[0], lat_n[0], lat[0], thr[0], rst[0], az_n[0],
                        az[0], fol[0], bias[0]};
  assign lines[11] = park[0];
  assign sels = sel[PIXELS-1:0];

endmodule
