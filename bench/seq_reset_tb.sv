// Sequencer outputs from power-up through the first reads

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam realtime CLOCK_PERIOD = 250ns;
  localparam realtime SAMPLE_STEP = 5ns;
  localparam realtime SETTLE = 0.001ns;
  localparam int COLUMNS = 6;
  localparam int PIXELS = 24;
  localparam int LINES = 12;
  localparam int SEL_BASE = COLUMNS * LINES;
  localparam int TAIL_BASE = SEL_BASE + COLUMNS * PIXELS;
  localparam int OUTPUTS = TAIL_BASE + 11;
  localparam int WINDOWS = COLUMNS + 1;
  localparam int REPORT_LIMIT = 20;

  // One sequencer in each mode, with its own inputs
  logic [1:0] clk;
  logic [1:0] rst_n;
  logic [1:0] frame_start;
  logic [1:0] speed;
  logic [1:0][COLUMNS-1:0] col_bit;
  logic [1:0][OUTPUTS-1:0] outputs;
  logic [1:0] counting = 2'b00;

  int unknown_outputs = 0;
  int samples = 0;
  int reads [2];
  int bits [2];

  for (genvar mode = 0; mode < 2; mode++) begin : sequencers
    logic [COLUMNS-1:0] bias, fol, az, az_n, rst, thr, lat, lat_n, hold, hold_n, fast, park;
    logic [COLUMNS*PIXELS-1:0] sel;
    logic dout, dout_valid, valid;
    logic [4:0] dout_pixel;
    logic [2:0] dout_column;

    fe_sequencer #(.COLUMNS(COLUMNS), .PIXELS(PIXELS)) dut (
      .clk         (clk[mode]),
      .rst_n       (rst_n[mode]),
      .frame_start (frame_start[mode]),
      .speed       (speed[mode]),
      .col_bit     (col_bit[mode]),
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
      .dout        (dout),
      .dout_valid  (dout_valid),
      .dout_pixel  (dout_pixel),
      .dout_column (dout_column),
      .valid       (valid)
    );

    for (genvar column = 0; column < COLUMNS; column++) begin : gather
      assign outputs[mode][column * LINES +: LINES] = {park[column], fast[column],
          hold_n[column], hold[column], lat_n[column], lat[column], thr[column], rst[column],
          az_n[column], az[column], fol[column], bias[column]};
    end

    assign outputs[mode][TAIL_BASE-1:SEL_BASE] = sel;
    assign outputs[mode][OUTPUTS-1:TAIL_BASE] = {valid, dout_column, dout_pixel, dout_valid,
                                                 dout};

    // Count from the first assertion of rst_n
    initial begin
      reads[mode] = 0;
      bits[mode] = 0;
      wait (rst_n[mode] === 1'b0);
      counting[mode] = 1'b1;
    end

    always @(posedge (|bias))
      if (counting[mode])
        reads[mode]++;

    always @(posedge clk[mode])
      if (counting[mode] && dout_valid === 1'b1)
        bits[mode]++;

    // Check every change of an output once its time step has settled
    always @(outputs[mode])
      if (counting[mode]) begin
        #(SETTLE);
        check(mode, "change");
      end
  end

  function automatic string mode_name(input int mode);
    return mode ? "fast" : "slow";
  endfunction

  `include "seq_names.svh"

  task automatic check(input int mode, input string where);
    logic [OUTPUTS-1:0] value;
    value = outputs[mode];
    samples++;
    if (!$isunknown(value))
      return;
    for (int index = 0; index < OUTPUTS; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("UNKNOWN %0.3f ns, %s sequencer, %s: %s is %b", $realtime, mode_name(mode),
                   where, sequencer_output_name(index, COLUMNS, PIXELS), value[index]);
      end
  endtask

  // Sample every output at a fixed step
  initial begin
    forever begin
      #(SAMPLE_STEP);
      for (int mode = 0; mode < 2; mode++)
        if (counting[mode])
          check(mode, "sample");
    end
  end

  // Drive the column ends with a new pattern on every clock
  task automatic clock_edges(input int mode, input int count);
    repeat (count) begin
      #(CLOCK_PERIOD / 4);
      clk[mode] = !clk[mode];
      if (clk[mode])
        col_bit[mode] = col_bit[mode] * 5 + 3;
      #(CLOCK_PERIOD / 4);
    end
  endtask

  task automatic read_window(input int mode);
    #(CLOCK_PERIOD);
    frame_start[mode] = 1'b1;
    #(CLOCK_PERIOD);
    clock_edges(mode, mode ? 66 : 114);
    #(CLOCK_PERIOD / 2);
    frame_start[mode] = 1'b0;
    #(CLOCK_PERIOD);
  endtask

  // Power-up
  // Every input is unknown at time zero, as an undriven line would be. rst_n
  // is asserted first, then the clock wanders while stopped at no defined
  // level, and frame_start, speed and col_bit settle while rst_n is still low.
  // The outputs are counted from the assertion of rst_n on.
  task automatic power_up(input int mode, input realtime reset_at);
    clk[mode] = 1'bx;
    rst_n[mode] = 1'bx;
    frame_start[mode] = 1'bx;
    speed[mode] = 1'bx;
    col_bit[mode] = 'x;
    #(reset_at);
    rst_n[mode] = 1'b0;
    #(CLOCK_PERIOD / 2);
    clk[mode] = 1'b1;
    frame_start[mode] = 1'b1;
    #(CLOCK_PERIOD / 2);
    clk[mode] = 1'bx;
    frame_start[mode] = 1'bx;
    #(CLOCK_PERIOD / 2);
    clk[mode] = 1'b0;
    frame_start[mode] = 1'b0;
    speed[mode] = mode;
    col_bit[mode] = '0;
    #(CLOCK_PERIOD);
    rst_n[mode] = 1'b1;
  endtask

  task automatic run_mode(input int mode);
    logic [OUTPUTS-1:0] value;
    power_up(mode, mode ? 40ns : 70ns);
    $display("%s sequencer out of reset", mode_name(mode));
    for (int window = 1; window <= WINDOWS; window++) begin
      read_window(mode);
      value = outputs[mode];
      $display("%s sequencer: read of column %0d done, valid %b", mode_name(mode),
               value[TAIL_BASE + 7 +: 3], value[OUTPUTS - 1]);
    end
  endtask

  initial begin
    fork
      run_mode(1);
      run_mode(0);
    join
    #(CLOCK_PERIOD);
    $display("checked %0d output samples", samples);
    // A run without its reads and bits did not test what it claims
    for (int mode = 0; mode < 2; mode++) begin
      if (reads[mode] != WINDOWS)
        $fatal(1, "%s sequencer made %0d reads, expected %0d", mode_name(mode), reads[mode],
               WINDOWS);
      if (bits[mode] != WINDOWS * PIXELS)
        $fatal(1, "%s sequencer gave %0d bits, expected %0d", mode_name(mode), bits[mode],
               WINDOWS * PIXELS);
    end
    if (samples == 0)
      $fatal(1, "no output was sampled");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
