Droop of the SGC memory over a 250 us hold at a 2 kHz clock
* mem2 takes +0.5 I_u in p2 of period 0; the input then moves to -0.5 I_u, so mem1 and
* mem2's summing node swing while mem2 holds; the fb tap is read 2 us and 252 us after p2 opens
.include benches/fixture.inc
.param T=500u t0=500u iu=40n

vdd vdd 0 pwl(0 0 100u {vdd})
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias
Xph p1 p1b p2 p2b clr clrb vdd 0 fixture_phases

iin 0 in pwl(0 {0.5*iu} {t0+15*T/16} {0.5*iu} {t0+15*T/16+1u} {-0.5*iu})
rin in 0 1g
cin in 0 1p
Xcore in fb up dn y p1 p1b p2 p2b clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd 0 sgc_core

* next stages
vfb fb fb_l 0
Xlf fb_l fb_l lf1 lf2 p1 p1b clr clrb vcm ta_in vcn vdd 0 sgc_mem
Xlu up up lu1 lu2 p1 p1b clr clrb vcm tb_in vcn vdd 0 sgc_mem
Xld dn dn ld1 ld2 p1 p1b clr clrb vcm ta_out vcn vdd 0 sgc_mem
Xly y y ly1 ly2 p1 p1b clr clrb vcm tb_out vcn vdd 0 sgc_mem

.control
set num_threads=1
tran 0.5u 1500u 0 2u
meas tran i_start find i(vfb) at=939.5u
meas tran i_end find i(vfb) at=1189.5u
let held = -i_start/40n
let dp = 100*abs(i_end-i_start)/40n
echo "held = $&held"
echo "pct = $&dp"
.endc
.end
