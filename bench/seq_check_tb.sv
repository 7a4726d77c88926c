// Sequencer against its reference model

`timescale 1ns / 1ps

module seq_check_tb;

  localparam realtime CLOCK_PERIOD = 250ns;
  localparam realtime SETTLE = 0.01ns;
  localparam int REPORT_LIMIT = 40;
  localparam int OUTPUTS = 12;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic frame_start = 1'b0;
  logic speed = 1'b0;

  logic bias, fol, az, az_n, rst, thr, lat, lat_n, hold, hold_n, fast, valid;

  int failures = 0;
  int compares = 0;
  string case_name = "start";

  fe_sequencer dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .frame_start (frame_start),
    .speed       (speed),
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
    .valid       (valid)
  );

  `include "seq_names.svh"

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL %0.3f ns, %s: %s", $realtime, case_name, message);
    else if (failures == REPORT_LIMIT + 1)
      $display("further failures are counted but not printed");
  endtask

  task automatic expect_level(input logic actual, input logic wanted, input string message);
    if (actual !== wanted)
      fail($sformatf("%s is %b, expected %b", message, actual, wanted));
  endtask

  // Reference model
  // It follows the read table and the port rules with a half-slot counter of
  // its own.
  typedef struct packed {
    bit bias, fol, az, rst, thr, lat, hold;
  } levels_t;

  levels_t model;
  bit model_window;
  bit model_pending;
  bit model_reading;
  bit model_fast;
  bit model_valid;
  bit model_primed;
  bit model_settled;
  int model_slot;
  int model_clocks;

  // Read table
  // thr falls at half-slot 0 only after reset or a cut read, and az and rst
  // only after a cut read.
  task automatic model_event(input int slot);
    case (slot)
      0: begin
        model.hold = 0;
        model.lat = 0;
        model.thr = 0;
        model.az = 0;
        model.rst = 0;
        model.bias = 1;
        model.fol = 1;
        model_valid = 0;
        model_primed = model_settled;
        model_settled = 0;
      end
      1:  model.az = 1;
      5:  model.az = 0;
      6:  model.rst = 1;
      7:  model.rst = 0;
      9:  model.lat = 1;
      11: begin
        model.hold = 1;
        model_valid = model_primed;
      end
      13: model.thr = 1;
      14: begin
        model.thr = 0;
        model_settled = 1;
      end
      15: begin
        model.bias = 0;
        model.fol = 0;
      end
      default: ;
    endcase
  endtask

  task automatic model_reset();
    model.bias = 0;
    model.fol = 0;
    model.az = 0;
    model.rst = 0;
    model.thr = 1;
    model.lat = 1;
    model.hold = 1;
    model_window = 0;
    model_pending = 0;
    model_reading = 0;
    model_fast = 0;
    model_valid = 0;
    model_primed = 0;
    model_settled = 0;
    model_slot = 0;
    model_clocks = 0;
  endtask

  function automatic logic [OUTPUTS-1:0] model_outputs();
    return {model_valid, model_fast, !model.hold, model.hold, !model.lat, model.lat,
            model.thr, model.rst, !model.az, model.az, model.fol && model_window,
            model.bias && model_window};
  endfunction

  // Step the model on each input event
  bit reset_seen = 0;

  always @(negedge rst_n) begin
    model_reset();
    reset_seen = 1;
  end

  always @(posedge frame_start)
    if (rst_n)
      model_pending = 1;

  always @(negedge frame_start)
    model_window = 0;

  always @(posedge clk) begin
    if (!rst_n) begin
    end else if (frame_start && model_pending) begin
      model_pending = 0;
      model_window = 1;
      model_reading = 1;
      model_fast = speed;
      model_slot = 0;
      model_clocks = 0;
      model_event(0);
    end else if (model_reading && model_window) begin
      model_clocks++;
      if (model_fast) begin
        model_slot++;
        model_event(model_slot);
      end else if (model_clocks % 2 == 0) begin
        model_slot = model_clocks / 2;
        model_event(model_slot);
      end
      if (model_slot == 15)
        model_reading = 0;
    end
  end

  always @(negedge clk) begin
    if (rst_n && model_reading && model_window && model_fast) begin
      model_slot++;
      model_event(model_slot);
      if (model_slot == 15)
        model_reading = 0;
    end
  end

  // Compare the RTL with the model
  logic [OUTPUTS-1:0] outputs;
  assign outputs = {valid, fast, hold_n, hold, lat_n, lat, thr, rst, az_n, az, fol, bias};

  task automatic compare(input string where);
    logic [OUTPUTS-1:0] wanted;
    if (!reset_seen)
      return;
    wanted = model_outputs();
    compares++;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== wanted[index])
        fail($sformatf("%s: %s is %b, model %b", where, output_name(index), outputs[index],
                       wanted[index]));
    if (az_n !== ~az || lat_n !== ~lat || hold_n !== ~hold)
      fail($sformatf("%s: complements az_n %b/%b, lat_n %b/%b, hold_n %b/%b", where, az, az_n,
                     lat, lat_n, hold, hold_n));
  endtask

  always @(posedge clk) #(SETTLE) compare("clk rise");
  always @(negedge clk) #(SETTLE) compare("clk fall");
  always @(frame_start) #(SETTLE) compare("frame_start edge");
  always @(rst_n) #(SETTLE) compare("rst_n edge");

  // Output changes only at input events, once per event
  realtime input_time = 0;
  realtime change_time [OUTPUTS];
  logic [OUTPUTS-1:0] previous_outputs;

  always @(clk or rst_n or frame_start or speed)
    input_time = $realtime;

  initial
    for (int index = 0; index < OUTPUTS; index++)
      change_time[index] = -1.0;

  always @(outputs) begin
    for (int index = 0; index < OUTPUTS; index++) begin
      if (outputs[index] !== previous_outputs[index] && $realtime > 0) begin
        if ($realtime != input_time)
          fail($sformatf("%s changed with no input event", output_name(index)));
        if ($realtime == change_time[index])
          fail($sformatf("%s changed twice in one time step", output_name(index)));
        change_time[index] = $realtime;
      end
    end
    previous_outputs = outputs;
  end

  // Non-overlap pairs
  // Each rise of az, rst, thr or lat must find its partners low and fallen at
  // least one half-slot earlier. Reset forces rst and az low and thr and lat
  // high in the same instant, with bias off, so a rise under reset is only
  // checked for its partners being low.
  realtime fall_time [4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};
  localparam int AZ_INDEX = 0;
  localparam int RST_INDEX = 1;
  localparam int THR_INDEX = 2;
  localparam int LAT_INDEX = 3;

  function automatic logic phase_level(input int index);
    case (index)
      AZ_INDEX:  return az;
      RST_INDEX: return rst;
      THR_INDEX: return thr;
      default:   return lat;
    endcase
  endfunction

  function automatic string phase_label(input int index);
    case (index)
      AZ_INDEX:  return "az";
      RST_INDEX: return "rst";
      THR_INDEX: return "thr";
      default:   return "lat";
    endcase
  endfunction

  task automatic check_rise(input int index, input int partner);
    realtime rise_time;
    realtime half_slot;
    logic under_reset;
    rise_time = $realtime;
    under_reset = !rst_n;
    half_slot = fast ? CLOCK_PERIOD / 2 : 2 * CLOCK_PERIOD;
    #(SETTLE);
    if (phase_level(partner) !== 1'b0)
      fail($sformatf("%s rose with %s high", phase_label(index), phase_label(partner)));
    else if (!under_reset && rise_time - fall_time[partner] < half_slot - 0.001)
      fail($sformatf("%s rose %0.3f ns after %s fell, less than a half-slot",
                     phase_label(index), rise_time - fall_time[partner], phase_label(partner)));
  endtask

  always @(negedge az)  fall_time[AZ_INDEX] = $realtime;
  always @(negedge rst) fall_time[RST_INDEX] = $realtime;
  always @(negedge thr) fall_time[THR_INDEX] = $realtime;
  always @(negedge lat) fall_time[LAT_INDEX] = $realtime;

  always @(posedge az) begin
    fork
      check_rise(AZ_INDEX, RST_INDEX);
      check_rise(AZ_INDEX, LAT_INDEX);
    join
  end

  always @(posedge rst) begin
    fork
      check_rise(RST_INDEX, AZ_INDEX);
      check_rise(RST_INDEX, THR_INDEX);
      check_rise(RST_INDEX, LAT_INDEX);
    join
  end

  always @(posedge thr) check_rise(THR_INDEX, RST_INDEX);

  always @(posedge lat) begin
    fork
      check_rise(LAT_INDEX, AZ_INDEX);
      check_rise(LAT_INDEX, RST_INDEX);
    join
  end

  // Bias pulses of the current window
  int bias_rises = 0;
  realtime bias_rise_time;
  realtime bias_width = 0;

  always @(posedge bias) begin
    bias_rises++;
    bias_rise_time = $realtime;
  end

  always @(negedge bias)
    bias_width = $realtime - bias_rise_time;

  // Stimulus
  // The clock is stepped one edge at a time, half a period apart, with a
  // quarter period before the first edge and after the last one, so the other
  // inputs never change at a clock edge. It idles low between windows except
  // where a case stops it high.
  task automatic clock_edges(input int count);
    repeat (count) begin
      #(CLOCK_PERIOD / 4);
      clk = !clk;
      #(CLOCK_PERIOD / 4);
    end
  endtask

  task automatic open_window(input logic fast_read);
    speed = fast_read;
    bias_rises = 0;
    bias_width = 0;
    #(CLOCK_PERIOD);
    frame_start = 1'b1;
    #(CLOCK_PERIOD);
    // a clock stopped high falls before the window's first rising edge
    if (clk)
      clock_edges(1);
  endtask

  task automatic close_window();
    #(CLOCK_PERIOD / 2);
    frame_start = 1'b0;
    #(SETTLE);
    expect_level(bias, 1'b0, "bias after frame_start fell");
    expect_level(fol, 1'b0, "fol after frame_start fell");
    #(CLOCK_PERIOD);
  endtask

  function automatic int read_edges(input logic fast_read);
    return fast_read ? 16 : 64;
  endfunction

  task automatic read_window(input logic fast_read, input int edges);
    open_window(fast_read);
    clock_edges(edges);
    close_window();
  endtask

  task automatic expect_idle(input string where);
    expect_level(bias, 1'b0, {where, ", bias"});
    expect_level(fol, 1'b0, {where, ", fol"});
    expect_level(az, 1'b0, {where, ", az"});
    expect_level(rst, 1'b0, {where, ", rst"});
    expect_level(thr, 1'b0, {where, ", thr"});
    expect_level(lat, 1'b1, {where, ", lat"});
    expect_level(hold, 1'b1, {where, ", hold"});
  endtask

  task automatic expect_read(input logic fast_read, input logic wanted_valid, input string where);
    realtime wanted_width;
    wanted_width = fast_read ? 15 * CLOCK_PERIOD / 2 : 15 * 2 * CLOCK_PERIOD;
    if (bias_rises != 1)
      fail($sformatf("%s: %0d bias pulses, expected 1", where, bias_rises));
    else if (bias_width < wanted_width - 0.001 || bias_width > wanted_width + 0.001)
      fail($sformatf("%s: bias high for %0.3f ns, expected %0.3f ns", where, bias_width,
                     wanted_width));
    expect_level(fast, fast_read, {where, ", fast"});
    expect_level(valid, wanted_valid, {where, ", valid"});
    expect_idle(where);
  endtask

  // Full reads that leave the next read valid
  task automatic prime(input logic fast_read);
    read_window(fast_read, read_edges(fast_read));
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "priming read");
  endtask

  task automatic reset_pulse();
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b0;
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b1;
    #(CLOCK_PERIOD / 2);
  endtask

  function automatic string mode_name(input logic fast_read);
    return fast_read ? "fast" : "slow";
  endfunction

  // Edges up to and including the one that opens a half-slot
  function automatic int edges_to_slot(input logic fast_read, input int slot);
    return fast_read ? slot + 1 : 4 * slot + 1;
  endfunction

  task automatic normal_reads();
    case_name = "normal reads";
    $display("case: %s", case_name);
    reset_pulse();
    read_window(1'b1, 16);
    expect_read(1'b1, 1'b0, "fast set-up read after reset");
    read_window(1'b1, 16);
    expect_read(1'b1, 1'b1, "second fast read");
    read_window(1'b1, 16);
    expect_read(1'b1, 1'b1, "third fast read");
    reset_pulse();
    read_window(1'b0, 64);
    expect_read(1'b0, 1'b0, "slow set-up read after reset");
    read_window(1'b0, 64);
    expect_read(1'b0, 1'b1, "second slow read");
  endtask

  task automatic mode_changes();
    case_name = "mode changes between reads";
    $display("case: %s", case_name);
    for (int read = 0; read < 6; read++) begin
      logic fast_read;
      fast_read = read % 2;
      read_window(fast_read, read_edges(fast_read));
      expect_read(fast_read, 1'b1, $sformatf("read %0d, %s", read, mode_name(fast_read)));
    end
  endtask

  task automatic held_frame_start(input logic fast_read);
    logic held_valid;
    case_name = {"frame_start held over windows, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    clock_edges(read_edges(fast_read));
    #(4 * CLOCK_PERIOD);
    expect_read(fast_read, 1'b1, "first held window");
    held_valid = valid;
    for (int window = 2; window <= 3; window++) begin
      bias_rises = 0;
      speed = !fast_read;
      clock_edges(read_edges(fast_read));
      #(4 * CLOCK_PERIOD);
      if (bias_rises != 0)
        fail($sformatf("held window %0d started %0d reads", window, bias_rises));
      expect_level(valid, held_valid, $sformatf("held window %0d, valid", window));
      expect_level(fast, fast_read, $sformatf("held window %0d, fast", window));
      expect_idle($sformatf("held window %0d", window));
    end
    close_window();
  endtask

  task automatic clock_count_error(input logic fast_read, input int extra);
    if (extra > 0)
      case_name = {"extra clock, ", mode_name(fast_read)};
    else
      case_name = {"missing clock, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    read_window(fast_read, read_edges(fast_read) + 2 * extra);
    if (bias_rises != 1)
      fail($sformatf("%0d reads in the window, expected 1", bias_rises));
    read_window(fast_read, read_edges(fast_read));
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "second read after the window");
  endtask

  task automatic late_frame_start(input logic fast_read);
    case_name = {"frame_start one clock late, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    speed = fast_read;
    bias_rises = 0;
    #(CLOCK_PERIOD);
    clock_edges(2);
    frame_start = 1'b1;
    clock_edges(read_edges(fast_read) - 2);
    close_window();
    if (bias_rises != 1)
      fail($sformatf("%0d reads in the late window, expected 1", bias_rises));
    read_window(fast_read, read_edges(fast_read));
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "second read after the late window");
  endtask

  task automatic speed_flip(input logic fast_read);
    case_name = {"speed flipped inside a read, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    clock_edges(5);
    speed = !fast_read;
    clock_edges(read_edges(fast_read) - 5);
    close_window();
    expect_read(fast_read, 1'b1, "read with speed flipped");
    read_window(!fast_read, read_edges(!fast_read));
    expect_read(!fast_read, 1'b1, "next read in the new mode");
  endtask

  task automatic reset_in_read(input logic fast_read, input int slot);
    case_name = $sformatf("rst_n at half-slot %0d, %s", slot, mode_name(fast_read));
    prime(fast_read);
    open_window(fast_read);
    clock_edges(edges_to_slot(fast_read, slot));
    rst_n = 1'b0;
    #(SETTLE);
    expect_level(bias, 1'b0, "bias under reset");
    expect_level(fol, 1'b0, "fol under reset");
    expect_level(az, 1'b0, "az under reset");
    expect_level(rst, 1'b0, "rst under reset");
    expect_level(thr, 1'b1, "thr under reset");
    expect_level(lat, 1'b1, "lat under reset");
    expect_level(hold, 1'b1, "hold under reset");
    expect_level(valid, 1'b0, "valid under reset");
    expect_level(fast, 1'b0, "fast under reset");
    #(CLOCK_PERIOD / 4 - SETTLE);
    rst_n = 1'b1;
    bias_rises = 0;
    clock_edges(read_edges(fast_read) - edges_to_slot(fast_read, slot));
    close_window();
    if (bias_rises != 0)
      fail("the window after reset started a read");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b0, "set-up read after reset");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read after the set-up read");
  endtask

  task automatic stopped_clock(input logic fast_read, input int slot);
    case_name = $sformatf("clock stopped after half-slot %0d, %s", slot, mode_name(fast_read));
    prime(fast_read);
    open_window(fast_read);
    // slow mode stops the clock high after even half-slots and low after odd ones
    clock_edges(edges_to_slot(fast_read, slot) + (fast_read ? 0 : slot % 2));
    #(4 * CLOCK_PERIOD);
    expect_level(bias, slot < 15, "bias with the clock stopped");
    close_window();
    expect_level(valid, slot >= 11, "valid of the cut read");
    #(8 * CLOCK_PERIOD);
    expect_level(bias, 1'b0, "bias between windows");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, slot >= 14, "read after the cut read");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "second read after the cut read");
  endtask

  task automatic empty_window(input logic fast_read);
    case_name = {"window with no clock, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    close_window();
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read after the empty window");
    open_window(fast_read);
    clock_edges(edges_to_slot(fast_read, 6));
    if (clk)
      clock_edges(1);
    close_window();
    open_window(fast_read);
    close_window();
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b0, "read after a cut read and an empty window");
  endtask

  task automatic early_frame_fall(input logic fast_read);
    case_name = {"frame_start falls with the clock running, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    clock_edges(edges_to_slot(fast_read, 4));
    frame_start = 1'b0;
    clock_edges(read_edges(fast_read) - edges_to_slot(fast_read, 4));
    expect_level(az, 1'b1, "az of the stopped read");
    expect_level(valid, 1'b0, "valid of the stopped read");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b0, "read after the stopped read");
  endtask

  task automatic held_over_frozen_read(input logic fast_read);
    case_name = {"frame_start held over a read that lost its clock, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    clock_edges(edges_to_slot(fast_read, 6));
    #(8 * CLOCK_PERIOD);
    expect_level(rst, 1'b1, "rst of the frozen read");
    expect_level(bias, 1'b1, "bias of the frozen read");
    clock_edges(read_edges(fast_read) - edges_to_slot(fast_read, 6));
    close_window();
    if (bias_rises != 1)
      fail($sformatf("%0d bias pulses, expected 1", bias_rises));
    expect_level(valid, 1'b1, "valid of the resumed read");
    expect_idle("after the resumed read");
  endtask

  initial begin
    #(CLOCK_PERIOD);
    normal_reads();
    mode_changes();

    for (int mode = 1; mode >= 0; mode--) begin
      held_frame_start(mode);
      clock_count_error(mode, 1);
      clock_count_error(mode, -1);
      late_frame_start(mode);
      speed_flip(mode);
      empty_window(mode);
      early_frame_fall(mode);
      held_over_frozen_read(mode);
    end

    for (int mode = 1; mode >= 0; mode--) begin
      $display("case: rst_n at each half-slot, %s", mode_name(mode));
      for (int slot = 0; slot < 16; slot++)
        reset_in_read(mode, slot);
      $display("case: clock stopped after each half-slot, %s", mode_name(mode));
      for (int slot = 0; slot < 16; slot++)
        stopped_clock(mode, slot);
    end

    #(CLOCK_PERIOD);
    $display("compared the outputs with the model at %0d points", compares);
    if (compares == 0)
      $fatal(1, "no comparison was made");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
