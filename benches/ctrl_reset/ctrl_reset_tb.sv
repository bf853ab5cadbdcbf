// Icarus reads rtl/bielet_ctrl.sv itself (iverilog -g2012), not the synthesised netlist.
// output read by meas/ctrl_reset.tcl: "check COPY STAGE OUTPUT VALUE" lines, then "end N"
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam int NOUT = 13;
  string names [NOUT] = '{"p1", "p1b", "p2", "p2b", "ex1", "ex1b", "ex2", "ex2b",
                          "clr", "clrb", "ch_in", "ch_out", "wake"};

  int checks = 0;

  task automatic report(input string copy, input string stage, input logic [NOUT-1:0] outs);
    for (int i = 0; i < NOUT; i++) begin
      $display("check %s %s %s %b", copy, stage, names[i], outs[NOUT-1-i]);
      checks++;
    end
  endtask

  // every input unknown at power-up; the driven copies take their levels 1 ns later, since an
  // asynchronous reset held from time 0 gives the flops' event controls no edge in Icarus
  logic clk_x, rst_n_x, en_x, cmp_x, wake_clr_x;
  logic clk_1, rst_n_1, en_1, cmp_1, wake_clr_1;
  logic clk_0, rst_n_0, en_0, cmp_0, wake_clr_0;

  logic [NOUT-1:0] out_x, out_1, out_0;

  bielet_ctrl u_x (
      .clk(clk_x), .rst_n(rst_n_x), .en(en_x), .cmp(cmp_x), .wake_clr(wake_clr_x),
      .p1(out_x[12]), .p1b(out_x[11]), .p2(out_x[10]), .p2b(out_x[9]), .ex1(out_x[8]),
      .ex1b(out_x[7]), .ex2(out_x[6]), .ex2b(out_x[5]), .clr(out_x[4]), .clrb(out_x[3]),
      .ch_in(out_x[2]), .ch_out(out_x[1]), .wake(out_x[0]));

  bielet_ctrl u_1 (
      .clk(clk_1), .rst_n(rst_n_1), .en(en_1), .cmp(cmp_1), .wake_clr(wake_clr_1),
      .p1(out_1[12]), .p1b(out_1[11]), .p2(out_1[10]), .p2b(out_1[9]), .ex1(out_1[8]),
      .ex1b(out_1[7]), .ex2(out_1[6]), .ex2b(out_1[5]), .clr(out_1[4]), .clrb(out_1[3]),
      .ch_in(out_1[2]), .ch_out(out_1[1]), .wake(out_1[0]));

  bielet_ctrl u_0 (
      .clk(clk_0), .rst_n(rst_n_0), .en(en_0), .cmp(cmp_0), .wake_clr(wake_clr_0),
      .p1(out_0[12]), .p1b(out_0[11]), .p2(out_0[10]), .p2b(out_0[9]), .ex1(out_0[8]),
      .ex1b(out_0[7]), .ex2(out_0[6]), .ex2b(out_0[5]), .clr(out_0[4]), .clrb(out_0[3]),
      .ch_in(out_0[2]), .ch_out(out_0[1]), .wake(out_0[0]));

  // unknown: rst_n falls with every other input unknown; the others are driven in reset
  // (cmp stays unknown: it comes from an analog comparator)
  initial begin
    #1000 rst_n_x = 1'b0;
    #1000 report("unknown", "reset", out_x);
    clk_x = 1'b0;
    en_x = 1'b1;
    wake_clr_x = 1'b0;
    #1000 rst_n_x = 1'b1;
    #1000 report("unknown", "release", out_x);
    // 80 kHz: two periods and the two start edges
    repeat (18) begin
      #6250 clk_x = 1'b1;
      #6250 clk_x = 1'b0;
    end
    report("unknown", "clocked", out_x);
  end

  // high: power-up out of reset, rst_n then pulses low; wake_clr falls in reset
  initial begin
    #1 {clk_1, rst_n_1, en_1, cmp_1, wake_clr_1} = 5'b11111;
    #999 rst_n_1 = 1'b0;
    #1000 report("high", "reset", out_1);
    clk_1 = 1'b0;
    wake_clr_1 = 1'b0;
    #1000 rst_n_1 = 1'b1;
    #1000 report("high", "release", out_1);
    // 80 kHz: two periods and the two start edges
    repeat (18) begin
      #6250 clk_1 = 1'b1;
      #6250 clk_1 = 1'b0;
    end
    report("high", "clocked", out_1);
  end

  // low: power-up in reset with en low; en rises in reset
  initial begin
    #1 {clk_0, rst_n_0, en_0, cmp_0, wake_clr_0} = 5'b00000;
    #1999 report("low", "reset", out_0);
    en_0 = 1'b1;
    #1000 rst_n_0 = 1'b1;
    #1000 report("low", "release", out_0);
    // 80 kHz: two periods and the two start edges
    repeat (18) begin
      #6250 clk_0 = 1'b1;
      #6250 clk_0 = 1'b0;
    end
    report("low", "clocked", out_0);
  end

  initial begin
    #300000 $display("end %0d", checks);
    $finish(0);
  end

endmodule
