// Sequencer outputs from power-up through the first reads

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam realtime CLOCK_PERIOD = 250ns;
  localparam realtime SAMPLE_STEP = 5ns;
  localparam realtime SETTLE = 0.001ns;
  localparam int OUTPUTS = 12;
  localparam int REPORT_LIMIT = 20;

  // One sequencer in each mode, with its own inputs
  logic [1:0] clk;
  logic [1:0] rst_n;
  logic [1:0] frame_start;
  logic [1:0] speed;
  logic [1:0][OUTPUTS-1:0] outputs;
  logic [1:0] counting = 2'b00;

  int unknown_outputs = 0;
  int samples = 0;
  int reads [2];

  for (genvar mode = 0; mode < 2; mode++) begin : sequencers
    fe_sequencer dut (
      .clk         (clk[mode]),
      .rst_n       (rst_n[mode]),
      .frame_start (frame_start[mode]),
      .speed       (speed[mode]),
      .bias        (outputs[mode][0]),
      .fol         (outputs[mode][1]),
      .az          (outputs[mode][2]),
      .az_n        (outputs[mode][3]),
      .rst         (outputs[mode][4]),
      .thr         (outputs[mode][5]),
      .lat         (outputs[mode][6]),
      .lat_n       (outputs[mode][7]),
      .hold        (outputs[mode][8]),
      .hold_n      (outputs[mode][9]),
      .fast        (outputs[mode][10]),
      .valid       (outputs[mode][11])
    );

    // Count from the first assertion of rst_n
    initial begin
      reads[mode] = 0;
      wait (rst_n[mode] === 1'b0);
      counting[mode] = 1'b1;
    end

    always @(posedge outputs[mode][0])
      if (counting[mode])
        reads[mode]++;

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
    for (int index = 0; index < OUTPUTS; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("UNKNOWN %0.3f ns, %s sequencer, %s: %s is %b", $realtime, mode_name(mode),
                   where, output_name(index), value[index]);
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

  task automatic clock_edges(input int mode, input int count);
    repeat (count) begin
      #(CLOCK_PERIOD / 4);
      clk[mode] = !clk[mode];
      #(CLOCK_PERIOD / 4);
    end
  endtask

  task automatic read_window(input int mode);
    #(CLOCK_PERIOD);
    frame_start[mode] = 1'b1;
    #(CLOCK_PERIOD);
    clock_edges(mode, mode ? 16 : 64);
    #(CLOCK_PERIOD / 2);
    frame_start[mode] = 1'b0;
    #(CLOCK_PERIOD);
  endtask

  // Power-up
  // Every input is unknown at time zero, as an undriven line would be. rst_n
  // is asserted first, then the clock wanders while stopped at no defined
  // level, and frame_start and speed settle low and to their mode while rst_n
  // is still low. The outputs are counted from the assertion of rst_n on.
  task automatic power_up(input int mode, input realtime reset_at);
    clk[mode] = 1'bx;
    rst_n[mode] = 1'bx;
    frame_start[mode] = 1'bx;
    speed[mode] = 1'bx;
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
    #(CLOCK_PERIOD);
    rst_n[mode] = 1'b1;
  endtask

  task automatic run_mode(input int mode);
    logic [OUTPUTS-1:0] value;
    power_up(mode, mode ? 40ns : 70ns);
    $display("%s sequencer out of reset", mode_name(mode));
    read_window(mode);
    value = outputs[mode];
    $display("%s sequencer: set-up read done, valid %b", mode_name(mode), value[11]);
    read_window(mode);
    value = outputs[mode];
    $display("%s sequencer: second read done, valid %b", mode_name(mode), value[11]);
  endtask

  initial begin
    fork
      run_mode(1);
      run_mode(0);
    join
    #(CLOCK_PERIOD);
    $display("checked %0d output samples", samples);
    // A run without its two reads did not test what it claims
    for (int mode = 0; mode < 2; mode++)
      if (reads[mode] != 2)
        $fatal(1, "%s sequencer made %0d reads, expected 2", mode_name(mode), reads[mode]);
    if (samples == 0)
      $fatal(1, "no output was sampled");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
