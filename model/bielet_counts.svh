// written by model/abc_params.tcl from design/abc.tcl's counted set; do not edit
// (counted set 0.180% NRMS from h over k = 1 to 60)

// core i runs at m_i units of I_u/8
function automatic real units(input int i);
  case (i)
    1: return 7.0;
    2: return 8.0;
    3: return 6.0;
    4: return 8.0;
    5: return 7.0;
    default: return 0.0;
  endcase
endfunction

// core i's up tap: a11 back to core 1 (i = 1), else to state i-1
function automatic real up_count(input int i);
  case (i)
    1: return 11.0 / 3.0;
    2: return 11.0 / 4.0;
    3: return 6.0 / 5.0;
    4: return 3.0 / 4.0;
    5: return 4.0 / 5.0;
    default: return 0.0;
  endcase
endfunction

// core i's dn tap: to state i+1 (i < 5); core 5's is its y tap, c5
function automatic real dn_count(input int i);
  case (i)
    1: return 13.0 / 5.0;
    2: return 8.0 / 5.0;
    3: return 7.0 / 5.0;
    4: return 2.0 / 3.0;
    5: return 5.0 / 3.0;
    default: return 0.0;
  endcase
endfunction

// y taps of cores 1 to 4
function automatic real y_count(input int i);
  case (i)
    1: return 2.0 / 3.0;
    2: return 7.0 / 3.0;
    3: return 2.0;
    4: return 31.0 / 4.0;
    default: return 0.0;
  endcase
endfunction

// sign of c_i (a crossed tap)
function automatic real y_sign(input int i);
  case (i)
    1: return 1.0;
    2: return 1.0;
    3: return 1.0;
    4: return 1.0;
    5: return -1.0;
    default: return 0.0;
  endcase
endfunction

// out-cell gain
localparam real OUT_COUNT = 19.0 / 11.0;
