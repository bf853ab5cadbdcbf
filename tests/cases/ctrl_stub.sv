// test stub of bielet_ctrl with known unknowns: p1 floats, wake is x, the rest are 0 or 1
module bielet_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic cmp,
    input  logic wake_clr,
    output logic p1,
    output logic p1b,
    output logic p2,
    output logic p2b,
    output logic ex1,
    output logic ex1b,
    output logic ex2,
    output logic ex2b,
    output logic clr,
    output logic clrb,
    output logic ch_in,
    output logic ch_out,
    output logic wake
);
  assign p1 = 1'bz;
  assign wake = 1'bx;
  assign {p1b, p2, p2b, ex1, ex1b, ex2, ex2b, clr, clrb, ch_in, ch_out} = 11'b101_0101_0110;
endmodule
