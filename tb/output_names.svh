// Output names of the read sequencer

// Name an output by its bit in {en, sel, rst, tx, clamp, shr, shs, g4, valid}
function automatic string output_name(int index);
    case (index)
        8: return "en";
        7: return "sel";
        6: return "rst";
        5: return "tx";
        4: return "clamp";
        3: return "shr";
        2: return "shs";
        1: return "g4";
        default: return "valid";
    endcase
endfunction
