* sgc_core: chopped SGC integrator. mem1 samples the summing node `in` in p1, B1 copies it into
* mem2, which samples in p2 and holds the state z; taps read mem2's hold pair:
*   ofb = -z (loop, wired back to `in` by the ladder), oup = +I(tup)/I_u z,
*   odn = -I(tdn)/I_u z, oy = +I(ty)/I_u z; every tap sources current into a node near vcm.
* iu: local reference, the bank sinks I_u/4 from it
.subckt sgc_core in ofb oup odn oy p1 p1b p2 p2b clr clrb iu vcm vcn tup tdn ty vdd vss

* loop quad: one diode and four tails in common centroid, so the loop gain
* (I_B1/I_A1)(I_fb/I_A2) rests on local matching, not on bank ratios;
* W/L = 1.5/20 puts the tails in strong inversion (V_ov ~0.13 V) for the gain-sigma budget;
* the diode is four tails in series, a quarter of their W/L in the same model bin
XMD1 iu iu dm1 vdd sky130_fd_pr__pfet_01v8 w=1.47 l=20 ad=0.426 as=0.426 pd=3.52 ps=3.52
XMD2 dm1 iu dm2 vdd sky130_fd_pr__pfet_01v8 w=1.47 l=20 ad=0.426 as=0.426 pd=3.52 ps=3.52
XMD3 dm2 iu dm3 vdd sky130_fd_pr__pfet_01v8 w=1.47 l=20 ad=0.426 as=0.426 pd=3.52 ps=3.52
XMD4 dm3 iu vdd vdd sky130_fd_pr__pfet_01v8 w=1.47 l=20 ad=0.426 as=0.426 pd=3.52 ps=3.52
XMQA1 ta1 iu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQB1 tb1 iu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQA2 ta2 iu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQF tfb iu vdd vdd sky130_fd_pr__pfet_01v8 w=1.54 l=20 ad=0.447 as=0.447 pd=3.66 ps=3.66

* mem1 (p1) and its B into mem2's summing node
Xmem1 in in hp1 hn1 p1 p1b clr clrb vcm ta1 vcn vdd vss sgc_mem
XB1 hp1 hn1 n2 tb1 vcm vcn vdd vss sgc_gm

* mem2 (p2) holds the state
Xmem2 n2 n2 hp2 hn2 p2 p2b clr clrb vcm ta2 vcn vdd vss sgc_mem

* taps; the crossed ones read (hn2, hp2)
XFB hn2 hp2 ofb tfb vcm vcn vdd vss sgc_gm
XUP hp2 hn2 oup tup vcm vcn vdd vss sgc_gm
XDN hn2 hp2 odn tdn vcm vcn vdd vss sgc_gm
XY hp2 hn2 oy ty vcm vcn vdd vss sgc_gm

* wire loads, estimated
Cw1 iu vss 10f
Cw2 n2 vss 5f
Cw3 hp2 vss 8f
Cw4 hn2 vss 8f
.ends sgc_core
