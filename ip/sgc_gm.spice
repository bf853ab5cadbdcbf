* sgc_gm: subthreshold tanh transconductor, out = I(tail) * tanh((inp - inn) / 2nUt)
* inp inn: gates near vcm; out: current sourced into a node near vcm; tail: tail current in;
* vcm: gate of the pair's cascodes; vcn: gate of the load's cascodes.
* Every transconductor of the filter is this one cell. The kit's subthreshold slope moves with
* current density (and jumps between model bins when W is scaled), so a tap's gain departs from
* its tail ratio; the bank's tail values carry the measured correction.
.subckt sgc_gm inp inn out tail vcm vcn vdd vss
* pair: lvt in weak inversion for the tanh law and 0.3 V of V_SG, wells on the tail so
* the body does not eat headroom at 1.62 V; offset is chopped out at the ladder
XM1 p1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 p2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes on vcm: ten times the pair's W/L leaves the pair ~0.1 V of V_SD, and both pair
* drains sit at one voltage, so out's conductance drops ~7x and the pair's offset with it
XM7 d1 vcm p1 tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM8 out vcm p2 tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mirror: long L, 16 um2 each for the load term of the gain-sigma budget
XM3 s3 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 s4 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load cascodes: wide-swing, gates on vcn
XM5 d1 vcn s3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 out vcn s4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads, estimated
Cw1 d1 vss 3f
Cw2 tail vss 3f
Cw3 p1 vss 1f
Cw4 p2 vss 1f
.ends sgc_gm
