Droop of the SGC memory over a 250 us hold at a 2 kHz clock
* mem2 takes +0.5 I_u in p2 of period 0; the input then moves to -0.5 I_u, so mem1 and
* mem2's summing node swing while mem2 holds; the fb tap is read 2 us and 252 us after p2 opens
* (ex2 flips with that p2, so the same transconductor is B for both reads)
.include benches/fixture.inc
* held states are charges: trapezoidal at reltol 1e-5 (the default 1e-3 moved loop4's gain
* by 0.3% a period; benches/loop4.sp)
.options reltol=1e-5
* gmin 1e-15: ngspice's default puts 1e-12 S beside every pn junction, some 10 pS on each hold
* node, which sank a held pair by 0.3 to 0.6 mV over a 200 us hold and took 0.5% a period off
* one core's loop gain at 2 kHz (0.1% at 10 kHz): a conductance the devices do not have
* (doc/failures.md)
.options gmin=1e-15
.param T=500u t0=1000u iu=40n

vdd vdd 0 pwl(0 0 100u {vdd})
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias
Xph p1 p1b p2 p2b clr clrb ex1 ex1b ex2 ex2b vdd 0 fixture_phases

iin 0 in pwl(0 {0.5*iu} {t0+15*T/16} {0.5*iu} {t0+15*T/16+1u} {-0.5*iu})
rin in 0 1g
cin in 0 1p
Xcore in fb up dn y p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd 0
+ sgc_core2

* next stages: the A transconductors that the taps feed
vfb fb fb_l 0
Xlf vcm fb_l fb_l ta_out vcm vcn vdd 0 sgc_gm w=84.22
Xlu vcm up up ta_cmp vcm vcn vdd 0 sgc_gm w=84.22
Xld vcm dn dn tb_cmp vcm vcn vdd 0 sgc_gm w=42.22
Xly vcm y y tb_out vcm vcn vdd 0 sgc_gm w=75.82

.control
set num_threads=1
tran 0.5u 2000u 0 2u
meas tran i_start find i(vfb) at=1439.5u
meas tran i_end find i(vfb) at=1689.5u
let held = -i_start/40n
let dp = 100*abs(i_end-i_start)/40n
echo "held = $&held"
echo "pct = $&dp"
.endc
.end
