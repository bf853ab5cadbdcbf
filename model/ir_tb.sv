// sample-level driver: for every parameter block in +params=FILE, the idle twin and then the
// pulse run, each from a clear, with the pulse in period 8 + PHASE; prints the output read at
// the end of slot 3 of the SAMPLES periods after the pulse, in nA:
//   twin DRAW y1 .. yN
//   pulse DRAW y1 .. yN
`timescale 1ns / 1ps

module bielet_ir_tb;

  parameter int PHASE = 0;
  parameter int SAMPLES = 60;
  parameter real PULSE_NA = 16.0;
  parameter real PERIOD_S = 100e-6;

  // ir10k's pulse is in period 8, the first after reset being period 0
  localparam int PULSE_PERIOD = 8 + PHASE;

  logic clr = 1'b1;
  logic step = 1'b0;
  logic ex1 = 1'b0;
  logic ex2 = 1'b0;
  logic ch_in = 1'b1;
  logic ch_out = 1'b0;
  real iin = 0.0;
  real y;
  logic cmp;

  bielet_filter #(.PERIOD_S(PERIOD_S)) filter (.*);

  // exchange and chop bits of period n as bielet_ctrl sets them after reset
  task automatic run(input string label, input integer draw, input real pulse);
    clr = 1'b1;
    #1 clr = 1'b0;
    $write("%s %0d", label, draw);
    for (int n = 0; n <= PULSE_PERIOD + SAMPLES; n++) begin
      ch_out = n[0];
      #1;
      if (n > PULSE_PERIOD) $write(" %.9e", y);
      ex1   = n[1];
      ex2   = ((n + 1) >> 1) & 1;
      ch_in = ~n[0];
      iin   = (n == PULSE_PERIOD) ? pulse : 0.0;
      #1 step = 1'b1;
      #1 step = 1'b0;
    end
    $write("\n");
  endtask

  initial begin
    string path;
    integer fd;
    integer status;
    integer draw;
    if (PHASE < 0 || PHASE > 3) $fatal(1, "PHASE must be 0 to 3, got %0d", PHASE);
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read %s", path);
    draw = 0;
    forever begin
      filter.load(fd, status);
      if (status < 0) break;
      if (status > 0) $fatal(1, "%s: block %0d has a line that is not understood", path, draw + 1);
      draw++;
      run("twin", draw, 0.0);
      run("pulse", draw, PULSE_NA);
    end
    if (draw == 0) $fatal(1, "%s: no parameter block", path);
    $finish;
  end

endmodule
