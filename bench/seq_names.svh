// Sequencer output names for testbench messages

// Index order of the phase vector, then valid, which only fe_sequencer has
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
    default: return "valid";
  endcase
endfunction
