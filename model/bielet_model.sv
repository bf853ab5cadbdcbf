// real-number model of the chopped, exchanged gauss1 ladder (not for synthesis); currents in nA
`timescale 1ns / 1ps

// one sample period a rising `step` (the end of p2): mem1 holds the summing node as it was at
// the end of p1, mem2 holds mem1's output. Per state i, with G(e, ex) = 1 + e, or its inverse
// while the roles are exchanged, and P(x) the hold's pedestal and droop:
//   s_i  = -z_i + up_(i+1) z_(i+1) - dn_(i-1) z_(i-1) (+ a11 z_1 + chop_in g_in (u + i_off), i = 1)
//   h_i  = P(G(e1_i, ex1) k_i s_i)
//   z_i' = P(G(e2_i, ex2) k_i h_i) +- d_i bias_i   (the offset turns with mem2's roles)
//   y    = chop_out g_out sum c_i z_i,   cmp = |y| > 0.2 I_u
// tap gains are counts over core units, each with its own error; k_i^2 is the state's own loop
// gain over a period besides the pedestal slope and droop
module bielet_filter #(
    parameter real UNIT_NA  = 40.0,
    parameter real PERIOD_S = 100e-6
) (
    input  logic clr,
    input  logic step,
    input  logic ex1,
    input  logic ex2,
    input  logic ch_in,
    input  logic ch_out,
    input  real  iin,
    output real  y,
    output logic cmp
);

`include "bielet_counts.svh"

  localparam real BANK_UNIT = UNIT_NA / 8.0;
  localparam real THRESHOLD = 0.2 * UNIT_NA;

  // non-ideal terms, ideal until loaded
  real mem1_error[1:5];
  real mem2_error[1:5];
  real loop_gain[1:5];
  real offset[1:5];
  real up_error[1:5];
  real dn_error[1:5];
  real y_error[1:4];
  real in_error[0:1];
  real out_error[0:1];
  real pedestal_level;
  real pedestal_slope;
  real droop;
  real input_offset;

  real z[1:5];
  real held[1:5];
  real node[1:5];

  function automatic real bias(input int i);
    return units(i) * BANK_UNIT;
  endfunction

  function automatic real cell_gain(input real error, input logic exchanged);
    return exchanged ? 1.0 / (1.0 + error) : 1.0 + error;
  endfunction

  // pedestal in fractions of the cell's bias, linear in the held value; droop per second
  function automatic real hold(input int i, input real x);
    real after_switch;
    after_switch = (1.0 + pedestal_slope) * x + pedestal_level * bias(i);
    return after_switch * (1.0 + droop * PERIOD_S / 2.0);
  endfunction

  function automatic real chop(input logic crossed);
    return crossed ? -1.0 : 1.0;
  endfunction

  task automatic ideal;
    for (int i = 1; i <= 5; i++) begin
      mem1_error[i] = 0.0;
      mem2_error[i] = 0.0;
      loop_gain[i]  = 1.0;
      offset[i]     = 0.0;
      up_error[i]   = 0.0;
      dn_error[i]   = 0.0;
      if (i <= 4) y_error[i] = 0.0;
    end
    in_error       = '{0.0, 0.0};
    out_error      = '{0.0, 0.0};
    pedestal_level = 0.0;
    pedestal_slope = 0.0;
    droop          = 0.0;
    input_offset   = 0.0;
  endtask

  task automatic clear_states;
    for (int i = 1; i <= 5; i++) begin
      z[i]    = 0.0;
      held[i] = 0.0;
    end
  endtask

  task automatic update_output;
    real sum;
    sum = 0.0;
    for (int i = 1; i <= 5; i++)
      sum += y_sign(i) * (i < 5 ? y_count(i) * (1.0 + y_error[i]) : dn_count(5) * (1.0 + dn_error[5]))
             / units(i) * z[i];
    y   = chop(ch_out) * OUT_COUNT * (1.0 + out_error[ch_out]) * sum;
    cmp = (y > THRESHOLD) || (y < -THRESHOLD);
  endtask

  // "name index value" lines up to a line "end" (index 0 for a scalar); status 0 when a block
  // was read, -1 at the end of the file, 1 on a line that is not understood
  task automatic load(input integer fd, output integer status);
    string name;
    integer index;
    real value;
    integer count;
    ideal();
    status = -1;
    forever begin
      count = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (count <= 0) return;
      if (name == "end") begin
        status = 0;
        return;
      end
      status = 1;
      if (count != 3) return;
      if (name == "loop_gain" && index >= 1 && index <= 5) loop_gain[index] = value;
      else if (name == "mem1_error" && index >= 1 && index <= 5) mem1_error[index] = value;
      else if (name == "mem2_error" && index >= 1 && index <= 5) mem2_error[index] = value;
      else if (name == "offset" && index >= 1 && index <= 5) offset[index] = value;
      else if (name == "up_error" && index >= 1 && index <= 5) up_error[index] = value;
      else if (name == "dn_error" && index >= 1 && index <= 5) dn_error[index] = value;
      else if (name == "y_error" && index >= 1 && index <= 4) y_error[index] = value;
      else if (name == "in_error" && index >= 0 && index <= 1) in_error[index] = value;
      else if (name == "out_error" && index >= 0 && index <= 1) out_error[index] = value;
      else if (name == "pedestal_level" && index == 0) pedestal_level = value;
      else if (name == "pedestal_slope" && index == 0) pedestal_slope = value;
      else if (name == "droop" && index == 0) droop = value;
      else if (name == "input_offset" && index == 0) input_offset = value;
      else return;
      status = 0;
    end
  endtask

  initial begin
    ideal();
    clear_states();
    update_output();
  end

  always @(posedge step or posedge clr) begin
    if (clr !== 1'b0) begin
      clear_states();
    end else begin
      // summing nodes at the end of p1
      for (int i = 1; i <= 5; i++) begin
        node[i] = -z[i];
        if (i == 1) node[i] += up_count(1) * (1.0 + up_error[1]) / units(1) * z[1]
                             + chop(ch_in) * (1.0 + in_error[ch_in]) * (iin + input_offset);
        if (i < 5) node[i] += up_count(i + 1) * (1.0 + up_error[i + 1]) / units(i + 1) * z[i + 1];
        if (i > 1) node[i] -= dn_count(i - 1) * (1.0 + dn_error[i - 1]) / units(i - 1) * z[i - 1];
      end
      // mem1, then mem2
      for (int i = 1; i <= 5; i++) begin
        real k;
        k = $sqrt(loop_gain[i]);
        held[i] = hold(i, cell_gain(mem1_error[i], ex1) * k * node[i]);
        z[i] = hold(i, cell_gain(mem2_error[i], ex2) * k * held[i]) + chop(ex2) * offset[i] * bias(i);
      end
    end
    update_output();
  end

  always @(ch_out) update_output();

endmodule

// driven by bielet_ctrl's phases: mem1's inputs are taken as p1 falls, the period's update runs
// as p2 falls; y is valid in slots 7 to 3, as the circuit's
module bielet_model #(
    parameter real UNIT_NA  = 40.0,
    parameter real PERIOD_S = 100e-6
) (
    input  logic p1,
    input  logic p2,
    input  logic ex1,
    input  logic ex2,
    input  logic ch_in,
    input  logic ch_out,
    input  logic clr,
    input  real  iin,
    output real  y,
    output logic cmp
);

  logic ex1_held = 1'b0;
  logic ch_in_held = 1'b0;
  real  iin_held = 0.0;

  always @(negedge p1) begin
    iin_held   = iin;
    ex1_held   = ex1;
    ch_in_held = ch_in;
  end

  bielet_filter #(.UNIT_NA(UNIT_NA), .PERIOD_S(PERIOD_S)) filter (
      .clr(clr),
      .step(~p2),
      .ex1(ex1_held),
      .ex2(ex2),
      .ch_in(ch_in_held),
      .ch_out(ch_out),
      .iin(iin_held),
      .y(y),
      .cmp(cmp)
  );

endmodule
