// Sequencer against its reference model

`timescale 1ns / 1ps

module seq_check_tb;

  localparam realtime CLOCK_PERIOD = 250ns;
  localparam realtime SETTLE = 0.01ns;
  localparam realtime LINE_DELAY = 20ns;
  localparam int REPORT_LIMIT = 40;
  localparam int COLUMNS = 6;
  localparam int PIXELS = 24;
  localparam int LINES = 12;
  localparam int SEL_BASE = COLUMNS * LINES;
  localparam int TAIL_BASE = SEL_BASE + COLUMNS * PIXELS;
  localparam int OUTPUTS = TAIL_BASE + 11;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic frame_start = 1'b0;
  logic speed = 1'b0;
  logic [COLUMNS-1:0] col_bit = '0;

  logic [COLUMNS-1:0] bias, fol, az, az_n, rst, thr, lat, lat_n, hold, hold_n, fast, park;
  logic [COLUMNS*PIXELS-1:0] sel;
  logic dout, dout_valid, valid;
  logic [4:0] dout_pixel;
  logic [2:0] dout_column;

  int failures = 0;
  int compares = 0;
  string case_name = "start";

  fe_sequencer #(.COLUMNS(COLUMNS), .PIXELS(PIXELS)) dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .frame_start (frame_start),
    .speed       (speed),
    .col_bit     (col_bit),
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

  task automatic expect_columns(input logic [COLUMNS-1:0] actual, input logic [COLUMNS-1:0] wanted,
                                input string message);
    if (actual !== wanted)
      fail($sformatf("%s is %b, expected %b", message, actual, wanted));
  endtask

  task automatic expect_no_sel(input string where);
    if (sel !== '0)
      fail($sformatf("%s: sel is %h", where, sel));
  endtask

  function automatic string mode_name(input logic fast_read);
    return fast_read ? "fast" : "slow";
  endfunction

  // Bit pattern on the column lines
  // Each window gets its own bits, so a stale or misplaced bit shows.
  int frame_number = 0;

  function automatic logic pattern_bit(input int frame, input int column, input int pixel);
    int unsigned mix;
    mix = (frame * 131 + column * 71 + pixel * 29 + 7) * 32'd2654435761;
    return mix[17];
  endfunction

  // Model the column end
  // A selected pixel drives its bit onto col after the line's delay, park
  // pulls col low, and the keeper holds the last level otherwise.
  always @(sel or park) begin
    #(SETTLE);
    for (int column = 0; column < COLUMNS; column++) begin
      logic driven;
      logic level;
      driven = 1'b0;
      level = col_bit[column];
      if (sel[column * PIXELS +: PIXELS] !== '0)
        for (int pixel = 0; pixel < PIXELS; pixel++)
          if (sel[column * PIXELS + pixel] === 1'b1) begin
            driven = 1'b1;
            level = pattern_bit(frame_number, column, pixel);
          end
      if (park[column] === 1'b1) begin
        if (driven)
          fail($sformatf("park and sel of column %0d high together", column));
        level = 1'b0;
      end
      col_bit[column] <= #(LINE_DELAY) level;
    end
  end

  // Reference model
  // It follows the read table and the port rules with a half-slot counter and
  // a readout counter of its own.
  localparam int M_BIAS = 0;
  localparam int M_FOL = 1;
  localparam int M_AZ = 2;
  localparam int M_RST = 3;
  localparam int M_THR = 4;
  localparam int M_LAT = 5;
  localparam int M_HOLD = 6;

  localparam int M_LINES = 7;

  logic [COLUMNS*M_LINES-1:0] model;
  bit model_settled [COLUMNS];
  bit model_park_hold [COLUMNS];
  bit model_window;
  bit model_pending;
  bit model_reading;
  bit model_active;
  bit model_fast;
  bit model_valid;
  bit model_primed;
  bit model_sel;
  bit model_park_pulse;
  bit model_col_loose;
  bit model_dout;
  bit model_dout_valid;
  int model_dout_pixel;
  int model_dout_column;
  int model_slot;
  int model_clocks;
  int model_pointer;
  int model_column;
  int model_token;

  function automatic int readout_start(input logic fast_read);
    return fast_read ? 8 : 32;
  endfunction

  task automatic set_line(input int line, input bit level);
    model[model_column * M_LINES + line] = level;
  endtask

  // Read table of the column being read
  // thr falls at half-slot 0 only after reset or a cut read, and az and rst
  // only after a cut read.
  task automatic model_event(input int slot);
    case (slot)
      0: begin
        set_line(M_HOLD, 0);
        set_line(M_LAT, 0);
        set_line(M_THR, 0);
        set_line(M_AZ, 0);
        set_line(M_RST, 0);
        set_line(M_BIAS, 1);
        set_line(M_FOL, 1);
        model_valid = 0;
        model_primed = model_settled[model_column];
        model_settled[model_column] = 0;
      end
      1:  set_line(M_AZ, 1);
      5:  set_line(M_AZ, 0);
      6:  set_line(M_RST, 1);
      7:  set_line(M_RST, 0);
      9:  set_line(M_LAT, 1);
      11: begin
        set_line(M_HOLD, 1);
        model_valid = model_primed;
      end
      13: set_line(M_THR, 1);
      14: begin
        set_line(M_THR, 0);
        model_settled[model_column] = 1;
      end
      15: begin
        set_line(M_BIAS, 0);
        set_line(M_FOL, 0);
      end
      default: ;
    endcase
  endtask

  task automatic model_reset();
    for (int column = 0; column < COLUMNS; column++) begin
      model[column * M_LINES +: M_LINES] = 7'b1110000;
      model_settled[column] = 0;
      model_park_hold[column] = 1;
    end
    model_window = 0;
    model_pending = 0;
    model_reading = 0;
    model_active = 0;
    model_fast = 0;
    model_valid = 0;
    model_primed = 0;
    model_sel = 0;
    model_park_pulse = 0;
    model_col_loose = 0;
    model_dout = 0;
    model_dout_valid = 0;
    model_dout_pixel = 0;
    model_dout_column = 0;
    model_slot = 0;
    model_clocks = 0;
    model_pointer = COLUMNS - 1;
    model_column = COLUMNS - 1;
    model_token = -1;
  endtask

  function automatic logic [OUTPUTS-1:0] model_outputs();
    logic [OUTPUTS-1:0] wanted;
    wanted = '0;
    for (int column = 0; column < COLUMNS; column++) begin
      logic [6:0] line;
      logic read;
      line = model[column * M_LINES +: M_LINES];
      read = column == model_column;
      wanted[column * LINES +: LINES] = {
        model_park_hold[column] || (read && (model_park_pulse || (model_col_loose && !frame_start))),
        model_fast && read, !line[M_HOLD], line[M_HOLD], !line[M_LAT], line[M_LAT], line[M_THR],
        line[M_RST], !line[M_AZ], line[M_AZ], line[M_FOL] && model_window && read,
        line[M_BIAS] && model_window && read};
    end
    if (model_sel)
      wanted[SEL_BASE + model_column * PIXELS + model_token] = 1'b1;
    wanted[TAIL_BASE +: 11] = {model_valid, 3'(model_dout_column), 5'(model_dout_pixel),
                               model_dout_valid, model_dout};
    return wanted;
  endfunction

  // Step the model on each input event
  bit reset_seen = 0;

  always @(negedge rst_n) begin
    model_reset();
    reset_seen = 1;
  end

  always @(posedge frame_start)
    if (rst_n) begin
      model_pending = 1;
      model_pointer = (model_pointer + 1) % COLUMNS;
    end

  always @(negedge frame_start) begin
    model_window = 0;
    model_sel = 0;
    model_token = -1;
    model_dout_valid = 0;
  end

  always @(posedge clk) begin
    int pixel;
    if (rst_n) begin
      // park has held col low since the falling edge, so it ends here
      if (model_park_pulse)
        model_col_loose = 0;
      model_park_pulse = 0;
      if (frame_start && model_pending) begin
        model_pending = 0;
        model_window = 1;
        model_reading = 1;
        model_active = 1;
        model_fast = speed;
        model_column = model_pointer;
        model_park_hold[model_column] = 0;
        model_col_loose = 0;
        model_token = -1;
        model_sel = 0;
        model_slot = 0;
        model_clocks = 0;
        model_event(0);
      end else if (model_active && model_window) begin
        model_clocks++;
        if (model_reading) begin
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
        pixel = model_clocks - readout_start(model_fast);
        if (pixel >= 0 && pixel < PIXELS) begin
          model_token = pixel;
          model_sel = 1;
          if (pixel == 0)
            model_col_loose = 1;
        end else if (pixel == PIXELS) begin
          model_token = -1;
          model_active = 0;
        end
      end
    end
  end

  always @(negedge clk) begin
    if (rst_n) begin
      if (model_reading && model_window && model_fast) begin
        model_slot++;
        model_event(model_slot);
        if (model_slot == 15)
          model_reading = 0;
      end
      if (model_window && model_token >= 0) begin
        model_sel = 0;
        model_dout = col_bit[model_column];
        model_dout_valid = 1;
        model_dout_pixel = model_token;
        model_dout_column = model_column;
        if (model_token == PIXELS - 1)
          model_park_pulse = 1;
      end else begin
        model_dout_valid = 0;
      end
    end
  end

  // Compare the RTL with the model
  logic [OUTPUTS-1:0] outputs;

  for (genvar column = 0; column < COLUMNS; column++) begin : gather
    assign outputs[column * LINES +: LINES] = {park[column], fast[column], hold_n[column],
        hold[column], lat_n[column], lat[column], thr[column], rst[column], az_n[column],
        az[column], fol[column], bias[column]};
  end

  assign outputs[TAIL_BASE-1:SEL_BASE] = sel;
  assign outputs[OUTPUTS-1:TAIL_BASE] = {valid, dout_column, dout_pixel, dout_valid, dout};

  function automatic string outputs_name(input int index);
    return sequencer_output_name(index, COLUMNS, PIXELS);
  endfunction

  task automatic compare(input string where);
    logic [OUTPUTS-1:0] wanted;
    if (!reset_seen)
      return;
    wanted = model_outputs();
    compares++;
    if (outputs !== wanted)
      for (int index = 0; index < OUTPUTS; index++)
        if (outputs[index] !== wanted[index])
            fail($sformatf("%s: %s is %b, model %b", where, outputs_name(index), outputs[index],
                         wanted[index]));
    if (az_n !== ~az || lat_n !== ~lat || hold_n !== ~hold)
      fail($sformatf("%s: complements az %b/%b, lat %b/%b, hold %b/%b", where, az, az_n, lat,
                     lat_n, hold, hold_n));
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

  // Scan 16 outputs at a time and look into a group only when it changed
  always @(outputs) begin
    logic [OUTPUTS+15:0] current;
    logic [OUTPUTS+15:0] earlier;
    current = {16'b0, outputs};
    earlier = {16'b0, previous_outputs};
    for (int base = 0; base < OUTPUTS; base += 16)
      if (current[base +: 16] !== earlier[base +: 16])
        for (int index = base; index < base + 16 && index < OUTPUTS; index++)
          if (outputs[index] !== previous_outputs[index] && $realtime > 0) begin
            if ($realtime != input_time)
              fail($sformatf("%s changed with no input event", outputs_name(index)));
            if ($realtime == change_time[index])
              fail($sformatf("%s changed twice in one time step", outputs_name(index)));
            change_time[index] = $realtime;
          end
    previous_outputs = outputs;
  end

  // Non-overlap pairs of each column
  // Each rise of az, rst, thr or lat must find its partners low and fallen at
  // least one half-slot earlier. Reset forces rst and az low and thr and lat
  // high in the same instant, with bias off, so a rise under reset is only
  // checked for its partners being low.
  localparam int AZ_INDEX = 0;
  localparam int RST_INDEX = 1;
  localparam int THR_INDEX = 2;
  localparam int LAT_INDEX = 3;

  function automatic string phase_label(input int index);
    case (index)
      AZ_INDEX:  return "az";
      RST_INDEX: return "rst";
      THR_INDEX: return "thr";
      default:   return "lat";
    endcase
  endfunction

  for (genvar column = 0; column < COLUMNS; column++) begin : overlap
    realtime fall_time [4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};

    function automatic logic phase_level(input int index);
      case (index)
        AZ_INDEX:  return az[column];
        RST_INDEX: return rst[column];
        THR_INDEX: return thr[column];
        default:   return lat[column];
      endcase
    endfunction

    task automatic check_rise(input int index, input int partner);
      realtime rise_time;
      realtime half_slot;
      logic under_reset;
      rise_time = $realtime;
      under_reset = !rst_n;
      half_slot = fast[column] ? CLOCK_PERIOD / 2 : 2 * CLOCK_PERIOD;
      #(SETTLE);
      if (phase_level(partner) !== 1'b0)
        fail($sformatf("%s[%0d] rose with %s high", phase_label(index), column,
                       phase_label(partner)));
      else if (!under_reset && rise_time - fall_time[partner] < half_slot - 0.001)
        fail($sformatf("%s[%0d] rose %0.3f ns after %s fell, less than a half-slot",
                       phase_label(index), column, rise_time - fall_time[partner],
                       phase_label(partner)));
    endtask

    always @(negedge az[column])  fall_time[AZ_INDEX] = $realtime;
    always @(negedge rst[column]) fall_time[RST_INDEX] = $realtime;
    always @(negedge thr[column]) fall_time[THR_INDEX] = $realtime;
    always @(negedge lat[column]) fall_time[LAT_INDEX] = $realtime;

    always @(posedge az[column]) begin
      fork
        check_rise(AZ_INDEX, RST_INDEX);
        check_rise(AZ_INDEX, LAT_INDEX);
      join
    end

    always @(posedge rst[column]) begin
      fork
        check_rise(RST_INDEX, AZ_INDEX);
        check_rise(RST_INDEX, THR_INDEX);
        check_rise(RST_INDEX, LAT_INDEX);
      join
    end

    always @(posedge thr[column]) check_rise(THR_INDEX, RST_INDEX);

    always @(posedge lat[column]) begin
      fork
        check_rise(LAT_INDEX, AZ_INDEX);
        check_rise(LAT_INDEX, RST_INDEX);
      join
    end
  end

  // Readout line rules
  // sel is one-hot over the whole sequencer, rises only on a column whose
  // read has passed half-slot 15 in this window and whose hold is high, and
  // rises no sooner than half a clock after the previous sel fell.
  realtime window_open_time = 0;
  realtime sel_fall_time = -1.0e9;
  realtime bias_fall_time [COLUMNS];
  logic [COLUMNS*PIXELS-1:0] previous_sel = '0;

  initial
    for (int column = 0; column < COLUMNS; column++)
      bias_fall_time[column] = -1.0e9;

  always @(posedge frame_start) window_open_time = $realtime;

  for (genvar column = 0; column < COLUMNS; column++) begin : column_rules
    always @(negedge bias[column]) bias_fall_time[column] = $realtime;

    always @(negedge hold[column])
      if (reset_seen && |sel[column * PIXELS +: PIXELS])
        fail($sformatf("hold[%0d] fell while its sel was high", column));
  end

  always @(sel) begin
    #(SETTLE);
    if (reset_seen)
      check_sel();
    previous_sel = sel;
  end

  task automatic check_sel();
    realtime rise_time;
    rise_time = $realtime - SETTLE;
    if ($countones(sel) > 1)
      fail($sformatf("%0d sel lines high at once", $countones(sel)));
    for (int column = 0; column < COLUMNS; column++) begin
      // skip a column whose sel lines stayed low
      if (sel[column * PIXELS +: PIXELS] === '0 && previous_sel[column * PIXELS +: PIXELS] === '0)
        continue;
      for (int index = column * PIXELS; index < (column + 1) * PIXELS; index++) begin
        if (sel[index] === 1'b1 && previous_sel[index] !== 1'b1) begin
          if (hold[column] !== 1'b1 || lat[column] !== 1'b1 || az[column] !== 1'b0
              || rst[column] !== 1'b0 || thr[column] !== 1'b0 || bias[column] !== 1'b0)
            fail($sformatf("sel[%0d] rose with column %0d not holding", index, column));
          if (bias_fall_time[column] < window_open_time
              || rise_time - bias_fall_time[column] < CLOCK_PERIOD / 2 - 0.001)
            fail($sformatf("sel[%0d] rose before half-slot 15 of its read ended", index));
          if (rise_time - sel_fall_time < CLOCK_PERIOD / 2 - 0.001)
            fail($sformatf("sel[%0d] rose %0.3f ns after the last sel fell", index,
                           rise_time - sel_fall_time));
        end
        if (sel[index] !== 1'b1 && previous_sel[index] === 1'b1)
          sel_fall_time = rise_time;
        if (sel[index] !== 1'b0 && sel[index] !== 1'b1)
          fail($sformatf("sel[%0d] is %b", index, sel[index]));
      end
    end
  endtask

  // Take the bits as the matrix does
  // The column of a window follows from the count of frame_start rises since
  // reset alone, and each bit is taken on a rising clock edge while
  // dout_valid is high.
  int window_column = COLUMNS - 1;
  int taken_bits = 0;
  logic taken_valid = 1'bx;

  always @(negedge rst_n) window_column = COLUMNS - 1;

  always @(posedge frame_start)
    if (rst_n) begin
      frame_number++;
      window_column = (window_column + 1) % COLUMNS;
      taken_bits = 0;
      taken_valid = 1'bx;
    end

  always @(posedge clk) begin
    if (rst_n === 1'b1 && dout_valid === 1'b1) begin
      if (dout_column !== window_column)
        fail($sformatf("bit from column %0d in the window of column %0d", dout_column,
                       window_column));
      else if (dout_pixel !== taken_bits)
        fail($sformatf("pixel %0d taken as bit %0d", dout_pixel, taken_bits));
      else if (dout !== pattern_bit(frame_number, window_column, dout_pixel))
        fail($sformatf("bit of pixel %0d of column %0d is %b, driven %b", dout_pixel,
                       window_column, dout, pattern_bit(frame_number, window_column, dout_pixel)));
      if (taken_bits == 0)
        taken_valid = valid;
      else if (valid !== taken_valid)
        fail("valid changed inside the readout");
      taken_bits++;
    end
  end

  // Pulses of the current window
  int bias_rises = 0;
  int bias_column = -1;
  realtime bias_rise_time;
  realtime bias_width = 0;
  realtime bias_extra = 0;
  int park_rises = 0;
  int park_column = -1;
  realtime park_rise_time;
  realtime park_width = 0;
  realtime park_extra = 0;
  realtime last_sample_time = -1.0;

  for (genvar column = 0; column < COLUMNS; column++) begin : pulses
    always @(posedge bias[column]) begin
      bias_rises++;
      bias_column = column;
      bias_rise_time = $realtime;
    end

    always @(negedge bias[column])
      bias_width = $realtime - bias_rise_time;

    always @(posedge park[column])
      if (rst_n === 1'b1) begin
        park_rises++;
        park_column = column;
        park_rise_time = $realtime;
      end

    always @(negedge park[column])
      park_width = $realtime - park_rise_time;
  end

  always @(dout_pixel)
    if (dout_pixel == PIXELS - 1)
      last_sample_time = $realtime;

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

  task automatic clear_pulses();
    bias_rises = 0;
    bias_column = -1;
    bias_width = 0;
    bias_extra = 0;
    park_rises = 0;
    park_column = -1;
    park_width = 0;
    park_extra = 0;
    last_sample_time = -1.0;
  endtask

  task automatic open_window(input logic fast_read);
    speed = fast_read;
    clear_pulses();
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
    expect_columns(bias, '0, "bias after frame_start fell");
    expect_columns(fol, '0, "fol after frame_start fell");
    expect_no_sel("after frame_start fell");
    expect_level(dout_valid, 1'b0, "dout_valid after frame_start fell");
    #(CLOCK_PERIOD);
  endtask

  // Edges of a whole window: the read, 24 readout clocks and the park clock
  function automatic int read_edges(input logic fast_read);
    return 2 * (readout_start(fast_read) + PIXELS + 1);
  endfunction

  // Edges up to and including the one that opens a half-slot
  function automatic int edges_to_slot(input logic fast_read, input int slot);
    return fast_read ? slot + 1 : 4 * slot + 1;
  endfunction

  // Edges up to and including the rising edge of readout clock k
  function automatic int edges_to_pixel(input logic fast_read, input int pixel);
    return 2 * (readout_start(fast_read) + pixel) + 1;
  endfunction

  task automatic read_window(input logic fast_read, input int edges);
    open_window(fast_read);
    clock_edges(edges);
    close_window();
  endtask

  task automatic empty_window();
    open_window(speed);
    close_window();
  endtask

  task automatic expect_idle(input int column, input string where);
    expect_level(bias[column], 1'b0, {where, ", bias"});
    expect_level(fol[column], 1'b0, {where, ", fol"});
    expect_level(az[column], 1'b0, {where, ", az"});
    expect_level(rst[column], 1'b0, {where, ", rst"});
    expect_level(thr[column], 1'b0, {where, ", thr"});
    expect_level(lat[column], 1'b1, {where, ", lat"});
    expect_level(hold[column], 1'b1, {where, ", hold"});
  endtask

  // Check a window that read its column through the readout
  task automatic expect_read(input logic fast_read, input logic wanted_valid, input string where);
    realtime wanted_width;
    wanted_width = (fast_read ? 15 * CLOCK_PERIOD / 2 : 15 * 2 * CLOCK_PERIOD) + bias_extra;
    if (bias_rises != 1)
      fail($sformatf("%s: %0d bias pulses, expected 1", where, bias_rises));
    else if (bias_column != window_column)
      fail($sformatf("%s: bias pulse on column %0d, expected %0d", where, bias_column,
                     window_column));
    else if (bias_width < wanted_width - 0.001 || bias_width > wanted_width + 0.001)
      fail($sformatf("%s: bias high for %0.3f ns, expected %0.3f ns", where, bias_width,
                     wanted_width));
    for (int column = 0; column < COLUMNS; column++)
      expect_level(fast[column], fast_read && column == window_column,
                   $sformatf("%s, fast[%0d]", where, column));
    if (wanted_valid !== 1'bx)
      expect_level(valid, wanted_valid, {where, ", valid"});
    if (taken_bits != PIXELS)
      fail($sformatf("%s: %0d bits taken, expected %0d", where, taken_bits, PIXELS));
    else if (wanted_valid !== 1'bx && taken_valid !== wanted_valid)
      fail($sformatf("%s: bits taken with valid %b, expected %b", where, taken_valid,
                     wanted_valid));
    if (park_rises != 1 || park_column != window_column)
      fail($sformatf("%s: %0d park pulses, last on column %0d", where, park_rises, park_column));
    else if (park_width < CLOCK_PERIOD / 2 + park_extra - 0.001
             || park_width > CLOCK_PERIOD / 2 + park_extra + 0.001)
      fail($sformatf("%s: park high for %0.3f ns, expected %0.3f ns", where, park_width,
                     CLOCK_PERIOD / 2 + park_extra));
    else if (park_rise_time != last_sample_time)
      fail($sformatf("%s: park rose at %0.3f ns, the last bit was sampled at %0.3f ns", where,
                     park_rise_time, last_sample_time));
    expect_idle(window_column, where);
  endtask

  // Full reads of every column, which leave every column's next read valid
  task automatic full_pass(input logic fast_read, input logic wanted_valid, input string where);
    for (int column = 0; column < COLUMNS; column++) begin
      read_window(fast_read, read_edges(fast_read));
      expect_read(fast_read, wanted_valid, $sformatf("%s, column %0d", where, window_column));
    end
  endtask

  task automatic prime(input logic fast_read);
    full_pass(fast_read, 1'bx, "priming pass");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read after the priming pass");
  endtask

  // Windows without clocks up to the one before the given column
  task automatic skip_to(input int column);
    while ((window_column + 1) % COLUMNS != column)
      empty_window();
  endtask

  task automatic reset_pulse();
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b0;
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b1;
    #(CLOCK_PERIOD / 2);
  endtask

  task automatic expect_reset_state(input string where);
    expect_columns(bias, '0, {where, ", bias"});
    expect_columns(fol, '0, {where, ", fol"});
    expect_columns(az, '0, {where, ", az"});
    expect_columns(rst, '0, {where, ", rst"});
    expect_columns(thr, '1, {where, ", thr"});
    expect_columns(lat, '1, {where, ", lat"});
    expect_columns(hold, '1, {where, ", hold"});
    expect_columns(fast, '0, {where, ", fast"});
    expect_columns(park, '1, {where, ", park"});
    expect_no_sel(where);
    expect_level(dout_valid, 1'b0, {where, ", dout_valid"});
    expect_level(valid, 1'b0, {where, ", valid"});
  endtask

  task automatic normal_reads();
    case_name = "first pass after reset";
    $display("case: %s", case_name);
    reset_pulse();
    expect_reset_state("after reset");
    full_pass(1'b1, 1'b0, "fast set-up pass");
    full_pass(1'b1, 1'b1, "second fast pass");
    reset_pulse();
    full_pass(1'b0, 1'b0, "slow set-up pass");
    full_pass(1'b0, 1'b1, "second slow pass");
  endtask

  task automatic mode_changes();
    case_name = "mode changes between reads";
    $display("case: %s", case_name);
    for (int read = 0; read < 2 * COLUMNS + 1; read++) begin
      logic fast_read;
      fast_read = read % 2;
      read_window(fast_read, read_edges(fast_read));
      expect_read(fast_read, 1'b1, $sformatf("read %0d, %s", read, mode_name(fast_read)));
    end
  endtask

  // The pass after a cut read
  // The cut column's next read is a set-up read unless its read passed
  // half-slot 14, every other column stays valid, and the read after that is
  // valid again.
  task automatic pass_after_cut(input logic fast_read, input int column, input logic cut_primed);
    for (int read = 1; read <= COLUMNS; read++) begin
      read_window(fast_read, read_edges(fast_read));
      if (window_column == column)
        expect_read(fast_read, cut_primed, "next read of the cut column");
      else
        expect_read(fast_read, 1'b1, $sformatf("column %0d after the cut", window_column));
    end
    skip_to(column);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "second read of the cut column");
  endtask

  task automatic cut_column(input logic fast_read, input int slot);
    int column;
    case_name = $sformatf("column cut after half-slot %0d, %s", slot, mode_name(fast_read));
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    column = window_column;
    clock_edges(edges_to_slot(fast_read, slot) + (fast_read ? 0 : slot % 2));
    close_window();
    if (taken_bits != 0)
      fail($sformatf("%0d bits taken from a cut read", taken_bits));
    pass_after_cut(fast_read, column, slot >= 14);
  endtask

  task automatic held_frame_start(input logic fast_read);
    logic held_valid;
    int column;
    case_name = {"frame_start held over windows, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    column = window_column;
    clock_edges(read_edges(fast_read));
    #(4 * CLOCK_PERIOD);
    expect_read(fast_read, 1'b1, "first held window");
    held_valid = valid;
    for (int window = 2; window <= 3; window++) begin
      clear_pulses();
      taken_bits = 0;
      speed = !fast_read;
      clock_edges(read_edges(fast_read));
      #(4 * CLOCK_PERIOD);
      if (bias_rises != 0 || taken_bits != 0 || park_rises != 0)
        fail($sformatf("held window %0d: %0d reads, %0d bits, %0d park pulses", window,
                       bias_rises, taken_bits, park_rises));
      expect_level(valid, held_valid, $sformatf("held window %0d, valid", window));
      expect_level(fast[column], fast_read, $sformatf("held window %0d, fast", window));
      expect_idle(column, $sformatf("held window %0d", window));
    end
    close_window();
    read_window(fast_read, read_edges(fast_read));
    if (window_column != (column + 1) % COLUMNS)
      fail("the pointer moved in a held window");
    expect_read(fast_read, 1'b1, "read after the held windows");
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
    // without the park clock the last bit is sampled but never taken
    if (taken_bits != (extra < 0 ? PIXELS - 1 : PIXELS))
      fail($sformatf("%0d bits taken", taken_bits));
    full_pass(fast_read, 1'b1, "pass after the window");
  endtask

  task automatic late_frame_start(input logic fast_read);
    case_name = {"frame_start one clock late, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    speed = fast_read;
    clear_pulses();
    #(CLOCK_PERIOD);
    clock_edges(2);
    frame_start = 1'b1;
    clock_edges(read_edges(fast_read));
    close_window();
    expect_read(fast_read, 1'b1, "late window");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read after the late window");
  endtask

  task automatic speed_flip(input logic fast_read, input int edges);
    case_name = $sformatf("speed flipped after %0d edges, %s", edges, mode_name(fast_read));
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    clock_edges(edges);
    speed = !fast_read;
    clock_edges(read_edges(fast_read) - edges);
    close_window();
    expect_read(fast_read, 1'b1, "read with speed flipped");
    read_window(!fast_read, read_edges(!fast_read));
    expect_read(!fast_read, 1'b1, "next read in the new mode");
  endtask

  task automatic reset_at(input logic fast_read, input int edges, input string where);
    case_name = $sformatf("rst_n %s, %s", where, mode_name(fast_read));
    prime(fast_read);
    open_window(fast_read);
    clock_edges(edges);
    rst_n = 1'b0;
    #(SETTLE);
    expect_reset_state("under reset");
    #(CLOCK_PERIOD / 4 - SETTLE);
    rst_n = 1'b1;
    clear_pulses();
    taken_bits = 0;
    clock_edges(read_edges(fast_read) - edges);
    close_window();
    if (bias_rises != 0 || taken_bits != 0)
      fail("the window after reset started a read");
    read_window(fast_read, read_edges(fast_read));
    if (window_column != 0)
      fail($sformatf("first window after reset read column %0d", window_column));
    expect_read(fast_read, 1'b0, "set-up read after reset");
    skip_to(0);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read after the set-up read");
  endtask

  task automatic stopped_clock(input logic fast_read, input int slot);
    int column;
    case_name = $sformatf("clock stopped after half-slot %0d, %s", slot, mode_name(fast_read));
    prime(fast_read);
    open_window(fast_read);
    column = window_column;
    // slow mode stops the clock high after even half-slots and low after odd ones
    clock_edges(edges_to_slot(fast_read, slot) + (fast_read ? 0 : slot % 2));
    #(4 * CLOCK_PERIOD);
    expect_level(bias[column], slot < 15, "bias with the clock stopped");
    close_window();
    expect_level(valid, slot >= 11, "valid of the cut read");
    #(8 * CLOCK_PERIOD);
    expect_columns(bias, '0, "bias between windows");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read of the next column");
    skip_to(column);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, slot >= 14, "next read of the cut column");
    skip_to(column);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "second read of the cut column");
  endtask

  // A window without clocks moves the pointer, so the matrix's own count of
  // windows still names the column of every bit, and the skipped column keeps
  // its primed bit.
  task automatic windows_without_clocks(input logic fast_read);
    int skipped;
    case_name = {"windows without clocks, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    empty_window();
    skipped = window_column;
    read_window(fast_read, read_edges(fast_read));
    if (window_column != (skipped + 1) % COLUMNS)
      fail("the window after an empty one did not read the next column");
    expect_read(fast_read, 1'b1, "read after the empty window");
    empty_window();
    empty_window();
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read after two empty windows");
    skip_to(skipped);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "next read of the skipped column");
    case_name = {"windows without clocks after reset, ", mode_name(fast_read)};
    reset_pulse();
    empty_window();
    empty_window();
    read_window(fast_read, read_edges(fast_read));
    if (window_column != 2)
      fail($sformatf("third window after reset read column %0d", window_column));
    expect_read(fast_read, 1'b0, "first read of column 2 after reset");
    for (int column = 0; column < COLUMNS; column++)
      expect_level(park[column], column != 2, $sformatf("park[%0d] after the read", column));
    expect_level(thr[0], 1'b1, "thr of unread column 0");
    full_pass(fast_read, 1'bx, "pass after reset");
    skip_to(0);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "second read of column 0");
  endtask

  task automatic early_frame_fall(input logic fast_read);
    int column;
    case_name = {"frame_start falls with the clock running, ", mode_name(fast_read)};
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    column = window_column;
    clock_edges(edges_to_slot(fast_read, 4));
    frame_start = 1'b0;
    clock_edges(read_edges(fast_read) - edges_to_slot(fast_read, 4));
    expect_level(az[column], 1'b1, "az of the stopped read");
    expect_level(valid, 1'b0, "valid of the stopped read");
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "read of the next column");
    expect_level(az[column], 1'b1, "az of the stopped column while the next is read");
    skip_to(column);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b0, "next read of the stopped column");
  endtask

  task automatic held_over_frozen_read(input logic fast_read, input int edges);
    case_name = $sformatf("frame_start held over a clock pause after %0d edges, %s", edges,
                          mode_name(fast_read));
    $display("case: %s", case_name);
    prime(fast_read);
    open_window(fast_read);
    clock_edges(edges);
    #(8 * CLOCK_PERIOD);
    clock_edges(read_edges(fast_read) - edges);
    close_window();
    // a pause inside the read holds bias on for its length
    if (edges < edges_to_pixel(fast_read, 0))
      bias_extra = 8 * CLOCK_PERIOD;
    expect_read(fast_read, 1'b1, "resumed read");
  endtask

  // A readout cut short gives the bits taken before frame_start fell and
  // parks col until the next rise of frame_start. Its read passed half-slot
  // 14, so the column's next read is valid.
  task automatic readout_cut(input logic fast_read, input int pixel, input logic second_half);
    int column;
    case_name = $sformatf("readout cut at pixel %0d, %s half, %s", pixel,
                          second_half ? "second" : "first", mode_name(fast_read));
    prime(fast_read);
    open_window(fast_read);
    column = window_column;
    clock_edges(edges_to_pixel(fast_read, pixel) + second_half);
    #(CLOCK_PERIOD / 4);
    frame_start = 1'b0;
    #(SETTLE);
    expect_no_sel("after the cut");
    expect_level(dout_valid, 1'b0, "dout_valid after the cut");
    expect_level(park[column], 1'b1, "park after the cut");
    clock_edges(4);
    if (taken_bits != pixel)
      fail($sformatf("%0d bits taken, expected %0d", taken_bits, pixel));
    // a park pulse already under way ends on the next rising edge as usual
    expect_level(park[column], !(pixel == PIXELS - 1 && second_half),
                 "park with frame_start low");
    expect_idle(column, "column of the cut readout");
    #(CLOCK_PERIOD);
    read_window(fast_read, read_edges(fast_read));
    expect_level(park[column], 1'b0, "park of the cut column after the next read");
    expect_read(fast_read, 1'b1, "read of the next column");
    skip_to(column);
    read_window(fast_read, read_edges(fast_read));
    expect_read(fast_read, 1'b1, "next read of the cut column");
  endtask

  // Clock stopped inside the readout under a held frame_start
  task automatic readout_pause(input logic fast_read, input int pixel, input logic second_half);
    case_name = $sformatf("clock paused at pixel %0d, %s half, %s", pixel,
                          second_half ? "second" : "first", mode_name(fast_read));
    prime(fast_read);
    open_window(fast_read);
    clock_edges(edges_to_pixel(fast_read, pixel) + second_half);
    #(8 * CLOCK_PERIOD);
    expect_level(sel[window_column * PIXELS + pixel], !second_half, "sel with the clock paused");
    clock_edges(read_edges(fast_read) - edges_to_pixel(fast_read, pixel) - second_half);
    close_window();
    // a pause after the last bit holds park on for its length
    if (pixel == PIXELS - 1 && second_half)
      park_extra = 8 * CLOCK_PERIOD;
    expect_read(fast_read, 1'b1, "resumed readout");
  endtask

  // Readout clocks of the reset, cut and pause cases, 24 being the park clock
  int reset_pixels [4] = '{0, 11, 23, 24};
  int cut_pixels [4] = '{0, 1, 12, 23};

  initial begin
    #(CLOCK_PERIOD);
    normal_reads();
    mode_changes();

    for (int mode = 1; mode >= 0; mode--) begin
      held_frame_start(mode);
      clock_count_error(mode, 1);
      clock_count_error(mode, -1);
      late_frame_start(mode);
      speed_flip(mode, 5);
      speed_flip(mode, edges_to_pixel(mode, 3));
      speed_flip(mode, edges_to_pixel(mode, 20) + 1);
      windows_without_clocks(mode);
      early_frame_fall(mode);
      held_over_frozen_read(mode, edges_to_slot(mode, 6));
      held_over_frozen_read(mode, edges_to_pixel(mode, 7));
      held_over_frozen_read(mode, edges_to_pixel(mode, 20) + 1);
      cut_column(mode, 8);
    end

    for (int mode = 1; mode >= 0; mode--) begin
      $display("case: rst_n at each half-slot, %s", mode_name(mode));
      for (int slot = 0; slot < 16; slot++)
        reset_at(mode, edges_to_slot(mode, slot), $sformatf("at half-slot %0d", slot));
      $display("case: rst_n inside the readout, %s", mode_name(mode));
      foreach (reset_pixels[index]) begin
        int pixel;
        pixel = reset_pixels[index];
        reset_at(mode, edges_to_pixel(mode, pixel), $sformatf("at readout clock %0d", pixel));
        reset_at(mode, edges_to_pixel(mode, pixel) + 1,
                 $sformatf("after readout clock %0d fell", pixel));
      end
      $display("case: clock stopped after each half-slot, %s", mode_name(mode));
      for (int slot = 0; slot < 16; slot++)
        stopped_clock(mode, slot);
      $display("case: readout cut and paused, %s", mode_name(mode));
      foreach (cut_pixels[index]) begin
        readout_cut(mode, cut_pixels[index], 1'b0);
        readout_cut(mode, cut_pixels[index], 1'b1);
        readout_pause(mode, cut_pixels[index], 1'b0);
        readout_pause(mode, cut_pixels[index], 1'b1);
      end
    end

    #(CLOCK_PERIOD);
    $display("compared the outputs with the model at %0d points", compares);
    if (compares == 0)
      $fatal(1, "no comparison was made");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
