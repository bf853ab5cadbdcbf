* wake_cmp: out = (I(in) > I(ith)) or (I(in) < -I(ith)), current into in positive, in held
* near vcm like a summing node. tb_fall, after vss, is the second B tail (I_u/2 as tb).
.subckt wake_cmp in out ith ta tb vcm vcn vdd vss tb_fall

* A: in = vcm + 2nUt atanh(I(in)/I(ta)); 8 units of I_u/8, W by the ladder's width law
XA vcm in in ta vcm vcn vdd vss sgc_gm w=84.22
* B copies wired as A: at the trip their outputs sit at in's voltage, so A's systematic
* offset cancels and each gives -I(tb)/I(ta) I(in) (an inp/inn swap doubles it instead);
* 4 units each at A's current density, so the copy is exactly half
XBR vcm in rise tb vcm vcn vdd vss sgc_gm w=42.22
XBF vcm in fall tb_fall vcm vcn vdd vss sgc_gm w=42.22

* threshold line: two nbranches, ith/2 each
XNT1A ith ith nt1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNT1B nt1 ith vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNT2A ith ith nt2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNT2B nt2 ith vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* fall threshold, ith/2 sunk: fall rises past in once -I(in)/2 > ith/2
XNF1 fall ith nf1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNF2 nf1 ith vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* pfet threshold line, ith/2
XNP1 pth ith np1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNP2 np1 ith vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPT1A pth pth pt1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPT1B pt1 pth vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPT2A pth pth pt2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPT2B pt2 pth vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* rise threshold, ith/2 sourced: rise falls past in once I(in)/2 > ith/2
XPR1A rise pth pr1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPR1B pr1 pth vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPR2A rise pth pr2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPR2B pr2 pth vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* decision bias line, ith/4, apart from pth: on a shared line each output edge kicked pth
* by 8 mV and out chattered
XNB1 pbias ith nb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNB2 nb1 ith nb2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNB3 nb2 ith nb3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNB4 nb3 ith vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPB1 pbias pbias pb1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPB2 pb1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* decision pairs on (rise, in) and (fall, in), open loop: a few mV of pair offset is
* picoamperes at these nodes
XDRT dr_tail pbias dr_t1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDRU dr_t1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDR1 dec_rise rise dr_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR2 dr_m in dr_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR3 dr_m dr_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR4 dec_rise dr_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDFT df_tail pbias df_t1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDFU df_t1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDF1 df_m fall df_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDF2 dec_fall in df_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDF3 df_m df_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDF4 dec_fall df_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current-starved inverters: nfet switch against an ith/8 pull-up, so a decision node
* resting mid-rail costs ith/8 at most. The switch is 2/1: at fs, 1.62 V, 70 C the decision
* node rises only to 0.62 V, where a 0.42/1 switch held swr at 1.2 V against the keeper on a
* slow input and out never rose (cmp_dc and ir10k there, doc/failures.md)
XSR swr dec_rise vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRP1 swr pbias sr1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSRP2 sr1 pbias sr2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSRP3 sr2 pbias sr3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSRP4 sr3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSF swf dec_fall vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFP1 swf pbias sf1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSFP2 sf1 pbias sf2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSFP3 sf2 pbias sf3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSFP4 sf3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* regeneration on the switch nodes: the starved pull-up alone brought swr and swf up at ith/8,
* some microseconds through the nand's conduction window, which drew 2 to 20 uA there (powerup
* at ff_hot, extracted cores: up to 0.26 uA averaged over a period in the comparator). An
* inverter with a 0.42/8 header (its own through-current at most about 1 uA) turns on a keeper
* (two 0.42/20 in series, 0.2 to 0.3 uA) once the node passes about 0.5 V, so the node snaps to
* vdd. The decision node rises only to about 0.7 V (the pair's tail sits on vcm), where XSR
* and XSF sink 1 to 2 uA: a 0.42/8 keeper (about 2 uA at ff_hot) held swr there and never let
* out rise on the slow ramp of cmp_dc (signoff sim of the first cut), so the keeper is weaker
XIRH irh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRP swrb swr irh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRN swrb swr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR1 swr swrb kr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR2 kr1 swrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFH ifh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFP swfb swf ifh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFN swfb swf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKF1 swf swfb kf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKF2 kf1 swfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* out: nand of the active-low switch nodes
XOP1 out swr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP2 out swf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON1 out swr on1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON2 on1 swf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated
Cw1 in vss 10f
Cw2 rise vss 3f
Cw3 fall vss 3f
Cw4 out vss 2f
Cw5 nf1 vss 1f
Cw6 nt1 vss 1f
Cw7 nt2 vss 1f
Cw8 np1 vss 1f
Cw9 pt1 vss 1f
Cw10 pt2 vss 1f
Cw11 pr1 vss 1f
Cw12 pr2 vss 1f
.ends wake_cmp
