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

  // clear at once; run releases it on the first clk edge, slot 0 starts on the second
  logic clear_n;
  assign clear_n = rst_n & en;

  // the phase bits count the slots with two more bits a, b, all cleared to 0
  // (slot 7): four resettable flops in place of a 3-bit counter and two
  // phase registers, p1 and p2 still straight from their flops
  //   slot     7    0    1    2    3    4    5    6
  //   p1 p2  0 0  1 0  1 0  1 0  0 0  0 1  0 1  0 1
  //   a  b   0 0  0 0  0 1  1 1  1 0  0 0  0 1  1 1
  logic run;
  logic p1_q;
  logic p2_q;
  logic a;
  logic b;
  logic ch_in_q;
  logic ch_out_q;
  logic ex1_q;
  logic ex2_q;

  logic slot3;
  logic slot6;
  assign slot3 = a & ~p1_q & ~p2_q;
  assign slot6 = a & p2_q;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      run      <= 1'b0;
      p1_q     <= 1'b0;
      p2_q     <= 1'b0;
      a        <= 1'b0;
      b        <= 1'b0;
      ch_in_q  <= 1'b1;
      ch_out_q <= 1'b0;
      ex1_q    <= 1'b0;
      ex2_q    <= 1'b0;
    end else begin
      run      <= 1'b1;
      // dead slot 7 holds until run is set
      p1_q     <= ~a & (p1_q | (~p2_q & ~b & run));
      p2_q     <= ~p1_q & (p2_q ^ a);
      a        <= b & (p1_q | ~a);
      b        <= (p1_q | p2_q) & ~a;
      // ch_out turns into slot 4, ch_in into slot 7
      ch_in_q  <= ch_in_q ^ slot6;
      ch_out_q <= ch_out_q ^ slot3;
      // exchange, cleared to 0, in odd periods (period 0 is the first after
      // reset): ex2 into slot 4 (as ch_out falls), ex1 into slot 7 (as ch_in
      // rises). Each holds two periods, and a cell keeps its roles from its set
      // to its last read (mem1: p1 to p2; mem2: p2 to the end of slot 3).
      // mem2 changes roles one sample before mem1: the error a pulse leaves
      // is then the same at every pulse phase (same mean as in step)
      ex1_q    <= ex1_q ^ (slot6 & ~ch_in_q);
      ex2_q    <= ex2_q ^ (slot3 & ch_out_q);
    end
  end

  // complements one gate after their registers
  assign p1     = p1_q;
  assign p1b    = ~p1_q;
  assign p2     = p2_q;
  assign p2b    = ~p2_q;
  assign ex1    = ex1_q;
  assign ex1b   = ~ex1_q;
  assign ex2    = ex2_q;
  assign ex2b   = ~ex2_q;
  assign clrb   = run;
  assign clr    = ~run;
  assign ch_in  = ch_in_q;
  assign ch_out = ch_out_q;

  // cmp synchroniser, no reset (the mask covers its first edges): cmp is
  // read on the edge that ends slot 3, wake decided on the edge that ends slot 5
  logic sync1;
  logic sync2;

  always_ff @(posedge clk) begin
    sync1 <= cmp;
    sync2 <= sync1;
  end

  // wake mask of 128 periods, reloaded by rst_n and en low. ch_in and ex1
  // carry the period number's two low bits (ex1 falls into slot 7 of periods
  // 3, 7, 11, ...), so count is floor(k / 4) at the decision of period k and
  // stops at 32, from period 128 on
  logic [5:0] count;
  logic masked;
  assign masked = ~count[5];

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) count <= 6'd0;
    else if (masked & slot6 & ~ch_in_q & ex1_q) count <= count + 6'd1;
  end

  logic slot5;
  assign slot5 = p2_q & b & ~a;

  logic wake_set;
  assign wake_set = sync2 & slot5 & ~masked;

  // the processor holds wake_clr high until wake falls
  logic wake_clear_n;
  assign wake_clear_n = rst_n & ~wake_clr;

  always_ff @(posedge clk or negedge wake_clear_n) begin
    if (!wake_clear_n) wake <= 1'b0;
    else if (wake_set) wake <= 1'b1;
  end

endmodule
