// CKV edge train seen by the TDC and the retimer

// Phases are in CKV cycles, with rising edges at whole numbers and the high
// phase lasting duty cycles. stages is the CKV period in TDC stage delays.

function automatic real fraction_of(input real value);
  return value - $floor(value);
endfunction

// Sample CKV one stage apart, going back from the FREF edge
function automatic logic [111:0] tdc_word(input real phase, input real stages,
                                          input real duty);
  logic [111:0] word;
  for (int i = 0; i < 112; i++)
    word[i] = fraction_of(phase - i / stages) < duty;
  return word;
endfunction

// Count at the second falling edge after FREF, as the retimer sees FREF
// lag stages later than the TDC does
function automatic logic [5:0] retimed_count(input real phase, input real stages,
                                             input real duty, input real lag,
                                             input int count_offset);
  int first_fall;
  first_fall = $rtoi($floor(phase + lag / stages - duty)) + 1;
  return 6'((first_fall + 1 + count_offset) & 63);
endfunction

// Count that the TDC's own view of the phase gives
function automatic logic [5:0] ideal_count(input real phase, input real duty,
                                           input int count_offset);
  int first_fall;
  first_fall = $rtoi($floor(phase - duty)) + 1;
  return 6'((first_fall + 1 + count_offset) & 63);
endfunction
