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
    output logic clr,
    output logic clrb,
    output logic ch_in,
    output logic ch_out,
    output logic wake
);

  // clear at once; run releases it on the first clk edge, slot 0 starts on the second
  logic clear_n;
  assign clear_n = rst_n & en;

  logic       run;
  logic [2:0] slot;
  logic [2:0] slot_next;
  logic       p1_q;
  logic       p2_q;
  logic       ch_in_q;
  logic       ch_out_q;

  // dead slot 7 holds until run is set
  assign slot_next = slot + {2'b00, run};

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      run      <= 1'b0;
      slot     <= 3'd7;
      p1_q     <= 1'b0;
      p2_q     <= 1'b0;
      ch_in_q  <= 1'b1;
      ch_out_q <= 1'b0;
    end else begin
      run      <= 1'b1;
      slot     <= slot_next;
      // p1 in slots 0-2, p2 in 4-6; ch_out turns into slot 4, ch_in into slot 7
      p1_q     <= slot_next <= 3'd2;
      p2_q     <= slot_next >= 3'd4 && slot_next <= 3'd6;
      ch_in_q  <= ch_in_q ^ (slot == 3'd6);
      ch_out_q <= ch_out_q ^ (slot == 3'd3);
    end
  end

  // complements one gate after their registers
  assign p1     = p1_q;
  assign p1b    = ~p1_q;
  assign p2     = p2_q;
  assign p2b    = ~p2_q;
  assign clrb   = run;
  assign clr    = ~run;
  assign ch_in  = ch_in_q;
  assign ch_out = ch_out_q;

  // y is read on the edge that ends slot 3; the cmp synchroniser and the
  // 128-period mask go between cmp and wake_set
  logic wake_set;
  assign wake_set = cmp & (slot == 3'd3);

  // the processor holds wake_clr high until wake falls
  logic wake_clear_n;
  assign wake_clear_n = rst_n & ~wake_clr;

  always_ff @(posedge clk or negedge wake_clear_n) begin
    if (!wake_clear_n) wake <= 1'b0;
    else if (wake_set) wake <= 1'b1;
  end

endmodule
