Held-current pedestal of the SGC memory when S1 opens, at -0.5, 0 and +0.5 of cell bias
* three open-loop cores (the ladder's cores 1 to 3, widths by the law), one a level of its own
* current (cores of 7, 8 and 6 units of I_u/8); mem2's
* held current is read on the fb tap, 0.5 us
* before p2 opens (tracking) and 5 us after (held); each tap feeds the next stage's A
.include benches/fixture.inc
* held states are charges: trapezoidal at reltol 1e-5 (the default 1e-3 moved loop4's gain
* by 0.3% a period; benches/loop4.sp)
.options reltol=1e-5
* gmin 1e-15: ngspice's default puts 1e-12 S beside every pn junction, some 10 pS on each hold
* node, which sank a held pair by 0.3 to 0.6 mV over a 200 us hold and took 0.5% a period off
* one core's loop gain at 2 kHz (0.1% at 10 kHz): a conductance the devices do not have
* (doc/failures.md)
.options gmin=1e-15
.param T=100u t0=1000u iu=40n bias_m={7*iu/8} bias_z={8*iu/8} bias_p={6*iu/8}
.csparam bias_m={bias_m}
.csparam bias_z={bias_z}
.csparam bias_p={bias_p}

vdd vdd 0 pwl(0 0 100u {vdd})
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias
Xph p1 p1b p2 p2b clr clrb ex1 ex1b ex2 ex2b vdd 0 fixture_phases

* inputs: 1 GOhm sources at -0.5, 0, +0.5 of each core's bias
iinm 0 inm {-0.5*bias_m}
rinm inm 0 1g
iinz 0 inz 0
rinz inz 0 1g
iinp 0 inp {0.5*bias_p}
rinp inp 0 1g

Xcm inm fbm upm dnm ym p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu1 vcm vcn tup1 tdn1 ty1 vdd 0
+ sgc_core1
Xcz inz fbz upz dnz yz p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd 0
+ sgc_core2
Xcp inp fbp upp dnp yp p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu3 vcm vcn tup3 tdn3 ty3 vdd 0
+ sgc_core3

* next stages: the A transconductors that the taps feed (w by the law, at most 100)
vfm fbm fbm_l 0
vfz fbz fbz_l 0
vfp fbp fbp_l 0
Xlm vcm fbm_l fbm_l ta_in vcm vcn vdd 0 sgc_gm w=100
Xlz vcm fbz_l fbz_l tb_in vcm vcn vdd 0 sgc_gm w=100
Xlp vcm fbp_l fbp_l ta_out vcm vcn vdd 0 sgc_gm w=84.22
Xum vcm upm upm tb_out vcm vcn vdd 0 sgc_gm w=75.82
Xuz vcm upz upz ta_cmp vcm vcn vdd 0 sgc_gm w=84.22
Xup vcm upp upp tb_cmp vcm vcn vdd 0 sgc_gm w=42.22
Xdm vcm dnm dnm ty4 vcm vcn vdd 0 sgc_gm w=100
Xdz vcm dnz dnz tup4 vcm vcn vdd 0 sgc_gm w=11.1
Xdp vcm dnp dnp tdn4 vcm vcn vdd 0 sgc_gm w=7.22
Xym vcm ym ym tup5 vcm vcn vdd 0 sgc_gm w=7.22
Xyz vcm yz yz tdn5 vcm vcn vdd 0 sgc_gm w=49.0
Xyp vcm yp yp ith vcm vcn vdd 0 sgc_gm w=17.0

.control
set num_threads=1
tran 0.2u 1300u 0 0.5u

meas tran im_pre find i(vfm) at=1187u
meas tran im_post find i(vfm) at=1192.5u
meas tran iz_pre find i(vfz) at=1187u
meas tran iz_post find i(vfz) at=1192.5u
meas tran ip_pre find i(vfp) at=1187u
meas tran ip_post find i(vfp) at=1192.5u
let pm = 100*abs(im_post-im_pre)/bias_m
let pz = 100*abs(iz_post-iz_pre)/bias_z
let pp = 100*abs(ip_post-ip_pre)/bias_p
let hm = -im_pre/bias_m
let hz = -iz_pre/bias_z
let hp = -ip_pre/bias_p
echo "level_m = $&hm"
echo "level_z = $&hz"
echo "level_p = $&hp"
echo "pct = $&pm"
echo "pct = $&pz"
echo "pct = $&pp"
.endc
.end
