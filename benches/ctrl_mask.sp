ctrl mask: 128-period wake mask, cmp read through the synchroniser, wake_clr and reload by en, bielet_ctrl at fs = 10 kHz
* KLU: 9.3 CPU-minutes at tt (signoff sim, 2026-12-23) against about 20 a corner with the
* sparse solver in the .ci/run of a9bde42
.options klu
vdd vdd 0 pwl(0 0 100u {vdd})
vss vss 0 0

* clk 80 kHz as in ctrl_phases: slot 12.5 us, period 100 us, slot 0 of period 0 at 140.625 us
* hazard: edges of 0.1 ns on source breakpoints. ngspice resolves the kit flops only when their
* clock switches just after a breakpoint: with pulse() or 50 ns ramps it steps across the switching
* and the counter skips states
vclk clk_source 0 pwl(0 0 3.1249u 0 3.125u {vdd} 9.3749u {vdd} 9.375u 0 12.5u 0) r=0 td=100u
rclk clk_source clk 10k
vrst rst_source 0 pwl(0 0 120u 0 120.05u {vdd})
rrst rst_source rst_n 10k

* q(k, s) = 140.625u + k 100u + (s + 0.25) 12.5u: a quarter into slot s of period k, clk high
* hazard: cmp, en and wake_clr change only there. Changed on the falling clk edge (mid-slot),
* ngspice flipped the synchroniser's flops as on a rising edge (1 to 5 of 40 changes, three step
* settings); at a quarter or three quarters of a slot, none
* en low from q(132, 2) to q(132, 4): slot 0 of the new period 0 at 13415.625 us
ven en_source 0 pwl(0 0 100u {vdd} 13368.750u {vdd} 13368.800u 0 13393.750u 0 13393.800u {vdd})
ren en_source en 10k
* cmp high across every read of periods 0 to 127 (q(0, 3) to q(127, 4)); across the read of
* period 128 only (q 3 to q 4); across the ends of slots 1, 2 and 4, 5 of period 129 but not
* the read; across the reads of periods 130 and 131 (q(130, 3) to q(131, 4)); from q(132, 3)
* on, across the reads of the new periods 0 to 2 after en
vcmp cmp_source 0 pwl(0 0 181.250u 0 181.300u {vdd} 12893.750u {vdd} 12893.800u 0
+ 12981.250u 0 12981.300u {vdd} 12993.750u {vdd} 12993.800u 0
+ 13056.250u 0 13056.300u {vdd} 13081.250u {vdd} 13081.300u 0
+ 13093.750u 0 13093.800u {vdd} 13118.750u {vdd} 13118.800u 0
+ 13181.250u 0 13181.300u {vdd} 13293.750u {vdd} 13293.800u 0
+ 13381.250u 0 13381.300u {vdd})
rcmp cmp_source cmp 10k
* wake_clr from q(128, 7) to q(129, 0), q(130, 7) to q(131, 1) (cmp still high), q(131, 7) to q(132, 0)
vclr wake_clr_source 0 pwl(0 0 13031.250u 0 13031.300u {vdd} 13043.750u {vdd} 13043.800u 0
+ 13231.250u 0 13231.300u {vdd} 13256.250u {vdd} 13256.300u 0
+ 13331.250u 0 13331.300u {vdd} 13343.750u {vdd} 13343.800u 0)
rclr wake_clr_source wake_clr 10k

xctrl clk rst_n en cmp wake_clr p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb ch_in ch_out wake vdd vss
+ bielet_ctrl

* light loads: this deck checks function, ctrl_phases the edges under the line loads
cp1 p1 0 10f
cp1b p1b 0 10f
cp2 p2 0 10f
cp2b p2b 0 10f
cclr clr 0 10f
cclrb clrb 0 10f
cex1 ex1 0 10f
cex1b ex1b 0 10f
cex2 ex2 0 10f
cex2b ex2b 0 10f
cchin ch_in 0 10f
cchout ch_out 0 10f
cwake wake 0 20f

.control
save vdd wake p2
* largest step 2.5 us between edges (ctrl_phases: 0.5 us)
tran 0.5u 13.7m 0 2.5u
rusage time
linearize v(vdd) v(wake) v(p2)
let tstep = 0.5u
let t0 = 140.625u
let tper = 100u
let tslot = 12.5u
let t0new = 13415.625u
* levels at the read of period 128
let k = floor((t0 + 128 * tper + 3.75 * tslot) / tstep + 0.5)
let high = 0.8 * v(vdd)[k]
let low = 0.2 * v(vdd)[k]

* mask: wake low after the masked decisions (slot 6) of periods 0, 1, 2, 63, 64, 126, 127
* and of the new periods 0 to 2 after en; set by the first read outside it, period 128
let mask_errors = 0
compose masked values 0 1 2 63 64 126 127
let i = 0
while i lt length(masked)
  let k = floor((t0 + masked[i] * tper + 6.75 * tslot) / tstep + 0.5)
  let mask_errors = mask_errors + (v(wake)[k] gt low)
  let i = i + 1
end
let i = 0
while i lt 3
  let k = floor((t0new + i * tper + 6.75 * tslot) / tstep + 0.5)
  let mask_errors = mask_errors + (v(wake)[k] gt low)
  let i = i + 1
end
let k = floor((t0 + 128 * tper + 6.75 * tslot) / tstep + 0.5)
let mask_errors = mask_errors + (v(wake)[k] lt high)
echo "mask_errors = $&mask_errors"

* read: cmp at the end of slot 3 is judged on the edge that ends slot 5 (periods 128 and 130);
* cmp high at the ends of slots 1, 2, 4 and 5 of period 129, low at the read, sets nothing
let read_errors = 0
* the bench's instants against the logic: p2 rises on the edge that ends slot 3 (the read)
let k = floor((t0 + 128 * tper + 3.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(p2)[k] gt low)
let k = floor((t0 + 128 * tper + 4.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(p2)[k] lt high)
let k = floor((t0new + 4.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(p2)[k] lt high)
let k = floor((t0 + 128 * tper + 5.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(wake)[k] gt low)
let k = floor((t0 + 129 * tper + 7.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(wake)[k] gt low)
let k = floor((t0 + 130 * tper + 2.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(wake)[k] gt low)
let k = floor((t0 + 130 * tper + 5.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(wake)[k] gt low)
let k = floor((t0 + 130 * tper + 6.75 * tslot) / tstep + 0.5)
let read_errors = read_errors + (v(wake)[k] lt high)
echo "read_errors = $&read_errors"

* wake_clr: clears at once (2 us after it rises, between edges); with cmp still high at the
* read, wake sets again on the first decision after wake_clr falls (period 131)
let clear_errors = 0
let k = floor((t0 + 128 * tper + 7.25 * tslot + 2u) / tstep + 0.5)
let clear_errors = clear_errors + (v(wake)[k] gt low)
let k = floor((t0 + 130 * tper + 7.25 * tslot + 2u) / tstep + 0.5)
let clear_errors = clear_errors + (v(wake)[k] gt low)
let k = floor((t0 + 131 * tper + 2.75 * tslot) / tstep + 0.5)
let clear_errors = clear_errors + (v(wake)[k] gt low)
let k = floor((t0 + 131 * tper + 6.75 * tslot) / tstep + 0.5)
let clear_errors = clear_errors + (v(wake)[k] lt high)
let k = floor((t0 + 131 * tper + 7.25 * tslot + 2u) / tstep + 0.5)
let clear_errors = clear_errors + (v(wake)[k] gt low)
let k = floor((t0 + 132 * tper + 1.75 * tslot) / tstep + 0.5)
let clear_errors = clear_errors + (v(wake)[k] gt low)
echo "clear_errors = $&clear_errors"
.endc
.end
