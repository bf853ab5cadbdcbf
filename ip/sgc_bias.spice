* sgc_bias: bias bank, every output a ratio of I_u, the current drawn out of iref.
* tb_fall_cmp, after vss, is the comparator's second B tail.
.subckt sgc_bias iref trim_in2 trim_in1 trim_in0 trim_out2 trim_out1 trim_out0 iu1 iu2 iu3 iu4 iu5
+ tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out
+ ta_cmp tb_cmp ith vcm vcn vdd vss tb_fall_cmp

* all mirror devices W = 0.6: the kit's narrow-width shift (x1.9 here against W = 2)
* moves with corner, so one width for all keeps ratios over corners; ratios come from
* branch count and L. Units, I_u/4 each: pfet2 at L = 20 (gm/I ~13/V, 24 um2), nfet4 at
* L = 20 (gm/I ~14/V, 48 um2: iu sets every coefficient of its core). L values below
* are tuned at tt (stack offsets, V_SD of the loads)

* reference: pin diode, four unit branches
Xref1 iref iref vdd sgc_bias_pfet2 l=20
Xref2 iref iref vdd sgc_bias_pfet2 l=20
Xref3 iref iref vdd sgc_bias_pfet2 l=20
Xref4 iref iref vdd sgc_bias_pfet2 l=20
* nfet line feed, I_u/2
Xcopy1 nline iref vdd sgc_bias_pfet2 l=20
Xcopy2 nline iref vdd sgc_bias_pfet2 l=20

* nfet line, I_u/2: parts the pin from the tail line, so start-up has a copy of iref to
* compare the tail line with
Xnd1 nline nline vss sgc_bias_nfet4 l=20
Xnd2 nline nline vss sgc_bias_nfet4 l=20
* nfet line start-up: ~3.5 pF of nfet gates take ~120 us from I_u/2, so a short pfet on
* the pin line charges it until a copy of its diode carries a third of its current
Xnsense nready iref vdd sgc_bias_pfet6 l=20
Xncopy nready nline vss sgc_bias_nfet4 l=20
XNBOOST nboost iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNBOOSTS nline nready nboost vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* core references, I_u/4
Xiu1 iu1 nline vss sgc_bias_nfet4 l=20.021
Xiu2 iu2 nline vss sgc_bias_nfet4 l=20.021
Xiu3 iu3 nline vss sgc_bias_nfet4 l=20.021
Xiu4 iu4 nline vss sgc_bias_nfet4 l=20.021
Xiu5 iu5 nline vss sgc_bias_nfet4 l=20.021
* tail line feed, I_u/2
Xfeed1 pline nline vss sgc_bias_nfet4 l=20
Xfeed2 pline nline vss sgc_bias_nfet4 l=20

* tail line diode
Xpd1 pline pline vdd sgc_bias_pfet2 l=20
Xpd2 pline pline vdd sgc_bias_pfet2 l=20

* start-up: pull-down (~5 I_u) on the tail line while its copy is below 0.6 of the feed's.
* The sense lags the ramp, so it lets go at 100-102%; a 0.8 threshold let go at 113-118%
Xsense sense pline vdd sgc_bias_pfet2 l=20
Xthreshold sense nline vss sgc_bias_nfet7 l=19.048
XSUP start sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUN start sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULL pline start pdrop vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPULLS pdrop nline vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* vcm = vdd - V_SG(tail replica) - V_SG(pair replica), I_u/8. Tail replica: lvt diode in
* strong inversion (0.6/80) leaves tails >= 0.65 V at ss_cold and 0.36 V at ff_hot with
* vcm at 0.45 V (ss_cold); pair replica: a quarter of sgc_gm's pair at its density
XVA1 vtail vtail va1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVA2 va1 vtail va2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVA3 va2 vtail va3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVA4 va3 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVB vcm vcm vtail vtail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcm vcm nline vss sgc_bias_nfet8 l=20
* 4 pF: switch charge lands on vcm every phase
XCVCM1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCVCM2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* vcm pull-down: only I_u/8 pulls vcm down, and sgc_gm's cascode gates (~30 pF in the
* filter) kick it up ~0.3 V when the tails start, ~1 ms to recover at I_u/8. An unloaded
* copy of the replica (vref) and an lvt pair drive XSINK, limited to ~0.2 uA by XSINKL
XRA1 rtail rtail ra1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRA2 ra1 rtail ra2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRA3 ra2 rtail ra3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRA4 ra3 rtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRB vref vref rtail rtail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvref vref nline vss sgc_bias_nfet8 l=20
Xamptail amptail pline vdd sgc_bias_pfet4 l=20
XAM1 amd vcm amptail amptail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAM2 gsink vref amptail amptail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAM3 amd amd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAM4 gsink amd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSINK vcm gsink slim vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSINKL slim nline vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* vcn: long nfet diode at I_u/4, 0.65 V tt, 0.69 V ss_cold, 0.60 V ff_hot: centred in the
* window keeping sgc_gm's M3..M6 saturated from 2 to 55 nA a side (>= 51 mV over V_DSsat)
Xvcnfeed vcn pline vdd sgc_bias_pfet2 l=20
Xvcn vcn vcn vss sgc_bias_nfet4 l=20
* vcn start-up: ~2.5 pF of cascode gates take ~250 us from I_u/4, so a short pfet
* charges vcn (~5 I_u) until a copy of its diode carries a third of its current
Xvcnsense ready pline vdd sgc_bias_pfet6 l=20
Xvcncopy ready vcn vss sgc_bias_nfet5 l=20
XBOOST boost pline vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XBOOSTS vcn ready boost vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim line, I_u/10: legs below I_u/10 would need over eight series devices on the tail line
Xtrimfeed tline nline vss sgc_bias_nfet13 l=15.611
Xtd1 tline tline vdd sgc_bias_pfet2 l=20
Xtd2 tline tline vdd sgc_bias_pfet2 l=20
Xtd3 tline tline vdd sgc_bias_pfet2 l=20
Xtd4 tline tline vdd sgc_bias_pfet2 l=20

* tails, ratio to I_u
* tup1 0.5229
Xtup11 tup1 pline vdd sgc_bias_pfet2 l=19.093
Xtup12 tup1 pline vdd sgc_bias_pfet2 l=19.093
* tdn1 0.3571
Xtdn1 tdn1 pline vdd sgc_bias_pfet2 l=13.976
* ty1 0.169
Xty1 ty1 pline vdd sgc_bias_pfet3 l=19.729
* tup2 0.3571
Xtup2 tup2 pline vdd sgc_bias_pfet2 l=13.976
* tdn2 0.1998
Xtdn2 tdn2 pline vdd sgc_bias_pfet3 l=16.683
* ty2 0.523
Xty21 ty2 pline vdd sgc_bias_pfet2 l=19.09
Xty22 ty2 pline vdd sgc_bias_pfet2 l=19.09
* tup3 0.1998
Xtup3 tup3 pline vdd sgc_bias_pfet3 l=16.683
* tdn3 0.1478
Xtdn3 tdn3 pline vdd sgc_bias_pfet4 l=16.979
* ty3 0.602
Xty31 ty3 pline vdd sgc_bias_pfet2 l=16.581
Xty32 ty3 pline vdd sgc_bias_pfet2 l=16.581
* tup4 0.1478
Xtup4 tup4 pline vdd sgc_bias_pfet4 l=16.979
* tdn4 0.0974
Xtdn4 tdn4 pline vdd sgc_bias_pfet6 l=17.308
* ty4 2.74
Xty41 ty4 pline vdd sgc_bias_pfet2 l=14.562
Xty42 ty4 pline vdd sgc_bias_pfet2 l=14.562
Xty43 ty4 pline vdd sgc_bias_pfet2 l=14.562
Xty44 ty4 pline vdd sgc_bias_pfet2 l=14.562
Xty45 ty4 pline vdd sgc_bias_pfet2 l=14.562
Xty46 ty4 pline vdd sgc_bias_pfet2 l=14.562
Xty47 ty4 pline vdd sgc_bias_pfet2 l=14.562
Xty48 ty4 pline vdd sgc_bias_pfet2 l=14.562
* tup5 0.0974
Xtup5 tup5 pline vdd sgc_bias_pfet6 l=17.308
* tdn5 0.583
Xtdn51 tdn5 pline vdd sgc_bias_pfet2 l=17.123
Xtdn52 tdn5 pline vdd sgc_bias_pfet2 l=17.123
* ta_in 2.0
Xta_in1 ta_in pline vdd sgc_bias_pfet2 l=19.959
Xta_in2 ta_in pline vdd sgc_bias_pfet2 l=19.959
Xta_in3 ta_in pline vdd sgc_bias_pfet2 l=19.959
Xta_in4 ta_in pline vdd sgc_bias_pfet2 l=19.959
Xta_in5 ta_in pline vdd sgc_bias_pfet2 l=19.959
Xta_in6 ta_in pline vdd sgc_bias_pfet2 l=19.959
Xta_in7 ta_in pline vdd sgc_bias_pfet2 l=19.959
Xta_in8 ta_in pline vdd sgc_bias_pfet2 l=19.959
* tb_in 1.8, base, legs below
Xtb_in1 tb_in pline vdd sgc_bias_pfet2 l=16.614
Xtb_in2 tb_in pline vdd sgc_bias_pfet2 l=16.614
Xtb_in3 tb_in pline vdd sgc_bias_pfet2 l=16.614
Xtb_in4 tb_in pline vdd sgc_bias_pfet2 l=16.614
Xtb_in5 tb_in pline vdd sgc_bias_pfet2 l=16.614
Xtb_in6 tb_in pline vdd sgc_bias_pfet2 l=16.614
* ta_out 1.0
Xta_out1 ta_out pline vdd sgc_bias_pfet2 l=19.964
Xta_out2 ta_out pline vdd sgc_bias_pfet2 l=19.964
Xta_out3 ta_out pline vdd sgc_bias_pfet2 l=19.964
Xta_out4 ta_out pline vdd sgc_bias_pfet2 l=19.964
* tb_out 0.9, base, legs below
Xtb_out1 tb_out pline vdd sgc_bias_pfet2 l=16.619
Xtb_out2 tb_out pline vdd sgc_bias_pfet2 l=16.619
Xtb_out3 tb_out pline vdd sgc_bias_pfet2 l=16.619
* ta_cmp 1.0
Xta_cmp1 ta_cmp pline vdd sgc_bias_pfet2 l=19.964
Xta_cmp2 ta_cmp pline vdd sgc_bias_pfet2 l=19.964
Xta_cmp3 ta_cmp pline vdd sgc_bias_pfet2 l=19.964
Xta_cmp4 ta_cmp pline vdd sgc_bias_pfet2 l=19.964
* tb_cmp 0.5
Xtb_cmp1 tb_cmp pline vdd sgc_bias_pfet2 l=19.969
Xtb_cmp2 tb_cmp pline vdd sgc_bias_pfet2 l=19.969
* tb_fall_cmp 0.5
Xtb_fall_cmp1 tb_fall_cmp pline vdd sgc_bias_pfet2 l=19.969
Xtb_fall_cmp2 tb_fall_cmp pline vdd sgc_bias_pfet2 l=19.969
* ith 0.2
Xith ith pline vdd sgc_bias_pfet3 l=16.719

* trim legs through series pfet switches, on while the bit is high; code 4 = 1.000
* trim_in0: 0.05 I_u
Xleg_in0_1 leg_in0 tline vdd sgc_bias_pfet2 l=20
Xleg_in0_2 leg_in0 tline vdd sgc_bias_pfet2 l=20
XSW_in0 tb_in trimb_in0 leg_in0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_in0 trimb_in0 trim_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_in0 trimb_in0 trim_in0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim_in1: 0.1 I_u
Xleg_in1 leg_in1 pline vdd sgc_bias_pfet6 l=17.222
XSW_in1 tb_in trimb_in1 leg_in1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_in1 trimb_in1 trim_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_in1 trimb_in1 trim_in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim_in2: 0.2 I_u
Xleg_in2 leg_in2 pline vdd sgc_bias_pfet3 l=16.801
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
Xleg_out2 leg_out2 pline vdd sgc_bias_pfet6 l=16.999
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

* 7 series nfet, W = 0.6, L = l each
.subckt sgc_bias_nfet7 d g vss l=20
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 s4 g s3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM5 s5 g s4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM6 s6 g s5 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM7 d g s6 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_nfet7

* 8 series nfet, W = 0.6, L = l each
.subckt sgc_bias_nfet8 d g vss l=20
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 s4 g s3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM5 s5 g s4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM6 s6 g s5 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM7 s7 g s6 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM8 d g s7 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_nfet8

* 13 series nfet, W = 0.6, L = l each
.subckt sgc_bias_nfet13 d g vss l=20
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 s2 g s1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 s3 g s2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 s4 g s3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM5 s5 g s4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM6 s6 g s5 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM7 s7 g s6 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM8 s8 g s7 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM9 s9 g s8 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM10 s10 g s9 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM11 s11 g s10 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM12 s12 g s11 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
XM13 d g s12 vss sky130_fd_pr__nfet_01v8 w=0.6 l={l} ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sgc_bias_nfet13
