* sgc_ladder: the chopped fifth-order gauss1 ladder, z[k+1] = -(I+A) z[k] + (-1)^(k+1) B u[k],
* y[k] = (-1)^k C z[k], with the tail counts of design/abc.tcl (units of I_u/8: cores 7, 8, 6,
* 8, 7; output gain 19/11). Core i's up tap feeds state i-1, its dn tap state i+1; core 1's up
* tap returns a11 to its own input; core 5's dn tap is its y tap, crossed for the negative c5.
* Every pair is W = 0.22 + 10.5 n um for a tail of n units, so all run at one current density.
* iin: input current, into the in-cell; iout: output current, sourced into the next stage near vcm
.subckt sgc_ladder iin iout p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb ch_in ch_out
+ iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out vcm vcn vdd vss
* in-cell, 16 units each side, gain 1
Xin iin s1 ch_in vcm vcn ta_in tb_in vdd vss sgc_iocell wa=84.22 wb=84.22

* cores: the five sizes of ip/sgc_cores.spice (wa for m units; taps up, dn, y for a11 11/3,
* dn 13/5 8/5 7/5 2/3, up 11/4 6/5 3/4 4/5, y 2/3 7/3 2 31/4 5/3), each drawn as its own cell
X1 s1 s1 s1 s2 ysum p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu1 vcm vcn tup1 tdn1 ty1 vdd vss
+ sgc_core1
X2 s2 s2 s1 s3 ysum p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd vss
+ sgc_core2
X3 s3 s3 s2 s4 ysum p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu3 vcm vcn tup3 tdn3 ty3 vdd vss
+ sgc_core3
X4 s4 s4 s3 s5 ysum p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu4 vcm vcn tup4 tdn4 ty4 vdd vss
+ sgc_core4
* core 5: no y tap tail, its dead tap is parked on vss
X5 s5 s5 s4 ysum vss p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu5 vcm vcn tup5 tdn5 vss vdd vss
+ sgc_core5

* out-cell, 11/2 and 19/2 units: gain 19/11, so the y taps keep their counts in range
Xout ysum iout ch_out vcm vcn ta_out tb_out vdd vss sgc_iocell wa=29.095 wb=50.095

* wire loads, estimated: the summing nodes run across the ladder
Cw1 s1 vss 20f
Cw2 s2 vss 20f
Cw3 s3 vss 20f
Cw4 s4 vss 20f
Cw5 s5 vss 20f
Cw6 ysum vss 40f
.ends sgc_ladder
