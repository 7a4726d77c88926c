// Sequencer re-arm between clock windows

`timescale 1ns / 1ps

module seq_rearm_tb;

  localparam realtime CLOCK_PERIOD = 250ns;
  localparam int PIXELS = 24;
  localparam int FAST_CLOCKS = 8 + PIXELS + 1;
  localparam int SLOW_CLOCKS = 32 + PIXELS + 1;
  // the phase lines with sel and park low, dout, dout_valid and valid left out
  localparam logic [15:0] IDLE_SLOW = 16'b0000000101001000;
  localparam logic [15:0] IDLE_FAST = 16'b0000010101001000;
  localparam logic [15:0] IDLE_MASK = 16'b0101111111111111;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        frame_start = 1'b0;
  logic        speed = 1'b0;
  logic        col_bit = 1'b0;
  logic [15:0] phases;
  int          failures = 0;
  int          bias_rises = 0;
  int          bits = 0;
  realtime     bias_high_time;
  realtime     bias_width;

  seq_cosim dut (
    .controls ({col_bit, speed, frame_start, rst_n, clk}),
    .phases   (phases)
  );

  // Count reads by the bias pulse
  always @(posedge phases[0]) begin
    bias_rises++;
    bias_high_time = $realtime;
  end

  always @(negedge phases[0])
    bias_width = $realtime - bias_high_time;

  // Count the bits taken as the matrix takes them
  always @(posedge clk)
    if (phases[14] === 1'b1)
      bits++;

  task automatic run_clocks(input int clocks);
    repeat (clocks) begin
      col_bit = !col_bit;
      clk = 1'b1;
      #(CLOCK_PERIOD / 2);
      clk = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
  endtask

  // Check one window against the reads it must start
  task automatic check_window(input string label, input int expected_reads,
                              input logic fast_read);
    realtime expected_width;
    logic [15:0] idle;
    expected_width = fast_read ? 1875ns : 7500ns;
    idle = fast_read ? IDLE_FAST : IDLE_SLOW;
    if (bias_rises != expected_reads) begin
      $display("FAIL %s: %0d reads started, expected %0d", label, bias_rises, expected_reads);
      failures++;
    end
    if (expected_reads > 0 && bias_width != expected_width) begin
      $display("FAIL %s: bias high for %0.3f ns, expected %0.3f ns", label, bias_width,
               expected_width);
      failures++;
    end
    if (bits != expected_reads * PIXELS) begin
      $display("FAIL %s: %0d bits taken, expected %0d", label, bits, expected_reads * PIXELS);
      failures++;
    end
    if ((phases & IDLE_MASK) !== idle) begin
      $display("FAIL %s: outputs %b after the window, expected %b", label, phases & IDLE_MASK,
               idle);
      failures++;
    end
    $display("checked %s", label);
    bias_rises = 0;
    bias_width = 0;
    bits = 0;
  endtask

  // Run windows with frame_start high only while the clock runs
  task automatic gated_windows(input string name, input logic fast_read, input int clocks,
                               input int windows);
    speed = fast_read;
    for (int window = 1; window <= windows; window++) begin
      frame_start = 1'b1;
      #(CLOCK_PERIOD);
      run_clocks(clocks);
      #(CLOCK_PERIOD / 2);
      frame_start = 1'b0;
      #(CLOCK_PERIOD);
      check_window($sformatf("%s window %0d", name, window), 1, fast_read);
    end
  endtask

  initial begin
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b0;
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b1;
    #(CLOCK_PERIOD);
    bias_width = 0;

    $display("gated frame_start, fast windows");
    gated_windows("fast", 1'b1, FAST_CLOCKS, 4);

    $display("gated frame_start, slow windows");
    gated_windows("slow", 1'b0, SLOW_CLOCKS, 3);

    $display("gated frame_start, back to fast");
    gated_windows("fast again", 1'b1, FAST_CLOCKS, 2);

    // Hold frame_start high over two windows
    $display("frame_start held over two windows");
    frame_start = 1'b1;
    #(CLOCK_PERIOD);
    run_clocks(FAST_CLOCKS);
    #(CLOCK_PERIOD);
    check_window("held first window", 1, 1'b1);
    run_clocks(FAST_CLOCKS);
    #(CLOCK_PERIOD);
    check_window("held second window", 0, 1'b1);

    // Run extra clocks with frame_start still high
    run_clocks(40);
    #(CLOCK_PERIOD);
    check_window("held extra clocks", 0, 1'b1);
    frame_start = 1'b0;
    #(CLOCK_PERIOD);

    // Change speed inside a fast read
    $display("speed change inside a read");
    frame_start = 1'b1;
    #(CLOCK_PERIOD);
    run_clocks(3);
    speed = 1'b0;
    run_clocks(FAST_CLOCKS - 3);
    #(CLOCK_PERIOD);
    frame_start = 1'b0;
    #(CLOCK_PERIOD);
    check_window("speed change, current read", 1, 1'b1);
    gated_windows("speed change, next read", 1'b0, SLOW_CLOCKS, 1);

    $display("rearm_failures = %0d", failures);
    $finish(0);
  end

endmodule
