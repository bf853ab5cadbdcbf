* sgc_mem: switched-gain-cell memory, input half. The input transconductor A holds `in` at
* vcm + 2nUt atanh(I(in)/I(ta)); S1 copies it onto hp while phi is high and S2, identical, copies
* vcm onto hn, so a B transconductor reading (hp, hn) with tail tb gives I(tb)/I(ta) * I(in).
* in: summing node, current in; fb: A's inverting gate, joined to in where the cell is used (the
* loop bench breaks the loop there); hp hn: hold pair; phi phib: sample phase; clr clrb: clear
.subckt sgc_mem in fb hp hn phi phib clr clrb vcm ta vcn vdd vss
XA vcm fb in ta vcm vcn vdd vss sgc_gm

* S1: minimum TG, its charge is the pedestal budget's; S2 below is its exact copy
XS1N in phi hp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P in phib hp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N vcm phi hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P vcm phib hn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear: shorts the pair, the held current goes to zero
XCN hp clr hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP hp clrb hn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold caps: 0.5 pF each, droop of 8 fA over 250 us stays under 1.6 mV; top plate on the hold node
XCHP hp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCHN hn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads, estimated
Cw1 in vss 5f
Cw2 hp vss 4f
Cw3 hn vss 4f
.ends sgc_mem
