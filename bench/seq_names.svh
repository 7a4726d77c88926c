// Sequencer output names for testbench messages

// Index order of the phase vector of seq_cosim
function automatic string output_name(input int index);
  case (index)
    0:  return "bias";
    1:  return "fol";
    2:  return "az";
    3:  return "az_n";
    4:  return "rst";
    5:  return "thr";
    6:  return "lat";
    7:  return "lat_n";
    8:  return "hold";
    9:  return "hold_n";
    10: return "fast";
    11: return "sel";
    12: return "park";
    13: return "dout";
    14: return "dout_valid";
    default: return "valid";
  endcase
endfunction

// Lines of one column: the phase lines in the same order, then park
function automatic string line_name(input int line);
  if (line < 11)
    return output_name(line);
  return "park";
endfunction

// Index order of the whole sequencer in the column testbenches: each
// column's lines, then sel, then the readout port
function automatic string sequencer_output_name(input int index, input int columns,
                                                input int pixels);
  int lines;
  int tail;
  lines = 12;
  tail = columns * lines + columns * pixels;
  if (index < columns * lines)
    return $sformatf("%s[%0d]", line_name(index % lines), index / lines);
  if (index < tail)
    return $sformatf("sel[%0d]", index - columns * lines);
  case (index - tail)
    0: return "dout";
    1: return "dout_valid";
    2, 3, 4, 5, 6: return $sformatf("dout_pixel[%0d]", index - tail - 2);
    7, 8, 9: return $sformatf("dout_column[%0d]", index - tail - 7);
    default: return "valid";
  endcase
endfunction
