* sgc_bias: bias bank, every output a ratio of I_u, the current drawn out of iref.
* tb_fall_cmp, after vss, is the comparator's second B tail.
.subckt sgc_bias iref trim_in2 trim_in1 trim_in0 trim_out2 trim_out1 trim_out0 iu1 iu2 iu3 iu4 iu5
+ tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out
+ ta_cmp tb_cmp ith vcm vcn vdd vss tb_fall_cmp

* all mirror devices W = 0.6: the kit's narrow-width shift (x1.9 here against W = 2)
* moves with corner, so one width for all keeps ratios over corners; ratios come from
* branch count and L. Unit branch: pfet2 at L = 20, I_u/4, gm/I ~13/V, 24 um2.
* L values below are tuned at tt (stack offsets, V_SD of the loads)

* reference: pin diode, four unit branches
Xref1 iref iref vdd sgc_bias_pfet2 l=20
Xref2 iref iref vdd sgc_bias_pfet2 l=20
Xref3 iref iref vdd sgc_bias_pfet2 l=20
Xref4 iref iref vdd sgc_bias_pfet2 l=20
* nfet line feed, I_u/2
Xcopy1 nline iref vdd sgc_bias_pfet2 l=20
Xcopy2 nline iref vdd sgc_bias_pfet2 l=20

* nfet line, I_u/2: parts the pin from the tail line, so start-up has a copy of iref to
* compare the tail line with; unit nbranch nfet2 L = 20, I_u/4, gm/I ~17/V
Xnd1 nline nline vss sgc_bias_nfet2 l=20
Xnd2 nline nline vss sgc_bias_nfet2 l=20
* core references, I_u/4
Xiu1 iu1 nline vss sgc_bias_nfet2 l=20.056
Xiu2 iu2 nline vss sgc_bias_nfet2 l=20.056
Xiu3 iu3 nline vss sgc_bias_nfet2 l=20.056
Xiu4 iu4 nline vss sgc_bias_nfet2 l=20.056
Xiu5 iu5 nline vss sgc_bias_nfet2 l=20.056
* tail line feed, I_u/2
Xfeed1 pline nline vss sgc_bias_nfet2 l=20
Xfeed2 pline nline vss sgc_bias_nfet2 l=20

* tail line diode
Xpd1 pline pline vdd sgc_bias_pfet2 l=19.936
Xpd2 pline pline vdd sgc_bias_pfet2 l=19.936

* start-up: pull-down (~5 I_u) on the tail line while its copy is below 0.6 of the feed's.
* The sense lags the ramp, so it lets go at 100-102%; a 0.8 threshold let go at 113-118%
Xsense sense pline vdd sgc_bias_pfet2 l=20
Xthreshold sense nline vss sgc_bias_nfet4 l=16.75
XSUP start sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUN start sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULL pline start pdrop vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPULLS pdrop nline vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* vcm: replica of sgc_gm's load-mirror input (M3 under M5) at I_u/2, one side of a unit
* cell, so vcm = d1 of a unit transconductor and both pair drains see one V_DS; tails sit
* at vcm + 0.35 to 0.45 V. Output resistance ~1.7 MOhm (1/gm at 20 nA)
Xvcmfeed1 vcm pline vdd sgc_bias_pfet2 l=20
Xvcmfeed2 vcm pline vdd sgc_bias_pfet2 l=20
XVC vcm vcn vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVD vr vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 pF: switch charge lands on vcm every phase (2 pF left 3 mV of ripple)
XCVCM1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCVCM2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* vcm start-up: ~10 pF of gates and cap from I_u/2 take ~200 us, so a short pfet charges
* vcm (~5 I_u) until a copy of the replica's lower device sinks its I_u/12 sense, ~60 mV
* below the final value
Xvcmsense vready pline vdd sgc_bias_pfet6 l=20
XVS vready vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBOOST vboost pline vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVBOOSTS vcm vready vboost vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* vcn: long nfet diode at I_u/4, 0.65 V tt, 0.69 V ss_cold, 0.60 V ff_hot: the window
* keeping sgc_gm's M3..M6 saturated from 2 to 62 nA a side
Xvcnfeed vcn pline vdd sgc_bias_pfet2 l=20
Xvcn vcn vcn vss sgc_bias_nfet4 l=20
* vcn start-up: ~2.5 pF of cascode gates take ~250 us from I_u/4, so a short pfet
* charges vcn (~10 I_u) until a copy of its diode carries a third of its current
Xvcnsense ready pline vdd sgc_bias_pfet6 l=20
Xvcncopy ready vcn vss sgc_bias_nfet5 l=20
XBOOST boost pline vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XBOOSTS vcn ready boost vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim line, I_u/10: legs below I_u/10 would need over eight series devices on the tail line
Xtrimfeed tline nline vss sgc_bias_nfet5 l=20
Xtd1 tline tline vdd sgc_bias_pfet2 l=20
Xtd2 tline tline vdd sgc_bias_pfet2 l=20
Xtd3 tline tline vdd sgc_bias_pfet2 l=20
Xtd4 tline tline vdd sgc_bias_pfet2 l=20

* tails, ratio to I_u, pre-compensated for sgc_gm's gain against tail current;
* pfet L stays <= 20 (the kit's last bin)
* tup1 0.4973
Xtup11 tup1 pline vdd sgc_bias_pfet3 l=13.414
Xtup12 tup1 pline vdd sgc_bias_pfet3 l=13.414
* tdn1 0.3302
Xtdn1 tdn1 pline vdd sgc_bias_pfet2 l=15.143
* ty1 0.1548
Xty1 ty1 pline vdd sgc_bias_pfet4 l=16.224
* tup2 0.3302
Xtup2 tup2 pline vdd sgc_bias_pfet2 l=15.143
* tdn2 0.1778
Xtdn2 tdn2 pline vdd sgc_bias_pfet3 l=18.773
* ty2 0.5171
Xty21 ty2 pline vdd sgc_bias_pfet2 l=19.342
Xty22 ty2 pline vdd sgc_bias_pfet2 l=19.342
* tup3 0.1778
Xtup3 tup3 pline vdd sgc_bias_pfet3 l=18.773
* tdn3 0.1292
Xtdn3 tdn3 pline vdd sgc_bias_pfet4 l=19.444
* ty3 0.6016
Xty31 ty3 pline vdd sgc_bias_pfet2 l=16.622
Xty32 ty3 pline vdd sgc_bias_pfet2 l=16.622
* tup4 0.1292
Xtup4 tup4 pline vdd sgc_bias_pfet4 l=19.444
* tdn4 0.0833
Xtdn4 tdn4 pline vdd sgc_bias_pfet7 l=17.410
* ty4 3.0804
Xty41 ty4 pline vdd sgc_bias_pfet2 l=12.974
Xty42 ty4 pline vdd sgc_bias_pfet2 l=12.974
Xty43 ty4 pline vdd sgc_bias_pfet2 l=12.974
Xty44 ty4 pline vdd sgc_bias_pfet2 l=12.974
Xty45 ty4 pline vdd sgc_bias_pfet2 l=12.974
Xty46 ty4 pline vdd sgc_bias_pfet2 l=12.974
Xty47 ty4 pline vdd sgc_bias_pfet2 l=12.974
Xty48 ty4 pline vdd sgc_bias_pfet2 l=12.974
* tup5 0.0833
Xtup5 tup5 pline vdd sgc_bias_pfet7 l=17.410
* tdn5 0.5812
Xtdn51 tdn5 pline vdd sgc_bias_pfet2 l=17.206
Xtdn52 tdn5 pline vdd sgc_bias_pfet2 l=17.206
* ta_in 2.0
Xta_in1 ta_in pline vdd sgc_bias_pfet2 l=20
Xta_in2 ta_in pline vdd sgc_bias_pfet2 l=20
Xta_in3 ta_in pline vdd sgc_bias_pfet2 l=20
Xta_in4 ta_in pline vdd sgc_bias_pfet2 l=20
Xta_in5 ta_in pline vdd sgc_bias_pfet2 l=20
Xta_in6 ta_in pline vdd sgc_bias_pfet2 l=20
Xta_in7 ta_in pline vdd sgc_bias_pfet2 l=20
Xta_in8 ta_in pline vdd sgc_bias_pfet2 l=20
* tb_in 1.8, base, legs below
Xtb_in1 tb_in pline vdd sgc_bias_pfet2 l=16.656
Xtb_in2 tb_in pline vdd sgc_bias_pfet2 l=16.656
Xtb_in3 tb_in pline vdd sgc_bias_pfet2 l=16.656
Xtb_in4 tb_in pline vdd sgc_bias_pfet2 l=16.656
Xtb_in5 tb_in pline vdd sgc_bias_pfet2 l=16.656
Xtb_in6 tb_in pline vdd sgc_bias_pfet2 l=16.656
* ta_out 1.0
Xta_out1 ta_out pline vdd sgc_bias_pfet2 l=20
Xta_out2 ta_out pline vdd sgc_bias_pfet2 l=20
Xta_out3 ta_out pline vdd sgc_bias_pfet2 l=20
Xta_out4 ta_out pline vdd sgc_bias_pfet2 l=20
* tb_out 0.9, base, legs below
Xtb_out1 tb_out pline vdd sgc_bias_pfet2 l=16.654
Xtb_out2 tb_out pline vdd sgc_bias_pfet2 l=16.654
Xtb_out3 tb_out pline vdd sgc_bias_pfet2 l=16.654
* ta_cmp 1.0
Xta_cmp1 ta_cmp pline vdd sgc_bias_pfet2 l=20
Xta_cmp2 ta_cmp pline vdd sgc_bias_pfet2 l=20
Xta_cmp3 ta_cmp pline vdd sgc_bias_pfet2 l=20
Xta_cmp4 ta_cmp pline vdd sgc_bias_pfet2 l=20
* tb_cmp 0.5
Xtb_cmp1 tb_cmp pline vdd sgc_bias_pfet2 l=20
Xtb_cmp2 tb_cmp pline vdd sgc_bias_pfet2 l=20
* tb_fall_cmp 0.5
Xtb_fall_cmp1 tb_fall_cmp pline vdd sgc_bias_pfet2 l=20
Xtb_fall_cmp2 tb_fall_cmp pline vdd sgc_bias_pfet2 l=20
* ith 0.2
Xith ith pline vdd sgc_bias_pfet3 l=16.703

* trim legs through series pfet switches, on while the bit is high; code 4 = 1.000
* trim_in0: 0.05 I_u
Xleg_in0_1 leg_in0 tline vdd sgc_bias_pfet2 l=20
Xleg_in0_2 leg_in0 tline vdd sgc_bias_pfet2 l=20
XSW_in0 tb_in trimb_in0 leg_in0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_in0 trimb_in0 trim_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_in0 trimb_in0 trim_in0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim_in1: 0.1 I_u
Xleg_in1 leg_in1 pline vdd sgc_bias_pfet6 l=16.667
XSW_in1 tb_in trimb_in1 leg_in1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_in1 trimb_in1 trim_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_in1 trimb_in1 trim_in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim_in2: 0.2 I_u
Xleg_in2 leg_in2 pline vdd sgc_bias_pfet3 l=16.716
XSW_in2 tb_in trimb_in2 leg_in2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_in2 trimb_in2 trim_in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_in2 trimb_in2 trim_in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim_out0: 0.025 I_u
Xleg_out0_1 leg_out0 tline vdd sgc_bias_pfet2 l=20
XSW_out0 tb_out trimb_out0 leg_out0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_out0 trimb_out0 trim_out0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_out0 trimb_out0 trim_out0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim_out1: 0.05 I_u
Xleg_out1_1 leg_out1 tline vdd sgc_bias_pfet2 l=20
Xleg_out1_2 leg_out1 tline vdd sgc_bias_pfet2 l=20
XSW_out1 tb_out trimb_out1 leg_out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_out1 trimb_out1 trim_out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_out1 trimb_out1 trim_out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim_out2: 0.1 I_u
Xleg_out2 leg_out2 pline vdd sgc_bias_pfet6 l=16.953
XSW_out2 tb_out trimb_out2 leg_out2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_out2 trimb_out2 trim_out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_out2 trimb_out2 trim_out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated: the tail line runs along the ladder
Cw1 pline vss 200f
Cw2 nline vss 100f
Cw3 iref vss 20f
.ends sgc_bias

* 2 series pfet, W = 0.6, L = l each
.subckt sgc_bias_pfet2 d g vdd l=20
XM1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 d g s1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_pfet2

* 3 series pfet, W = 0.6, L = l each
.subckt sgc_bias_pfet3 d g vdd l=20
XM1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 d g s2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_pfet3

* 4 series pfet, W = 0.6, L = l each
.subckt sgc_bias_pfet4 d g vdd l=20
XM1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 d g s3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_pfet4

* 6 series pfet, W = 0.6, L = l each
.subckt sgc_bias_pfet6 d g vdd l=20
XM1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 s4 g s3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM5 s5 g s4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM6 d g s5 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_pfet6

* 7 series pfet, W = 0.6, L = l each
.subckt sgc_bias_pfet7 d g vdd l=20
XM1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 s4 g s3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM5 s5 g s4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM6 s6 g s5 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM7 d g s6 vdd sky130_fd_pr__pfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_pfet7

* 2 series nfet, W = 0.6, L = l each
.subckt sgc_bias_nfet2 d g vss l=20
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 d g s1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_nfet2

* 3 series nfet, W = 0.6, L = l each
.subckt sgc_bias_nfet3 d g vss l=20
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 d g s2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_nfet3

* 4 series nfet, W = 0.6, L = l each
.subckt sgc_bias_nfet4 d g vss l=20
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 d g s3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_nfet4

* 5 series nfet, W = 0.6, L = l each
.subckt sgc_bias_nfet5 d g vss l=20
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 s4 g s3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM5 d g s4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_nfet5
