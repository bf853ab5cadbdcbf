* sgc_iocell: continuous current gain cell, out = +-I(tb)/I(ta) * I(in); ch high crosses B's inputs
* and inverts the gain (chopping). in: summing node, current in; out: current sourced into a node
* near vcm. wa, wb: pair widths of one half of A and of B (each role is two transconductors in
* parallel, sharing its tail, so the in-cell's 16 units stay inside the 7 to 100 um model bin)
.subckt sgc_iocell in out ch vcm vcn ta tb vdd vss wa=84.22 wb=84.22
XA1 vcm in in ta vcm vcn vdd vss sgc_gm w={wa}
XA2 vcm in in ta vcm vcn vdd vss sgc_gm w={wa}
XB1 bp bn out tb vcm vcn vdd vss sgc_gm w={wb}
XB2 bp bn out tb vcm vcn vdd vss sgc_gm w={wb}

* local chb, a minimum inverter
XIN chb ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP chb ch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* chopper: straight while ch is low
XT1N in chb bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P in ch bp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N vcm chb bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P vcm ch bn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3N vcm ch bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P vcm chb bp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4N in ch bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4P in chb bn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated
Cw1 in vss 5f
Cw2 bp vss 3f
Cw3 bn vss 3f
Cw4 chb vss 2f
.ends sgc_iocell
