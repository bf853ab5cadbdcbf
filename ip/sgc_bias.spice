* sgc_bias: bias bank. Every output is a count of identical units, 0.6/20 pfet sources and
* 0.6/20 nfet sinks: an array of n units is one kit instance with mult=n m=n (ngspice
* multiplies it exactly, and the kit's mismatch divides by sqrt(l*w*mult), so the array
* has the spread of n units). A fraction n/k of I0 = I_u/8 = 5 nA is n units on line lk,
* whose diode is 2k units fed by 2 units of n1: every ratio is a ratio of counts (a series
* stack does not divide its current by its length, and the kit's L ends at 20.2 um).
* Every unit sits under an lvt cascode, all in the kit's top W bin and scaled by the W law
* (0.22 + 10.5 um per I0 pfet, 0.22 + 3.5 nfet), so one density and one V_SD for every unit
* (cascodes in mixed bins put 0.1 to 0.3% between outputs of one line): pfet cascodes on
* vpc, nfet cascodes on n1, whose diode is self-cascoded the same way.
* Units 0.6 wide: 0.42 fails the model's check at ss. iref: I_u drawn out of the pin.
.subckt sgc_bias iref trim_in2 trim_in1 trim_in0 trim_out2 trim_out1 trim_out0 iu1 iu2 iu3 iu4 iu5
+ tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out
+ ta_cmp tb_cmp ith vcm vcn vdd vss tb_fall_cmp

* pin diode: line l1 is the pin, iref (I0 a unit): 8 units, cascoded like every output on l1
Xpin m_pin iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XCpin iref vpc m_pin vdd sky130_fd_pr__pfet_01v8_lvt w=84.22 l=0.5 ad=24.42 as=24.42 pd=169 ps=169
* vpc: vdd less one lvt 0.6/20 at I0; leaves the units ~0.2 V of V_SD
Xvpcn vpc n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xvpcp vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* nfet line n1, I0 a unit: 4 l1 units into a 4-unit diode, self-cascoded (the cascode's
* gate on n1 too), so n1 also biases every nfet cascode
Xn1f m_n1f iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
XCn1f n1 vpc m_n1f vdd sky130_fd_pr__pfet_01v8_lvt w=42.22 l=0.5 ad=12.24 as=12.24 pd=85.02 ps=85.02
Xn1d m_n1d n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
XCn1d n1 n1 m_n1d vss sky130_fd_pr__nfet_01v8_lvt w=14.22 l=0.5 ad=4.124 as=4.124 pd=29.02 ps=29.02

* pfet lines lk, I0/k a unit: 2 n1 units into a 2k-unit diode
Xl3f m_l3f n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCl3f l3 n1 m_l3f vss sky130_fd_pr__nfet_01v8_lvt w=7.22 l=0.5 ad=2.094 as=2.094 pd=15.02 ps=15.02
Xl3d m_l3d l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=6 m=6
XCl3d l3 vpc m_l3d vdd sky130_fd_pr__pfet_01v8_lvt w=21.22 l=0.5 ad=6.154 as=6.154 pd=43.02 ps=43.02
Xl4f m_l4f n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCl4f l4 n1 m_l4f vss sky130_fd_pr__nfet_01v8_lvt w=7.22 l=0.5 ad=2.094 as=2.094 pd=15.02 ps=15.02
Xl4d m_l4d l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XCl4d l4 vpc m_l4d vdd sky130_fd_pr__pfet_01v8_lvt w=21.22 l=0.5 ad=6.154 as=6.154 pd=43.02 ps=43.02
Xl5f m_l5f n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCl5f l5 n1 m_l5f vss sky130_fd_pr__nfet_01v8_lvt w=7.22 l=0.5 ad=2.094 as=2.094 pd=15.02 ps=15.02
Xl5d m_l5d l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=10 m=10
XCl5d l5 vpc m_l5d vdd sky130_fd_pr__pfet_01v8_lvt w=21.22 l=0.5 ad=6.154 as=6.154 pd=43.02 ps=43.02

* tails, sources: n/k of I0 as n units on lk, one cascode an output
* tup1: 11/3
Xtup1_l3 m_tup1 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=11 m=11
XCtup1 tup1 vpc m_tup1 vdd sky130_fd_pr__pfet_01v8_lvt w=38.72 l=0.5 ad=11.23 as=11.23 pd=78.02 ps=78.02
* tdn1: 13/5
Xtdn1_l5 m_tdn1 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=13 m=13
XCtdn1 tdn1 vpc m_tdn1 vdd sky130_fd_pr__pfet_01v8_lvt w=27.52 l=0.5 ad=7.981 as=7.981 pd=55.62 ps=55.62
* tup2: 11/4
Xtup2_l4 m_tup2 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=11 m=11
XCtup2 tup2 vpc m_tup2 vdd sky130_fd_pr__pfet_01v8_lvt w=29.095 l=0.5 ad=8.438 as=8.438 pd=58.77 ps=58.77
* tdn2: 8/5
Xtdn2_l5 m_tdn2 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XCtdn2 tdn2 vpc m_tdn2 vdd sky130_fd_pr__pfet_01v8_lvt w=17.02 l=0.5 ad=4.936 as=4.936 pd=34.62 ps=34.62
* tup3: 6/5
Xtup3_l5 m_tup3 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=6 m=6
XCtup3 tup3 vpc m_tup3 vdd sky130_fd_pr__pfet_01v8_lvt w=12.82 l=0.5 ad=3.718 as=3.718 pd=26.22 ps=26.22
* tdn3: 7/5
Xtdn3_l5 m_tdn3 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=7 m=7
XCtdn3 tdn3 vpc m_tdn3 vdd sky130_fd_pr__pfet_01v8_lvt w=14.92 l=0.5 ad=4.327 as=4.327 pd=30.42 ps=30.42
* tup4: 3/4
Xtup4_l4 m_tup4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=3 m=3
XCtup4 tup4 vpc m_tup4 vdd sky130_fd_pr__pfet_01v8_lvt w=8.095 l=0.5 ad=2.348 as=2.348 pd=16.77 ps=16.77
* tdn4: 2/3
Xtdn4_l3 m_tdn4 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCtdn4 tdn4 vpc m_tdn4 vdd sky130_fd_pr__pfet_01v8_lvt w=7.22 l=0.5 ad=2.094 as=2.094 pd=15.02 ps=15.02
* tup5: 4/5
Xtup5_l5 m_tup5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
XCtup5 tup5 vpc m_tup5 vdd sky130_fd_pr__pfet_01v8_lvt w=8.62 l=0.5 ad=2.5 as=2.5 pd=17.82 ps=17.82
* tdn5: 5/3
Xtdn5_l3 m_tdn5 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=5 m=5
XCtdn5 tdn5 vpc m_tdn5 vdd sky130_fd_pr__pfet_01v8_lvt w=17.72 l=0.5 ad=5.139 as=5.139 pd=36.02 ps=36.02
* ty1: 2/3
Xty1_l3 m_ty1 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCty1 ty1 vpc m_ty1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.22 l=0.5 ad=2.094 as=2.094 pd=15.02 ps=15.02
* ty2: 7/3
Xty2_l3 m_ty2 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=7 m=7
XCty2 ty2 vpc m_ty2 vdd sky130_fd_pr__pfet_01v8_lvt w=24.72 l=0.5 ad=7.169 as=7.169 pd=50.02 ps=50.02
* ty3: 2/1
Xty3_l1 m_ty3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCty3 ty3 vpc m_ty3 vdd sky130_fd_pr__pfet_01v8_lvt w=21.22 l=0.5 ad=6.154 as=6.154 pd=43.02 ps=43.02
* ty4: 31/4
Xty4_l4 m_ty4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=31 m=31
XCty4 ty4 vpc m_ty4 vdd sky130_fd_pr__pfet_01v8_lvt w=81.595 l=0.5 ad=23.66 as=23.66 pd=163.8 ps=163.8
* ith: 8/5
Xith_l5 m_ith l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XCith ith vpc m_ith vdd sky130_fd_pr__pfet_01v8_lvt w=17.02 l=0.5 ad=4.936 as=4.936 pd=34.62 ps=34.62
* ta_in: 16/1
Xta_in_l1 m_ta_in iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16
XCta_in ta_in vpc m_ta_in vdd sky130_fd_pr__pfet_01v8_lvt w=84.22 l=0.5 ad=24.42 as=24.42 pd=169 ps=169 mult=2 m=2
* ta_cmp: 8/1
Xta_cmp_l1 m_ta_cmp iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XCta_cmp ta_cmp vpc m_ta_cmp vdd sky130_fd_pr__pfet_01v8_lvt w=84.22 l=0.5 ad=24.42 as=24.42 pd=169 ps=169
* tb_cmp: 4/1
Xtb_cmp_l1 m_tb_cmp iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
XCtb_cmp tb_cmp vpc m_tb_cmp vdd sky130_fd_pr__pfet_01v8_lvt w=42.22 l=0.5 ad=12.24 as=12.24 pd=85.02 ps=85.02
* tb_fall_cmp: 4/1
Xtb_fall_cmp_l1 m_tb_fall_cmp iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
XCtb_fall_cmp tb_fall_cmp vpc m_tb_fall_cmp vdd sky130_fd_pr__pfet_01v8_lvt w=42.22 l=0.5 ad=12.24 as=12.24 pd=85.02 ps=85.02
* ta_out: 11/2 = 5 + 2/4
Xta_out_l1 m_ta_out iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=5 m=5
Xta_out_l4 m_ta_out l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCta_out ta_out vpc m_ta_out vdd sky130_fd_pr__pfet_01v8_lvt w=57.97 l=0.5 ad=16.81 as=16.81 pd=116.5 ps=116.5
* tb_in: base 14 + 1/5, legs below (code 4 = 16 exact)
Xtb_in_l1 m_tb_in iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=14 m=14
Xtb_in_l5 m_tb_in l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCtb_in tb_in vpc m_tb_in vdd sky130_fd_pr__pfet_01v8_lvt w=74.77 l=0.5 ad=21.68 as=21.68 pd=150.1 ps=150.1 mult=2 m=2
* tb_out: base 8.5 = 8 + 2/4, legs below (code 4 = 19/2 exact)
Xtb_out_l1 m_tb_out iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
Xtb_out_l4 m_tb_out l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCtb_out tb_out vpc m_tb_out vdd sky130_fd_pr__pfet_01v8_lvt w=89.47 l=0.5 ad=25.95 as=25.95 pd=179.5 ps=179.5

* trim legs: leg -> cascode -> tb while its bit is high. A bit low opens the dump, which
* pulls m_ low, and lifts the cascode's gate from vpc to vdd. The gate must move too: at
* ss_cold the tail sits ~0.33 V above vpc, so with its gate on vpc an off leg's cascode
* conducts backwards from tb into the dump (3 nA of tb_in's 81 at code 4, doc/failures.md)
* in legs 9/8 of 0.025 x 16: at a fixed pair width the in-cell's gain follows tb_in as about
* its 0.89th power (0.897 at tt, 0.880 at ss_cold, iocell), so legs of exactly 2.5% of the
* tail stepped the gain by 2.24% (doc/failures.md). The out legs' 1/4 units are already 5% over.
* leg_in0: 9/20 = 1/4 + 1/5
Xleg_in0_l4 m_leg_in0 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xleg_in0_l5 m_leg_in0 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCleg_in0 tb_in g_leg_in0 m_leg_in0 vdd sky130_fd_pr__pfet_01v8_lvt w=7.01 l=0.5 ad=2.033 as=2.033 pd=14.6 ps=14.6
XDleg_in0 m_leg_in0 trim_in0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSleg_in0 g_leg_in0 trim_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPleg_in0 g_leg_in0 trim_in0b vpc vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNinv_in0 trim_in0b trim_in0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv_in0 trim_in0b trim_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg_in1: 9/10 = 2/4 + 2/5
Xleg_in1_l4 m_leg_in1 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
Xleg_in1_l5 m_leg_in1 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCleg_in1 tb_in g_leg_in1 m_leg_in1 vdd sky130_fd_pr__pfet_01v8_lvt w=9.67 l=0.5 ad=2.804 as=2.804 pd=19.92 ps=19.92
XDleg_in1 m_leg_in1 trim_in1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSleg_in1 g_leg_in1 trim_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPleg_in1 g_leg_in1 trim_in1b vpc vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNinv_in1 trim_in1b trim_in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv_in1 trim_in1b trim_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg_in2: 9/5 = 1 + 4/5
Xleg_in2_l1 m_leg_in2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xleg_in2_l5 m_leg_in2 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
XCleg_in2 tb_in g_leg_in2 m_leg_in2 vdd sky130_fd_pr__pfet_01v8_lvt w=19.12 l=0.5 ad=5.545 as=5.545 pd=38.82 ps=38.82
XDleg_in2 m_leg_in2 trim_in2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSleg_in2 g_leg_in2 trim_in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPleg_in2 g_leg_in2 trim_in2b vpc vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNinv_in2 trim_in2b trim_in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv_in2 trim_in2b trim_in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg_out0: 1/4 (0.2375 wanted)
Xleg_out0 m_leg_out0 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCleg_out0 tb_out g_leg_out0 m_leg_out0 vdd sky130_fd_pr__pfet_01v8_lvt w=7.01 l=0.5 ad=2.033 as=2.033 pd=14.6 ps=14.6
XDleg_out0 m_leg_out0 trim_out0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSleg_out0 g_leg_out0 trim_out0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPleg_out0 g_leg_out0 trim_out0b vpc vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNinv_out0 trim_out0b trim_out0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv_out0 trim_out0b trim_out0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg_out1: 2/4 (0.475)
Xleg_out1 m_leg_out1 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XCleg_out1 tb_out g_leg_out1 m_leg_out1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.01 l=0.5 ad=2.033 as=2.033 pd=14.6 ps=14.6
XDleg_out1 m_leg_out1 trim_out1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSleg_out1 g_leg_out1 trim_out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPleg_out1 g_leg_out1 trim_out1b vpc vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNinv_out1 trim_out1b trim_out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv_out1 trim_out1b trim_out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg_out2: 1 (0.95)
Xleg_out2 m_leg_out2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCleg_out2 tb_out g_leg_out2 m_leg_out2 vdd sky130_fd_pr__pfet_01v8_lvt w=10.72 l=0.5 ad=3.109 as=3.109 pd=22.02 ps=22.02
XDleg_out2 m_leg_out2 trim_out2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSleg_out2 g_leg_out2 trim_out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPleg_out2 g_leg_out2 trim_out2b vpc vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNinv_out2 trim_out2b trim_out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv_out2 trim_out2b trim_out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core references, sinks: the core's whole current, m units of I0 on n1
Xiu1 m_iu1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=7 m=7
XCiu1 iu1 n1 m_iu1 vss sky130_fd_pr__nfet_01v8_lvt w=24.72 l=0.5 ad=7.169 as=7.169 pd=50.02 ps=50.02
Xiu2 m_iu2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XCiu2 iu2 n1 m_iu2 vss sky130_fd_pr__nfet_01v8_lvt w=28.22 l=0.5 ad=8.184 as=8.184 pd=57.02 ps=57.02
Xiu3 m_iu3 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=6 m=6
XCiu3 iu3 n1 m_iu3 vss sky130_fd_pr__nfet_01v8_lvt w=21.22 l=0.5 ad=6.154 as=6.154 pd=43.02 ps=43.02
Xiu4 m_iu4 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XCiu4 iu4 n1 m_iu4 vss sky130_fd_pr__nfet_01v8_lvt w=28.22 l=0.5 ad=8.184 as=8.184 pd=57.02 ps=57.02
Xiu5 m_iu5 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=7 m=7
XCiu5 iu5 n1 m_iu5 vss sky130_fd_pr__nfet_01v8_lvt w=24.72 l=0.5 ad=7.169 as=7.169 pd=50.02 ps=50.02

* vcn: copy of sgc_gm's load (cascode over its four-device stack) at 2 I0 with both
* gates on vcn; the feed needs no cascode (1% of current is 0.3 mV here)
Xvcnf vcn iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XVN5 vcn vcn vn1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XVNa vn1 vcn vn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVNb vn2 vcn vn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVNc vn3 vcn vn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVNd vn4 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* vcm: the level of every summing node, pair gate and output. Window: at least ~0.16 V over
* the load cascodes' sources (~0.2 V), and low enough that a tail at vcm + V_SG(pair) leaves
* the bank's outputs 0.3 V (at 0.25 V they run 0.2% low): at ss_cold, 1.62 V, that is 0.36 to
* 0.47 V. vr is the V_GS of twelve parallel copies of the load's stack under a self-gated
* cascode at 4 I0, in moderate inversion, where process and temperature pull least:
* vcm ~0.45 V at tt, 0.50 at ss_cold, 0.39 at ff_hot (dev op). Dn (two in parallel, 8 I0)
* and Dp (4 I0) shift vr up and down by one V_GS; Mn (one Dn) and Mp (one Dp) put vr back
* on vcm as a push-pull follower, 20 nA quiescent, that drives the ~50 pF of cascode gates
* from either rail
Xgnf gn iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
XDn gn gn vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
XVR5 vr vr vr1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XVRa vr1 vr vr2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=12 m=12
XVRb vr2 vr vr3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=12 m=12
XVRc vr3 vr vr4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=12 m=12
XVRd vr4 vr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=12 m=12
* wells on sources: no body effect between Dp and Mp
XDp gp gp vr vr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgps gp n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
XMn vdd gn vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp vss gp vcm vcm sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up: pulls that act only toward the working point and only while a line's sense
* unit carries less than a count from the line it derives from (every line is a diode fed
* by counts from iref, so there is one state; the pulls are for speed).
* sn high while 2 n1 units sink less than one l1 unit: n1 follows sn up, and vpc (~5 pF of
* cascode gates, one unit to pull it) is pulled down; a low vpc only costs cascode headroom
Xsnp sn iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsnn sn n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
XPUN1 vdd sn n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDPC vpc sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sv high while one lvt 0.6/20 on vcn sinks less than one l1 unit (at the working point it
* sinks ~8 I0, so it trips ~75 mV below vcn): vcn follows sv up
Xsvp sv iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsvn sv vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPUVN vdd sv vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sp low while 8 l5 units source less than one n1 unit sinks (l5 is the most loaded
* line): lvt pfets on sp pull l3, l4, l5 down until it trips (no inverter: nfet pulls on
* its output leaked 0.03% of a line at ff_hot)
Xspp sp l5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
Xspn sp n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPD3 vss sp l3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4 vss sp l4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5 vss sp l5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated: the lines run along the ladder
Cw1 l5 vss 200f
Cw2 iref vss 100f
Cw3 n1 vss 100f
Cw4 l3 vss 100f
Cw5 l4 vss 100f
.ends sgc_bias
