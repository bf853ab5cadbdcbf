// self-checking bench of bielet_ctrl around the real-number model, clk at 80 kHz (fs 10 kHz);
// prints one "check NAME pass|fail ..." line a check, then "checks = N" and "failures = N"
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real CLK_NS = 12500.0;
  localparam real PERIOD_NS = 8 * CLK_NS;
  localparam int MASK_PERIODS = 128;
  // the sensor's 1 GOhm at vcm, as the pedestal bench reads it
  localparam real LEAK_NA = -0.45;
  // 1 I_u: the settled output, -0.64 I_u, keeps cmp high past the mask
  localparam real LEVEL_NA = 40.0;
  // 0.05 I_u: the first lobe of the step response peaks near 9.5 times, 19 nA against 8 nA
  localparam real STEP_NA = 2.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic wake_clr = 1'b0;
  logic cmp;
  logic p1, p1b, p2, p2b, ex1, ex1b, ex2, ex2b, clr, clrb, ch_in, ch_out, wake;
  real iin = LEVEL_NA + LEAK_NA;
  real y;

  bielet_ctrl ctrl (.*);

  bielet_model #(.PERIOD_S(PERIOD_NS * 1e-9)) filter (
      .p1(p1),
      .p2(p2),
      .ex1(ex1),
      .ex2(ex2),
      .ch_in(ch_in),
      .ch_out(ch_out),
      .clr(clr),
      .iin(iin),
      .y(y),
      .cmp(cmp)
  );

  always #(CLK_NS / 2) clk = ~clk;

  integer checks = 0;
  integer failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s %s %s", name, ok ? "pass" : "fail", detail);
  endtask

  // wake must never be unknown once the first reset has been seen
  integer unknown_wake = 0;
  logic started = 1'b0;
  always @(negedge clk) if (started && $isunknown(wake)) unknown_wake++;

  // the period count restarts at the first p1 after a release; a read is taken as p2 rises
  // (the end of slot 3)
  integer period = -1;
  integer reads_high = 0;
  integer last_high_period = -1;
  always @(posedge p1) period++;
  always @(posedge p2) if (cmp === 1'b1) begin
    reads_high++;
    last_high_period = period;
  end

  // from a release of rst_n or en with cmp held high: wake low through period MASK_PERIODS - 1,
  // high within three periods after it; cmp must be high at most of the masked reads
  task automatic mask(input string name);
    integer high_before;
    integer woke_at;
    high_before = reads_high;
    woke_at = -1;
    while (period < MASK_PERIODS) begin
      @(negedge clk);
      if (wake !== 1'b0 && woke_at < 0) woke_at = period;
    end
    check({name, "_cmp_high"}, reads_high - high_before >= 100,
          $sformatf("cmp high at %0d of %0d masked reads", reads_high - high_before, MASK_PERIODS));
    check({name, "_quiet"}, woke_at < 0, $sformatf("wake first high in period %0d (-1: never)", woke_at));
    while (period < MASK_PERIODS + 3 && wake !== 1'b1) @(negedge clk);
    check({name, "_wakes_after"}, wake === 1'b1 && woke_at < 0,
          $sformatf("wake %b by period %0d, first high in period %0d", wake, period, woke_at));
  endtask

  // wake_clr as a level over whole clk cycles, rising and falling between clk edges; returns the
  // clk edges at which wake was seen high while it was held
  task automatic clear_wake(input integer cycles, output integer woke);
    woke = 0;
    #(0.37 * CLK_NS) wake_clr = 1'b1;
    #1 woke += (wake !== 1'b0);
    repeat (cycles) begin
      @(negedge clk);
      woke += (wake !== 1'b0);
    end
    #(0.11 * CLK_NS) wake_clr = 1'b0;
  endtask

  // a step of the sensor current between clk edges: wake must follow the first read with cmp
  // high, within the periods given
  task automatic step(input string name, input real to, input integer periods);
    integer high_before;
    integer first_high;
    integer woke_at;
    integer start;
    first_high = -1;
    woke_at = -1;
    #(0.29 * CLK_NS) iin = to + LEAK_NA;
    start = period;
    high_before = reads_high;
    while (period < start + periods && woke_at < 0) begin
      @(negedge clk);
      if (first_high < 0 && reads_high > high_before) first_high = last_high_period;
      if (wake === 1'b1) woke_at = period;
    end
    check({name, "_wakes"}, woke_at >= 0 && first_high >= 0 && woke_at >= first_high,
          $sformatf("cmp first high in period %0d, wake in period %0d (step in period %0d)",
                    first_high, woke_at, start));
  endtask

  task automatic wait_periods(input integer n);
    repeat (n) @(posedge p1);
  endtask

  initial begin
    integer woke;
    integer released;
    integer idle_high;

    // reset released between clk edges, cmp high from the held level
    #(3.3 * PERIOD_NS);
    started = 1'b1;
    period  = -1;
    rst_n   = 1'b1;
    mask("reset");

    // wake_clr held over five periods of reads with cmp high, released while cmp is still high
    clear_wake(40, woke);
    check("clear_held", woke == 0 && cmp === 1'b1,
          $sformatf("wake high at %0d clk edges under wake_clr; cmp %b as it falls", woke, cmp));
    released = period;
    while (period < released + 3 && wake !== 1'b1) @(negedge clk);
    check("clear_release", wake === 1'b1,
          $sformatf("wake %b in period %0d, wake_clr released in period %0d", wake, period, released));

    // idle input once the level's transient has died away
    iin = LEAK_NA;
    wait_periods(200);
    clear_wake(16, woke);
    idle_high = reads_high;
    woke = 0;
    repeat (300) begin
      @(posedge p1);
      woke += (wake !== 1'b0);
    end
    check("idle_quiet", woke == 0 && reads_high == idle_high,
          $sformatf("over 300 idle periods: cmp high at %0d reads, wake high at %0d period starts",
                    reads_high - idle_high, woke));

    // rising and falling steps, each from a settled input
    step("rise", STEP_NA, 40);
    wait_periods(200);
    clear_wake(16, woke);
    wait_periods(20);
    step("fall", 0.0, 40);
    wait_periods(200);

    // en low clears the states and reloads the mask; en rises between clk edges
    iin = LEVEL_NA + LEAK_NA;
    wait_periods(10);
    #(0.43 * CLK_NS) en = 1'b0;
    #(2.1 * PERIOD_NS);
    check("enable_clears", clr === 1'b1 && cmp === 1'b0,
          $sformatf("clr %b, cmp %b with en low", clr, cmp));
    clear_wake(16, woke);
    #(1.3 * PERIOD_NS);
    period = -1;
    en = 1'b1;
    mask("enable");

    check("wake_known", unknown_wake == 0, $sformatf("wake unknown at %0d clk edges", unknown_wake));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung sequence ends the run with no failures line
  initial begin
    #(3000.0 * PERIOD_NS);
    $fatal(1, "ctrl_tb did not finish in 3000 periods");
  end

endmodule
