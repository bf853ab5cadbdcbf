Four-period loop gain of one core in its own loop, real phases and exchange
* ofb wired to in; a +0.5 I_u pulse in p1 of period 0 (edges in dead slots) sets the state,
* which then circulates with its sign flipped each period (chopped). The y tap is read at the
* end of slot 3 of each period; gain = ((y6 - y7)/(y2 - y3))^(1/4): differences of states of
* opposite sign, so offsets drop out. Other taps feed next-stage A transconductors.
.include benches/fixture.inc
* trapezoidal at reltol 1e-5: the held states are charges moved every half period, and at the
* default reltol (1e-3) the integration error alone moved the loop gain by 0.3% a period
* (gear and trapezoidal disagreed); at 1e-5 it agrees within 0.01% with a 0.2 us step and gear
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
Xph p1 p1b p2 p2b clr clrb ex1 ex1b ex2 ex2b vdd 0 fixture_phases

iin 0 src pwl(0 0 {t0-T/16} 0 {t0-T/16+1u} {0.5*iu} {t0+7*T/16} {0.5*iu} {t0+7*T/16+1u} 0)
rin src 0 1g
* the source reaches the summing node through a switch that opens after the pulse, so its
* 1 GOhm does not load the loop (0.17% a period)
vsw swd 0 pwl(0 {vdd} {t0+7*T/16+2u} {vdd} {t0+7*T/16+2.002u} 0)
vswb swbd 0 pwl(0 0 {t0+7*T/16+2u} 0 {t0+7*T/16+2.002u} {vdd})
rsw swd sw 2k
rswb swbd swb 2k
XSW src in sw swb vdd 0 sgc_tg
Xcore in in up dn y p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd 0
+ sgc_core wa=84.22 wup=29.095 wdn=17.02 wy=24.72

* next stages
vy y y_l 0
Xly vcm y_l y_l tb_out vcm vcn vdd 0 sgc_gm w=75.82
Xlu vcm up up ta_cmp vcm vcn vdd 0 sgc_gm w=84.22
Xld vcm dn dn tb_cmp vcm vcn vdd 0 sgc_gm w=42.22

.control
set num_threads=1
tran 0.5u 1750u 0 2u
meas tran y2 find i(vy) at=1249.5u
meas tran y3 find i(vy) at=1349.5u
meas tran y6 find i(vy) at=1649.5u
meas tran y7 find i(vy) at=1749.5u
let g4 = abs((y6-y7)/(y2-y3))
let gain = g4^0.25
let amp = abs(y2-y3)/2/40n
echo "gain = $&gain"
echo "state_iu = $&amp"
.endc
.end
