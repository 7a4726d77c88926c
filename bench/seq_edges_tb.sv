// Sequencer phase edges

`timescale 1ns / 1ps

module seq_edges_tb;

  localparam realtime CLOCK_PERIOD = 250ns;
  // the phase lines, sel of pixel 0 and park
  localparam int LINES = 13;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        frame_start = 1'b0;
  logic        speed = 1'b0;
  logic        col_bit = 1'b0;
  logic [15:0] phases;
  logic [LINES-1:0] previous;
  logic        recording = 1'b0;
  realtime     start_time;
  string       mode;

  seq_cosim dut (
    .controls ({col_bit, speed, frame_start, rst_n, clk}),
    .phases   (phases)
  );

  `include "seq_names.svh"

  function automatic string levels(input logic [LINES-1:0] state);
    string text;
    text = "";
    for (int index = 0; index < LINES; index++)
      text = {text, $sformatf(" %s=%b", output_name(index), state[index])};
    return text;
  endfunction

  // Print every line change of a recorded read and its readout
  always @(phases[LINES-1:0]) begin
    if (recording) begin
      for (int index = 0; index < LINES; index++)
        if (phases[index] !== previous[index])
          $display("edge %s %s %b %0.3f", mode, output_name(index), phases[index],
                   $realtime - start_time);
    end
    previous = phases[LINES-1:0];
  end

  // Run one read window
  // frame_start is raised before the first clock and lowered after the last
  // one, and the clock idles low between windows. The window holds the read,
  // the 24 readout clocks and the park clock.
  task automatic read_window(input string name, input logic fast_read, input int clocks);
    speed = fast_read;
    #(CLOCK_PERIOD);
    frame_start = 1'b1;
    #(CLOCK_PERIOD);
    mode = name;
    start_time = $realtime;
    $display("read %s start %0.3f%s", name, start_time, levels(phases[LINES-1:0]));
    recording = 1'b1;
    repeat (clocks) begin
      clk = 1'b1;
      #(CLOCK_PERIOD / 2);
      clk = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
    #(CLOCK_PERIOD);
    recording = 1'b0;
    frame_start = 1'b0;
    #(4 * CLOCK_PERIOD);
  endtask

  // Pulse the asynchronous reset
  task automatic reset_pulse(input logic show);
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b0;
    #(CLOCK_PERIOD / 2);
    if (show)
      $display("reset%s", levels(phases[LINES-1:0]));
    rst_n = 1'b1;
  endtask

  // Record each mode's read from the reset state, which holds thr and park
  // high, so the edges show what the first read after reset does
  initial begin
    reset_pulse(1'b1);
    read_window("fast", 1'b1, 8 + 24 + 1);
    reset_pulse(1'b0);
    read_window("slow", 1'b0, 32 + 24 + 1);
    $finish(0);
  end

endmodule
