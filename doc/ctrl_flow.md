# Control logic through the stock OpenROAD flow

`bielet_ctrl` (rtl/bielet_ctrl.sv, as it stands in the tree) through the kit's stock
OpenROAD-flow-scripts ($FLOW_HOME), platform sky130hd. `tclsh flow/ctrl_flow.tcl` runs the flow
from scratch into build/ctrl_flow, then times 6_final.odb in one OpenSTA session a corner and
prints the figures of the rows ctrl_route, ctrl_setup_slow, ctrl_hold_slow, ctrl_setup_fast and
ctrl_hold_fast (as a command bench of signoff: `route_violations = N`, and so on).

| file | content |
|---|---|
| flow/ctrl_flow/config.mk | design, CORNERS = slow fast, die from a core utilization of 30%, NUM_CORES = 2, run folder build/ctrl_flow |
| flow/ctrl_flow/ctrl.sdc | clock, ports, 5% derate |
| flow/ctrl_flow/post_cts.tcl | after the tree: the SDC again (ports against the built tree), setup and hold repair |
| flow/ctrl_flow/pad_tie.tcl | a site either side of conb_1 before each legalisation |
| flow/ctrl_flow/sta.tcl | one corner: its Liberty, 6_final.odb, the SDC, 6_final.spef, the derate, report_checks |
| flow/ctrl_flow.tcl | the flow, both STA sessions, the figures |
| meas/flow_reports.tcl | the router's last violation count, the worst max and min slack of a report (tests/flow_reports.test) |

## Constraints

- clk at its fastest, 80 kHz (12.5 us); uncertainty 0.2 ns setup, 0.05 ns hold; propagated
  once the tree is built.
- Corners: slow = sky130_fd_sc_hd ss_100C_1v60, fast = ff_n40C_1v95, the nearest views outside
  the IP's 0 to 70 C and 1.62 to 1.98 V. HOLD_SLACK_MARGIN 0.1 ns.
- 5% derate, early 0.95 and late 1.05, on cell and net delays, in the SDC (the flow repairs with
  it) and again in sta.tcl.
- rst_n, en, wake_clr and cmp are asynchronous to clk: no clocked budget and no hold check, but
  a bound of 10 ns (set_max_delay -ignore_clock_latency) from each port to every flop it reaches,
  so that a release of the clear lands on all flops in one slot. cmp comes from the wake
  comparator; the synchroniser is the RTL's.
- Outputs: set_output_delay -max of the period less 200 ns, counted from the mean clock arrival
  (at_mean_arrival of /opt/signoff/sdc.tcl): the switches get their phases within 200 ns of the
  edge, 1.6% of a slot. -min 0.
- Loads: 0.1 pF on the twelve switch lines (60 fF of wire along the five cores, as in
  ip/bielet.spice, plus the gates), 20 fF on wake; max transition 0.75 ns on the switch lines.
  Inputs driven by a sky130_fd_sc_hd__buf_2.

## Figures

Run: `tclsh flow/ctrl_flow.tcl` on 29bb75e, 2026-12-23, and the same command through
`signoff sim signoff/bielet.toml ctrl_flow --corner tt` with the bench entry added to a working
copy of bielet.toml (all five rows met; the two runs gave the same figures).

| figure | value | worst path |
|---|---|---|
| route violations after detailed routing | 0 | |
| setup slack, slow, ns | 9.1436 | cmp to wake's D, against the 10 ns bound |
| hold slack, slow, ns | 0.8469 | wake to itself |
| setup slack, fast, ns | 9.7310 | cmp to wake's D, against the 10 ns bound |
| hold slack, fast, ns | 0.2321 | b to a |

The clocked paths have far more: register to register 12497 ns and register to output 198.1 ns
at slow. The die is 40.5 by 40.5 um, 572 um2 of cells (45% of the core); max slew slack 0.31 ns,
max capacitance slack 0.019 pF (6_finish.rpt). Wall time 1:01.5 and 70 CPU-s for the whole
script under GNU time, 0:58.6 and 67 CPU-s of it in the flow, beside other jobs on the machine.

![routed logic](ctrl_flow_layout.png)

The plot is the flow's final_all image of that run, reduced to 500 pixels:
`convert build/ctrl_flow/reports/sky130hd/bielet_ctrl/base/final_all.webp.png -resize 500x500
-strip -colors 64 PNG8:doc/ctrl_flow_layout.png`.

Checked outside the bench (scratch, 2026-12-23): Magic's full DRC on 6_final.gds found no error;
the RTL with a two-flop synchroniser on cmp and a 10-bit mask counter added (a scratch copy, run
with VERILOG_FILES pointed at it) routed with 0 violations on a 59.7 um die and 9.12 ns of
setup slack in the flow's own report.

## Not done

- One extraction for both corners: the flow's 6_final.spef (OpenRCX, the platform's one set of
  rules), not max RC at slow and min RC at fast.
- The flow's GDS is not used: the analog benches simulate the Yosys netlist of flow/synth.tcl
  (ip/bielet_ctrl.spice), not this placement, and no LVS was run (the flow's `make lvs` fails
  as installed).
