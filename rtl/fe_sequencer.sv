// Pixel front-end phase sequencer

`timescale 1ns / 1ps

module fe_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic frame_start,
  input  logic speed,
  output logic bias,
  output logic fol,
  output logic az,
  output logic az_n,
  output logic rst,
  output logic thr,
  output logic lat,
  output logic lat_n,
  output logic hold,
  output logic hold_n,
  output logic fast,
  output logic valid
);

  // Phase vector bits
  localparam int BIAS    = 0;
  localparam int FOL     = 1;
  localparam int AZ      = 2;
  localparam int RST     = 3;
  localparam int THR     = 4;
  localparam int LAT     = 5;
  localparam int HOLD    = 6;
  localparam int VALID   = 7;
  localparam int PRIMED  = 8;
  localparam int SETTLED = 9;

  // PRIMED marks a read whose previous read ran through its thr pulse, and
  // SETTLED records that the current read has done so.
  localparam logic [9:0] RESET_PHASES = 10'b0001110000;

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

  logic       request;
  logic       taken;
  logic       armed;
  logic       window;
  logic       window_clear_n;
  logic       busy;
  logic       mode_fast;
  logic [4:0] rises;
  logic [9:0] rise_half;
  logic [9:0] fall_half;
  logic [9:0] phases;

  logic       last;
  logic       free;
  logic       start;
  logic [4:0] rises_next;
  logic [3:0] rise_slot;
  logic       rise_event;
  logic [3:0] fall_slot;
  logic       fall_event;

  // Combine the edge halves
  // Each phase is the XOR of a rising-edge and a falling-edge flop. The two
  // never switch on the same clock edge, so the XOR makes one clean transition
  // per event while fast mode places events on both edges.
  assign phases = rise_half ^ fall_half;

  // Decode the read position
  assign last       = mode_fast ? (rises == 5'd7) : (rises == 5'd30);
  assign free       = !busy || last;
  assign start      = armed && frame_start;
  assign rises_next = rises + 5'd1;

  // Open half-slots
  // Fast mode opens the even half-slots on the rising edge and the odd ones on
  // the falling edge. Slow mode opens one on every second rising edge. A read
  // moves only while its window is open, so one whose frame_start has fallen
  // stays where it stopped until the next read starts over it.
  assign rise_slot  = start ? 4'd0 : mode_fast ? {rises_next[2:0], 1'b0} : rises_next[4:1];
  assign rise_event = start || (window && !free && (mode_fast || !rises_next[0]));

  assign fall_slot  = {rises[2:0], 1'b1};
  assign fall_event = window && busy && mode_fast;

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
      busy      <= 1'b0;
      mode_fast <= 1'b0;
      rises     <= 5'd0;
    end else if (start) begin
      busy      <= 1'b1;
      mode_fast <= speed;
      rises     <= 5'd0;
    end else if (free) begin
      busy      <= 1'b0;
    end else begin
      rises     <= rises_next;
    end
  end

  // Switch phases on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rise_half <= RESET_PHASES;
    else if (rise_event)
      rise_half <= advance(rise_slot, phases) ^ fall_half;
  end

  // Switch phases on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      fall_half <= 10'd0;
    else if (fall_event)
      fall_half <= advance(fall_slot, phases) ^ rise_half;
  end

  // Open the read window
  // The window opens with the edge that starts a read and closes at once when
  // frame_start falls, so a read that lost its clock leaves no bias or
  // follower current, and a new rise of frame_start does not turn them back
  // on before its read starts.
  assign window_clear_n = rst_n && frame_start;

  always_ff @(posedge clk or negedge window_clear_n) begin
    if (!window_clear_n)
      window <= 1'b0;
    else if (start)
      window <= 1'b1;
  end

  // Drive outputs
  assign bias   = phases[BIAS] && window;
  assign fol    = phases[FOL] && window;
  assign az     = phases[AZ];
  assign az_n   = ~phases[AZ];
  assign rst    = phases[RST];
  assign thr    = phases[THR];
  assign lat    = phases[LAT];
  assign lat_n  = ~phases[LAT];
  assign hold   = phases[HOLD];
  assign hold_n = ~phases[HOLD];
  assign fast   = mode_fast;
  assign valid  = phases[VALID];

endmodule
