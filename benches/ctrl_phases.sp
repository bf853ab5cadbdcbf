ctrl phases: slot timing, chop and exchange bits, clear, cmp synchroniser and masked wake of bielet_ctrl at fs = 10 kHz
vdd vdd 0 pwl(0 0 100u {vdd})
* charge meter on the supply: a mean of i(vdd) over time points is wrong here, since
* the source current rings point to point after each 0.1 ns edge (+-0.1 mA)
fq q 0 vdd 1
cq q 0 1n
rq q 0 1T
vss vss 0 0

* clk 80 kHz, slot 12.5 us; rising edges at 103.125 us + n 12.5 us
* hazard: edges of 0.1 ns on source breakpoints. ngspice resolves the kit flops only when their
* clock switches just after a breakpoint: with pulse() or 50 ns ramps it steps across the switching
* and the counter skips states
vclk clk_source 0 pwl(0 0 3.1249u 0 3.125u {vdd} 9.3749u {vdd} 9.375u 0 12.5u 0) r=0 td=100u
rclk clk_source clk 10k
* release between edges: clr falls at 128.125 us, slot 0 starts at 140.625 us
vrst rst_source 0 pwl(0 0 120u 0 120.05u {vdd})
rrst rst_source rst_n 10k
* en follows the supply, drops at 735 us (slot 7 of period 5: ex1 and ex2 high)
ven en_source 0 pwl(0 0 100u {vdd} 735u {vdd} 735.05u 0)
ren en_source en 10k
* cmp high across the end of slot 2 and across the end of slot 4 of period 0, across the end of
* slot 3 of period 1 (a read): all inside the 128-period mask, so no wake. Its edges keep off the
* falling clk edges (mid-slot), where ngspice flipped the synchroniser's flops (benches/ctrl_mask.sp)
vcmp cmp_source 0 pwl(0 0 168.75u 0 168.8u {vdd} 187.5u {vdd} 187.55u 0
+ 193.75u 0 193.8u {vdd} 215u {vdd} 215.05u 0
+ 281.25u 0 281.3u {vdd} 293.75u {vdd} 293.8u 0)
rcmp cmp_source cmp 10k
vclr wake_clr_source 0 pwl(0 0 360u 0 360.05u {vdd} 370u {vdd} 370.05u 0)
rclr wake_clr_source wake_clr 10k

xctrl clk rst_n en cmp wake_clr p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb ch_in ch_out wake vdd vss
+ bielet_ctrl

* next stage: the switch gates that each line drives in the ladder, the kit devices at their
* sizes with channels at vcm (a quarter of the supply), and the wire estimate of ip/bielet.spice (60 fF a line).
* p1, p2: S1 and S2 of five cells; ex1, ex2: six exchange nfets of five cells; clr: five cells;
* ch_in, ch_out: a gain cell's local inverter and four chopper gates
esw sw 0 vdd 0 0.25
xlp1 sw p1 sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=10 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp1b sw p1b sw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=10 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2 sw p2 sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=10 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2b sw p2b sw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=10 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlex1 sw ex1 sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=30 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlex1b sw ex1b sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=30 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlex2 sw ex2 sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=30 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlex2b sw ex2b sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=30 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlclr sw clr sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=10 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlchin sw ch_in sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=3 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlchinp sw ch_in sw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=3 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlchout sw ch_out sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=3 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlchoutp sw ch_out sw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=3 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cp1 p1 0 60f
cp1b p1b 0 60f
cp2 p2 0 60f
cp2b p2b 0 60f
cclr clr 0 60f
cclrb clrb 0 60f
cex1 ex1 0 60f
cex1b ex1b 0 60f
cex2 ex2 0 60f
cex2b ex2b 0 60f
cchin ch_in 0 20f
cchout ch_out 0 20f
cwake wake 0 20f

.control
tran 0.5u 740u
rusage time
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_p1_high trig v(p1) val=$&half rise=2 targ v(p1) val=$&half fall=2
meas tran t_p2_high trig v(p2) val=$&half rise=2 targ v(p2) val=$&half fall=2
meas tran t_dead_12 trig v(p1) val=$&half fall=2 targ v(p2) val=$&half rise=2
meas tran t_dead_21 trig v(p2) val=$&half fall=2 targ v(p1) val=$&half rise=3
meas tran t_p1_overlap trig v(p1) val=$&half rise=2 targ v(p1b) val=$&half fall=2
meas tran t_p2_overlap trig v(p2) val=$&half rise=2 targ v(p2b) val=$&half fall=2
meas tran t_clk_p1 trig v(clk) val=$&half rise=12 targ v(p1) val=$&half rise=2
meas tran t_clr_fall when v(clr)=$&half fall=1
meas tran t_p1_first when v(p1)=$&half rise=1
meas tran t_chout when v(ch_out)=$&half rise=1
meas tran t_chin when v(ch_in)=$&half fall=1
meas tran t_p2_rise when v(p2)=$&half rise=1
meas tran t_p2_fall when v(p2)=$&half fall=1
meas tran t_ex1 when v(ex1)=$&half rise=1
meas tran t_chin_rise when v(ch_in)=$&half rise=1 td=300u
meas tran t_ex2 when v(ex2)=$&half rise=1
meas tran t_chout_fall when v(ch_out)=$&half fall=1 td=250u
meas tran q_start find v(q) at=440.625u
meas tran q_end find v(q) at=640.625u
let tslot = 12.5u
let p1_high_us = t_p1_high * 1e6
let p2_high_us = t_p2_high * 1e6
let dead_p1_p2_us = t_dead_12 * 1e6
let dead_p2_p1_us = t_dead_21 * 1e6
let p1_overlap_ns = t_p1_overlap * 1e9
let p2_overlap_ns = t_p2_overlap * 1e9
let clk_to_p1_ns = t_clk_p1 * 1e9
let clr_fall_us = t_clr_fall * 1e6
* clk rising edges from rst_n release (120 us) to the first p1
let start_edges = floor((t_p1_first - 103.125u) / tslot) - floor((120u - 103.125u) / tslot)
* chop bits turn on the edges that start slot 4 (ch_out) and slot 7 (ch_in)
let chout_to_p2_ns = (t_chout - t_p2_rise) * 1e9
let chin_to_p2_ns = (t_chin - t_p2_fall) * 1e9
let supply_na = (q_end - q_start) * 1n / 200u * 1e9
* exchange bits turn on the edges of the chop bits (period 1: ex2 slot 4, ex1 slot 7)
let ex1_to_chin_ns = (t_ex1 - t_chin_rise) * 1e9
let ex2_to_chout_ns = (t_ex2 - t_chout_fall) * 1e9
echo "p1_high_us = $&p1_high_us"
echo "p2_high_us = $&p2_high_us"
echo "dead_p1_p2_us = $&dead_p1_p2_us"
echo "dead_p2_p1_us = $&dead_p2_p1_us"
echo "p1_overlap_ns = $&p1_overlap_ns"
echo "p2_overlap_ns = $&p2_overlap_ns"
echo "clk_to_p1_ns = $&clk_to_p1_ns"
echo "clr_fall_us = $&clr_fall_us"
echo "start_edges = $&start_edges"
echo "chout_to_p2_ns = $&chout_to_p2_ns"
echo "chin_to_p2_ns = $&chin_to_p2_ns"
echo "supply_na = $&supply_na"
echo "ex1_to_chin_ns = $&ex1_to_chin_ns"
echo "ex2_to_chout_ns = $&ex2_to_chout_ns"

* levels in the middle of each slot against the slot table
linearize v(vdd) v(cmp) v(xctrl.sync1) v(xctrl.sync2) v(p1) v(p1b) v(p2) v(p2b) v(ex1) v(ex1b) v(ex2) v(ex2b) v(clr) v(clrb) v(ch_in) v(ch_out) v(wake)
let tstep = 0.5u
let tslot = 12.5u
* ex1 flips into slot 7, ex2 into slot 4, of odd periods; 47 slots: two flips of ex1, three of ex2
let phase_errors = 0
let exch_errors = 0
let n = 0
while n lt 47
  let k = floor((140.625u + (n + 0.5) * tslot) / tstep + 0.5)
  let period = floor(n / 8)
  let s = n - 8 * period
  let high = 0.8 * v(vdd)[k]
  let low = 0.2 * v(vdd)[k]
  let e_p1 = s lt 3
  let e_p2 = (s gt 3) * (s lt 7)
  let e_out = period - 2 * floor(period / 2)
  let e_out = (s gt 3) * (1 - e_out) + (s lt 4) * e_out
  let e_in = (period + 1) - 2 * floor((period + 1) / 2)
  let e_in = (s eq 7) * (1 - e_in) + (s lt 7) * e_in
  let bad = e_p1 * (v(p1)[k] lt high) + (1 - e_p1) * (v(p1)[k] gt low)
  let bad = bad + (1 - e_p1) * (v(p1b)[k] lt high) + e_p1 * (v(p1b)[k] gt low)
  let bad = bad + e_p2 * (v(p2)[k] lt high) + (1 - e_p2) * (v(p2)[k] gt low)
  let bad = bad + (1 - e_p2) * (v(p2b)[k] lt high) + e_p2 * (v(p2b)[k] gt low)
  let bad = bad + e_out * (v(ch_out)[k] lt high) + (1 - e_out) * (v(ch_out)[k] gt low)
  let bad = bad + e_in * (v(ch_in)[k] lt high) + (1 - e_in) * (v(ch_in)[k] gt low)
  let bad = bad + (v(clr)[k] gt low) + (v(clrb)[k] lt high)
  let phase_errors = phase_errors + (bad gt 0)
  let e_x1 = floor((period + (s eq 7)) / 2)
  let e_x1 = e_x1 - 2 * floor(e_x1 / 2)
  let e_x2 = floor((period + (s gt 3)) / 2)
  let e_x2 = e_x2 - 2 * floor(e_x2 / 2)
  let bad = e_x1 * (v(ex1)[k] lt high) + (1 - e_x1) * (v(ex1)[k] gt low)
  let bad = bad + (1 - e_x1) * (v(ex1b)[k] lt high) + e_x1 * (v(ex1b)[k] gt low)
  let bad = bad + e_x2 * (v(ex2)[k] lt high) + (1 - e_x2) * (v(ex2)[k] gt low)
  let bad = bad + (1 - e_x2) * (v(ex2b)[k] lt high) + e_x2 * (v(ex2b)[k] gt low)
  let exch_errors = exch_errors + (bad gt 0)
  let n = n + 1
end
echo "phase_errors = $&phase_errors"
echo "exch_errors = $&exch_errors"

* reset (110 us), released before its first edge (125 us), released in slot 7 (135 us)
let start_errors = 0
let k = floor(110u / tstep + 0.5)
let high = 0.8 * v(vdd)[k]
let low = 0.2 * v(vdd)[k]
let start_errors = start_errors + (v(clr)[k] lt high) + (v(clrb)[k] gt low) + (v(p1)[k] gt low) + (v(p2)[k] gt low)
let start_errors = start_errors + (v(p1b)[k] lt high) + (v(p2b)[k] lt high) + (v(wake)[k] gt low)
let start_errors = start_errors + (v(ch_in)[k] lt high) + (v(ch_out)[k] gt low)
let start_errors = start_errors + (v(ex1)[k] gt low) + (v(ex1b)[k] lt high) + (v(ex2)[k] gt low) + (v(ex2b)[k] lt high)
let k = floor(125u / tstep + 0.5)
let start_errors = start_errors + (v(clr)[k] lt high) + (v(p1)[k] gt low) + (v(p2)[k] gt low)
let start_errors = start_errors + (v(ex1)[k] gt low) + (v(ex2)[k] gt low)
let k = floor(135u / tstep + 0.5)
let start_errors = start_errors + (v(clr)[k] gt low) + (v(clrb)[k] lt high) + (v(p1)[k] gt low) + (v(p2)[k] gt low)
let start_errors = start_errors + (v(ex1)[k] gt low) + (v(ex2)[k] gt low)
echo "start_errors = $&start_errors"

* wake: masked, low through the three pulses, the decision of period 1 (315.625 us) and wake_clr
let wake_errors = 0
let k = floor(230u / tstep + 0.5)
let wake_errors = wake_errors + (v(wake)[k] gt low)
let k = floor(300u / tstep + 0.5)
let wake_errors = wake_errors + (v(wake)[k] gt low)
let k = floor(330u / tstep + 0.5)
let wake_errors = wake_errors + (v(wake)[k] gt low)
let k = floor(355u / tstep + 0.5)
let wake_errors = wake_errors + (v(wake)[k] gt low)
let k = floor(365u / tstep + 0.5)
let wake_errors = wake_errors + (v(wake)[k] gt low)
let k = floor(420u / tstep + 0.5)
let wake_errors = wake_errors + (v(wake)[k] gt low)
echo "wake_errors = $&wake_errors"

* synchroniser: in each slot, sync1 holds cmp from the edge that began it, sync2 cmp from the
* edge before (the flops of rtl/bielet_ctrl.sv by their own names)
let sync_errors = 0
let n = 1
while n lt 47
  let te = 140.625u + n * tslot
  let k = floor((te + 0.5 * tslot) / tstep + 0.5)
  let high = 0.8 * v(vdd)[k]
  let low = 0.2 * v(vdd)[k]
  let e_s1 = v(cmp)[floor((te - 0.25u) / tstep + 0.5)] gt 0.5 * v(vdd)[k]
  let e_s2 = v(cmp)[floor((te - tslot - 0.25u) / tstep + 0.5)] gt 0.5 * v(vdd)[k]
  let bad = e_s1 * (v(xctrl.sync1)[k] lt high) + (1 - e_s1) * (v(xctrl.sync1)[k] gt low)
  let bad = bad + e_s2 * (v(xctrl.sync2)[k] lt high) + (1 - e_s2) * (v(xctrl.sync2)[k] gt low)
  let sync_errors = sync_errors + (bad gt 0)
  let n = n + 1
end
echo "sync_errors = $&sync_errors"

* en low at 735 us clears at once, between clk edges
let k = floor(737u / tstep + 0.5)
let enable_errors = (v(clr)[k] lt high) + (v(clrb)[k] gt low) + (v(p1)[k] gt low) + (v(p2)[k] gt low)
let enable_errors = enable_errors + (v(p1b)[k] lt high) + (v(p2b)[k] lt high)
let enable_errors = enable_errors + (v(ex1)[k] gt low) + (v(ex1b)[k] lt high) + (v(ex2)[k] gt low) + (v(ex2b)[k] lt high)
echo "enable_errors = $&enable_errors"
.endc
.end
