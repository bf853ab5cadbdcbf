* bench fixture: the bias bank with its reference (1 GOhm source, rising with the supply from
* i0) and trims at mid-scale code 4
.subckt fixture_bias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4
+ tup5 tdn5 ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd vss tb_fall_cmp i0=0
iref iref vss pwl(0 {i0} 100u 40n)
rref iref vss 1g
rti2 vdd ti2 10k
rti1 ti1 vss 10k
rti0 ti0 vss 10k
rto2 vdd to2 10k
rto1 to1 vss 10k
rto0 to0 vss 10k
Xbank iref ti2 ti1 ti0 to2 to1 to0 iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3
+ tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd vss tb_fall_cmp
+ sgc_bias
.ends fixture_bias

* phase drive as the logic gives it: 2 kOhm outputs, 2 ns edges; T and the slot times are params;
* ex1 ex1b ex2 ex2b follow clrb
.subckt fixture_phases p1 p1b p2 p2b clr clrb ex1 ex1b ex2 ex2b vdd vss
vp1 p1s vss pulse(0 {vdd} {t0} 2n 2n {3*T/8-2n} {T})
vp1b p1bs vss pulse({vdd} 0 {t0} 2n 2n {3*T/8-2n} {T})
vp2 p2s vss pulse(0 {vdd} {t0+T/2} 2n 2n {3*T/8-2n} {T})
vp2b p2bs vss pulse({vdd} 0 {t0+T/2} 2n 2n {3*T/8-2n} {T})
vclr clrs vss pwl(0 {vdd} {t0-T/16} {vdd} {t0-T/16+2n} 0)
vclrb clrbs vss pwl(0 0 {t0-T/16} 0 {t0-T/16+2n} {vdd})
r1 p1s p1 2k
r2 p1bs p1b 2k
r3 p2s p2 2k
r4 p2bs p2b 2k
r5 clrs clr 2k
r6 clrbs clrb 2k
* exchange bits: ex1 flips at the start of slot 7, ex2 with p2 (slot 4), every second period
vex1 ex1s vss pulse(0 {vdd} {t0+7*T/8} 2n 2n {2*T-2n} {4*T})
vex1b ex1bs vss pulse({vdd} 0 {t0+7*T/8} 2n 2n {2*T-2n} {4*T})
vex2 ex2s vss pulse(0 {vdd} {t0+T/2} 2n 2n {2*T-2n} {4*T})
vex2b ex2bs vss pulse({vdd} 0 {t0+T/2} 2n 2n {2*T-2n} {4*T})
r7 ex1s ex1 2k
r8 ex1bs ex1b 2k
r9 ex2s ex2 2k
r10 ex2bs ex2b 2k
.ends fixture_phases
