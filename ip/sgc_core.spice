* sgc_core: chopped SGC integrator. mem1 samples the summing node `in` in p1 and its B
* (straight) feeds mem2's summing node n2; mem2 samples n2 in p2 and holds the state z; its B
* (crossed) is the loop tap. Taps read mem2's hold pair:
*   ofb = -z (wired back to `in` by the ladder), oup = +I(tup)/I_A z,
*   odn = -I(tdn)/I_A z, oy = +I(ty)/I_A z; every tap sources current into a node near vcm.
* iu: local reference; the bank sinks I_A from it. ex1, ex2: exchange bits of mem1, mem2.
* wa: width of the four exchanged transconductors (law w = 0.22 + 10.5 n); wup wdn wy: taps.
* Defaults: the ladder's core 2, the size drawn in layout/sgc_core.tcl. Wire loads come from
* the drawn core's extraction (signoff/core.toml); the schematic carries none.
.subckt sgc_core in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn
+ tup tdn ty vdd vss wa=84.22 wup=29.095 wdn=17.02 wy=24.72

* local quad: five identical devices, four 2/20 pfets in series each (160 um2, strong
* inversion, V_ov ~0.23 V) for the gain-sigma budget; the diode is one of them, so
* I_A = I(iu), a count ratio of the bank's units. The diode's drain sits on tq, held by XR1
* and XR2 (a pair device's copy at the pair's density, gate on vcm) where the tails sit:
* at ss_cold the tails have ~0.3 V of V_SD and run ~0.3% under an uncascoded diode, and
* with the diode's drain at the tails' voltage they copy it whatever their V_SD. Each tail
* stays with its transconductor through the exchange.
XQD tq iu vdd vdd sgc_core_q
XR1 iu vcm tq tq sky130_fd_pr__pfet_01v8 w={wa} l=1.8 ad={0.29*wa} as={0.29*wa} pd={2*wa+0.58} ps={2*wa+0.58}
XR2 iu vcm tq tq sky130_fd_pr__pfet_01v8 w={wa} l=1.8 ad={0.29*wa} as={0.29*wa} pd={2*wa+0.58} ps={2*wa+0.58}
XQ1 t1 iu vdd vdd sgc_core_q
XQ2 t2 iu vdd vdd sgc_core_q
XQ3 t3 iu vdd vdd sgc_core_q
XQ4 t4 iu vdd vdd sgc_core_q

* mem1 (p1, ex1), straight: bp = hp1, bn = hn1, out into n2
Xmem1 in n2 hp1 hn1 hp1 hn1 p1 p1b ex1 ex1b clr clrb vcm t1 t2 vcn vdd vss sgc_mem w={wa}
* mem2 (p2, ex2), crossed: bp = hn2, bn = hp2, out = ofb
Xmem2 n2 ofb hp2 hn2 hn2 hp2 p2 p2b ex2 ex2b clr clrb vcm t3 t4 vcn vdd vss sgc_mem w={wa}

* taps on mem2's hold pair, bank tails, widths by the law
XUP hp2 hn2 oup tup vcm vcn vdd vss sgc_gm w={wup}
XDN hn2 hp2 odn tdn vcm vcn vdd vss sgc_gm w={wdn}
XY hp2 hn2 oy ty vcm vcn vdd vss sgc_gm w={wy}

.ends sgc_core

* quad device: four 2/20 pfets in series, bodies on vdd (acts as one 2/80)
.subckt sgc_core_q d g s vdd
XA d g a vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB a g b vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC b g c vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD c g s vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sgc_core_q
