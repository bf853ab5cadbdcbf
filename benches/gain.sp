Current gain of one core's two memory cells in one period, loop open, quad tails from the bank's iu
* exchange bits held low (X is A, Y is B in both cells); incremental from +0.25 to -0.25 I_u,
* so the pair offsets (chopped in the ladder) drop out. ratio = |d ofb| / d in over mem1 and mem2
.include benches/fixture.inc
* held states are charges: trapezoidal at reltol 1e-5 (the default 1e-3 moved loop4's gain
* by 0.3% a period; benches/loop4.sp)
.options reltol=1e-5
* gmin 1e-15: ngspice's default puts 1e-12 S beside every pn junction, some 10 pS on each hold
* node, which sank a held pair by 0.3 to 0.6 mV over a 200 us hold and took 0.5% a period off
* one core's loop gain at 2 kHz (0.1% at 10 kHz): a conductance the devices do not have
* (doc/failures.md)
.options gmin=1e-15
.param T=100u t0=1000u iu=40n

vdd vdd 0 pwl(0 0 100u {vdd})
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias
Xph p1 p1b p2 p2b clr clrb ex1f ex1bf ex2f ex2bf vdd 0 fixture_phases
* exchange bits held
vex ex 0 0
rex ex exr 2k
vexb exb 0 {vdd}
rexb exb exbr 2k
cxf1 ex1f 0 10f
cxf2 ex1bf 0 10f
cxf3 ex2f 0 10f
cxf4 ex2bf 0 10f

iin 0 in pwl(0 {0.25*iu} {t0+15*T/8} {0.25*iu} {t0+15*T/8+1u} {-0.25*iu})
rin in 0 1g
cin in 0 1p
Xcore in ofb up dn y p1 p1b p2 p2b exr exbr exr exbr clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd 0
+ sgc_core wa=84.22 wup=29.095 wdn=17.02 wy=24.72

* next stages: the A transconductors that the taps feed
vout ofb ofb_l 0
Xlf vcm ofb_l ofb_l ta_out vcm vcn vdd 0 sgc_gm w=84.22
Xlu vcm up up ta_cmp vcm vcn vdd 0 sgc_gm w=84.22
Xld vcm dn dn tb_cmp vcm vcn vdd 0 sgc_gm w=42.22
Xly vcm y y tb_out vcm vcn vdd 0 sgc_gm w=75.82

.control
set num_threads=1
tran 0.5u 1350u 0 2u
meas tran i_pos find i(vout) at=1245u
meas tran i_neg find i(vout) at=1345u
let ratio = abs(i_pos-i_neg)/(0.5*40n)
echo "ratio = $&ratio"
.endc
.end
