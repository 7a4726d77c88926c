// Pixel front-end phase sequencer and column readout

`timescale 1ns / 1ps

module fe_sequencer #(
  parameter int COLUMNS = 6,
  parameter int PIXELS = 24,
  localparam int PIXEL_BITS = PIXELS > 1 ? $clog2(PIXELS) : 1,
  localparam int COLUMN_BITS = COLUMNS > 1 ? $clog2(COLUMNS) : 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic frame_start,
  input  logic speed,
  input  logic [COLUMNS-1:0] col_bit,
  output logic [COLUMNS-1:0] bias,
  output logic [COLUMNS-1:0] fol,
  output logic [COLUMNS-1:0] az,
  output logic [COLUMNS-1:0] az_n,
  output logic [COLUMNS-1:0] rst,
  output logic [COLUMNS-1:0] thr,
  output logic [COLUMNS-1:0] lat,
  output logic [COLUMNS-1:0] lat_n,
  output logic [COLUMNS-1:0] hold,
  output logic [COLUMNS-1:0] hold_n,
  output logic [COLUMNS-1:0] fast,
  output logic [COLUMNS*PIXELS-1:0] sel,
  output logic [COLUMNS-1:0] park,
  output logic dout,
  output logic dout_valid,
  output logic [PIXEL_BITS-1:0] dout_pixel,
  output logic [COLUMN_BITS-1:0] dout_column,
  output logic valid
);

  // Phase vector bits
  // Bits below SHARED are kept for each column, the others for the read in
  // progress.
  localparam int BIAS    = 0;
  localparam int FOL     = 1;
  localparam int AZ      = 2;
  localparam int RST     = 3;
  localparam int THR     = 4;
  localparam int LAT     = 5;
  localparam int HOLD    = 6;
  localparam int SETTLED = 7;
  localparam int VALID   = 8;
  localparam int PRIMED  = 9;
  localparam int SHARED  = 8;

  // SETTLED records that the column's last read ran through its thr pulse,
  // and PRIMED that the read in progress found it so.
  localparam logic [7:0] RESET_LEVELS = 8'b01110000;
  localparam logic [COLUMN_BITS-1:0] LAST_COLUMN = COLUMN_BITS'(COLUMNS - 1);

  // Apply the event of one half-slot
  function automatic logic [9:0] advance(input logic [3:0] slot, input logic [9:0] now);
    logic [9:0] next;
    next = now;
    case (slot)
      // thr may still be high from reset, and az or rst from a read that lost
      // its clock, and each must be low before its partner rises
      4'd0: begin
        next[HOLD]    = 1'b0;
        next[LAT]     = 1'b0;
        next[THR]     = 1'b0;
        next[AZ]      = 1'b0;
        next[RST]     = 1'b0;
        next[BIAS]    = 1'b1;
        next[FOL]     = 1'b1;
        next[VALID]   = 1'b0;
        next[PRIMED]  = now[SETTLED];
        next[SETTLED] = 1'b0;
      end
      4'd1:  next[AZ]  = 1'b1;
      4'd5:  next[AZ]  = 1'b0;
      4'd6:  next[RST] = 1'b1;
      4'd7:  next[RST] = 1'b0;
      4'd9:  next[LAT] = 1'b1;
      4'd11: begin
        next[HOLD]  = 1'b1;
        next[VALID] = now[PRIMED];
      end
      4'd13: next[THR] = 1'b1;
      4'd14: begin
        next[THR]     = 1'b0;
        next[SETTLED] = 1'b1;
      end
      4'd15: begin
        next[FOL]  = 1'b0;
        next[BIAS] = 1'b0;
      end
      default: ;
    endcase
    return next;
  endfunction

  function automatic logic [COLUMNS-1:0] column_mask(input logic [COLUMN_BITS-1:0] column);
    logic [COLUMNS-1:0] mask;
    mask = '0;
    mask[column] = 1'b1;
    return mask;
  endfunction

  logic                         request;
  logic                         taken;
  logic                         armed;
  logic [COLUMN_BITS-1:0]       pointer;
  logic [COLUMN_BITS-1:0]       read_column;
  logic                         window;
  logic                         window_clear_n;
  logic                         busy;
  logic                         mode_fast;
  logic [4:0]                   rises;
  logic [COLUMNS-1:0][7:0]      column_rise;
  logic [COLUMNS-1:0][7:0]      column_fall;
  logic [COLUMNS-1:0][7:0]      levels;
  logic [1:0]                   shared_rise;
  logic [1:0]                   shared_fall;
  logic [1:0]                   shared;
  logic [COLUMNS-1:0]           column_window;
  logic [COLUMNS-1:0]           selected;
  logic                         window_fall;
  logic                         live;
  logic [PIXELS-1:0]            token_rise;
  logic [PIXELS-1:0]            token_fall;
  logic                         sampled;
  logic [PIXEL_BITS-1:0]        pixel;
  logic [COLUMNS-1:0]           park_hold;
  logic [COLUMNS-1:0]           park_up;
  logic [COLUMNS-1:0]           park_down;
  logic [COLUMNS-1:0]           col_loose;

  logic                         start;
  logic                         finishing;
  logic [4:0]                   rises_next;
  logic [COLUMN_BITS-1:0]       target;
  logic [3:0]                   rise_slot;
  logic                         rise_event;
  logic [9:0]                   rise_next;
  logic [3:0]                   fall_slot;
  logic                         fall_event;
  logic [9:0]                   fall_next;

  // Combine the edge halves
  // Each phase is the XOR of a rising-edge and a falling-edge flop. The two
  // never switch on the same clock edge, so the XOR makes one clean transition
  // per event while fast mode places events on both edges. Each column keeps
  // its own pair, and only the column being read is written.
  for (genvar column = 0; column < COLUMNS; column++) begin : halves
    assign levels[column] = column_rise[column] ^ column_fall[column];
  end

  assign shared = shared_rise ^ shared_fall;

  // Decode the read position
  // The read's last clock is 7 (fast) or 31 (slow), and the rising edge after
  // it starts the readout.
  assign start      = armed && frame_start;
  assign finishing  = busy && window && (mode_fast ? rises == 5'd7 : rises == 5'd31);
  assign rises_next = rises + 5'd1;
  assign target     = start ? pointer : read_column;

  // Open half-slots
  // Fast mode opens the even half-slots on the rising edge and the odd ones on
  // the falling edge. Slow mode opens one on every second rising edge. A read
  // moves only while its window is open, so one whose frame_start has fallen
  // stays where it stopped until its column is read again.
  assign rise_slot  = start ? 4'd0 : mode_fast ? {rises_next[2:0], 1'b0} : rises_next[4:1];
  assign rise_event = start || (busy && window && !finishing && (mode_fast || !rises_next[0]));
  assign rise_next  = advance(rise_slot, {shared, levels[target]});

  assign fall_slot  = {rises[2:0], 1'b1};
  assign fall_event = window && busy && mode_fast;
  assign fall_next  = advance(fall_slot, {shared, levels[read_column]});

  // Catch each frame_start rise
  // The clock is stopped between read windows, so the rise sets a flop
  // clocked by frame_start itself. A read is pending while that flop differs
  // from the last request taken in the clk domain. A rise that finds a read
  // already pending leaves it pending, so a window that got no clock does not
  // cancel the next one.
  always_ff @(posedge frame_start or negedge rst_n) begin
    if (!rst_n)
      request <= 1'b0;
    else
      request <= !taken;
  end

  assign armed = request != taken;

  // Move the column pointer
  // Every rise moves it, with or without clocks, so the column that a window
  // addresses follows from the count of windows alone.
  always_ff @(posedge frame_start or negedge rst_n) begin
    if (!rst_n)
      pointer <= LAST_COLUMN;
    else if (pointer == LAST_COLUMN)
      pointer <= '0;
    else
      pointer <= pointer + 1'b1;
  end

  // Take the request
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      taken <= 1'b0;
    else if (frame_start)
      taken <= request;
  end

  // Count the read
  // A new request starts a fresh read even over one that lost its clock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      mode_fast   <= 1'b0;
      rises       <= 5'd0;
      read_column <= LAST_COLUMN;
    end else if (start) begin
      busy        <= 1'b1;
      mode_fast   <= speed;
      rises       <= 5'd0;
      read_column <= pointer;
    end else if (finishing) begin
      busy        <= 1'b0;
    end else if (busy && window) begin
      rises       <= rises_next;
    end
  end

  assign selected = column_mask(read_column);

  // Switch phases on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      column_rise <= {COLUMNS{RESET_LEVELS}};
      shared_rise <= 2'b00;
    end else if (rise_event) begin
      column_rise[target] <= rise_next[7:0] ^ column_fall[target];
      shared_rise         <= rise_next[9:8] ^ shared_fall;
    end
  end

  // Switch phases on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      column_fall <= '0;
      shared_fall <= 2'b00;
    end else if (fall_event) begin
      column_fall[read_column] <= fall_next[7:0] ^ column_rise[read_column];
      shared_fall              <= fall_next[9:8] ^ shared_rise;
    end
  end

  // Open the read window
  // The window opens with the edge that starts a read and closes at once when
  // frame_start falls, so a read that lost its clock leaves no bias or
  // follower current, and a new rise of frame_start does not turn them back
  // on before its read starts. Each column has its own, so the bias of a
  // column left mid-read stays off while another column is read.
  assign window_clear_n = rst_n && frame_start;

  always_ff @(posedge clk or negedge window_clear_n) begin
    if (!window_clear_n) begin
      window        <= 1'b0;
      column_window <= '0;
    end else if (start) begin
      window        <= 1'b1;
      column_window <= column_mask(pointer);
    end
  end

  // Register the mode of the column being read
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      fast <= '0;
    else if (start)
      fast <= speed ? column_mask(pointer) : '0;
  end

  // Gate the readout lines
  // live follows the window two falling edges late and drops at once with
  // frame_start, which takes sel and dout_valid down without a clock. A
  // readout cut short leaves its token and sample flops as they were, and the
  // next read clears them on its first edges, before live rises again.
  always_ff @(negedge clk or negedge window_clear_n) begin
    if (!window_clear_n) begin
      window_fall <= 1'b0;
      live        <= 1'b0;
    end else begin
      window_fall <= window;
      live        <= window_fall;
    end
  end

  // Step the readout token
  // The token enters on the rising edge after the read's last clock and moves
  // one pixel on every rising edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      token_rise <= '0;
    else if (start)
      token_rise <= '0;
    else
      token_rise <= (token_rise << 1) | PIXELS'(finishing);
  end

  // Copy the token on the falling edge
  // token_fall has no reset, because clearing it together with token_rise
  // could pulse sel under reset. token_rise masks it until the first clock.
  always_ff @(negedge clk)
    token_fall <= token_rise;

  // Count the pixel being read out
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      pixel <= '0;
    else if (finishing)
      pixel <= '0;
    else if (|token_rise)
      pixel <= pixel + 1'b1;
  end

  // Sample the column on the falling edge
  // dout_valid is this flop gated by live, so it falls at once with
  // frame_start and a bit sampled just before a window was cut short is never
  // taken.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      sampled <= 1'b0;
    else
      sampled <= |token_rise;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout        <= 1'b0;
      dout_pixel  <= '0;
      dout_column <= '0;
    end else if (live && |token_rise) begin
      dout        <= col_bit[read_column];
      dout_pixel  <= pixel;
      dout_column <= read_column;
    end
  end

  // Park the column line
  // park rises on the falling edge that ends the last pixel's clock and falls
  // on the next rising edge. Reset holds every column's park high until that
  // column's first read starts.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      park_up <= '0;
    else
      park_up <= live && token_rise[PIXELS-1] ? selected : '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      park_down <= '0;
    else
      park_down <= park_up;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      park_hold <= '1;
    else if (start)
      park_hold <= park_hold & ~column_mask(pointer);
  end

  // Track a column line not yet parked
  // A readout cut short leaves col at the last bit driven onto it. The column
  // is parked from the fall of frame_start to its next rise, so col is low at
  // its next thr release like after a full readout.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      col_loose <= '0;
    else if (start)
      col_loose <= '0;
    else if (finishing)
      col_loose <= selected;
    else
      col_loose <= col_loose & ~park_up;
  end

  // Drive outputs
  for (genvar column = 0; column < COLUMNS; column++) begin : drive
    assign bias[column]   = levels[column][BIAS] && column_window[column];
    assign fol[column]    = levels[column][FOL] && column_window[column];
    assign az[column]     = levels[column][AZ];
    assign az_n[column]   = ~levels[column][AZ];
    assign rst[column]    = levels[column][RST];
    assign thr[column]    = levels[column][THR];
    assign lat[column]    = levels[column][LAT];
    assign lat_n[column]  = ~levels[column][LAT];
    assign hold[column]   = levels[column][HOLD];
    assign hold_n[column] = ~levels[column][HOLD];
    assign park[column]   = park_hold[column] || (park_up[column] && !park_down[column])
                            || (col_loose[column] && !frame_start);

    for (genvar index = 0; index < PIXELS; index++) begin : pixels
      assign sel[column * PIXELS + index] = selected[column] && live && token_rise[index]
                                            && !token_fall[index];
    end
  end

  assign dout_valid = sampled && live;
  assign valid = shared[VALID - SHARED];

endmodule
