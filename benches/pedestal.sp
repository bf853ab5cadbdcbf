Held-current pedestal of the SGC memory when S1 opens, at -0.5, 0 and +0.5 of cell bias
* three open-loop cores, one a level; mem2's held current is read on the fb tap, 0.5 us
* before p2 opens (tracking) and 5 us after (held); each tap feeds the next stage's memory
.include benches/fixture.inc
.param T=100u t0=500u iu=40n

vdd vdd 0 pwl(0 0 100u {vdd})
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias
Xph p1 p1b p2 p2b clr clrb vdd 0 fixture_phases

* inputs: 1 GOhm sources at -0.5, 0, +0.5 I_u
iinm 0 inm {-0.5*iu}
rinm inm 0 1g
iinz 0 inz 0
rinz inz 0 1g
iinp 0 inp {0.5*iu}
rinp inp 0 1g

Xcm inm fbm upm dnm ym p1 p1b p2 p2b clr clrb iu1 vcm vcn tup1 tdn1 ty1 vdd 0 sgc_core
Xcz inz fbz upz dnz yz p1 p1b p2 p2b clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd 0 sgc_core
Xcp inp fbp upp dnp yp p1 p1b p2 p2b clr clrb iu3 vcm vcn tup3 tdn3 ty3 vdd 0 sgc_core

* next stages: the memories that the taps feed
vfm fbm fbm_l 0
vfz fbz fbz_l 0
vfp fbp fbp_l 0
Xlm fbm_l fbm_l lm1 lm2 p1 p1b clr clrb vcm ta_in vcn vdd 0 sgc_mem
Xlz fbz_l fbz_l lz1 lz2 p1 p1b clr clrb vcm tb_in vcn vdd 0 sgc_mem
Xlp fbp_l fbp_l lp1 lp2 p1 p1b clr clrb vcm ta_out vcn vdd 0 sgc_mem
Xum upm upm um1 um2 p1 p1b clr clrb vcm tb_out vcn vdd 0 sgc_mem
Xuz upz upz uz1 uz2 p1 p1b clr clrb vcm ta_cmp vcn vdd 0 sgc_mem
Xup upp upp up1 up2 p1 p1b clr clrb vcm tb_cmp vcn vdd 0 sgc_mem
Xdm dnm dnm dm1 dm2 p1 p1b clr clrb vcm ty4 vcn vdd 0 sgc_mem
Xdz dnz dnz dz1 dz2 p1 p1b clr clrb vcm tup4 vcn vdd 0 sgc_mem
Xdp dnp dnp dp1 dp2 p1 p1b clr clrb vcm tdn4 vcn vdd 0 sgc_mem
Xym ym ym ym1 ym2 p1 p1b clr clrb vcm tup5 vcn vdd 0 sgc_mem
Xyz yz yz yz1 yz2 p1 p1b clr clrb vcm tdn5 vcn vdd 0 sgc_mem
Xyp yp yp yp1 yp2 p1 p1b clr clrb vcm ith vcn vdd 0 sgc_mem

.control
set num_threads=1
tran 0.2u 800u 0 0.5u

meas tran im_pre find i(vfm) at=687u
meas tran im_post find i(vfm) at=692.5u
meas tran iz_pre find i(vfz) at=687u
meas tran iz_post find i(vfz) at=692.5u
meas tran ip_pre find i(vfp) at=687u
meas tran ip_post find i(vfp) at=692.5u
let pm = 100*abs(im_post-im_pre)/40n
let pz = 100*abs(iz_post-iz_pre)/40n
let pp = 100*abs(ip_post-ip_pre)/40n
let hm = -im_pre/40n
let hz = -iz_pre/40n
let hp = -ip_pre/40n
echo "level_m = $&hm"
echo "level_z = $&hz"
echo "level_p = $&hp"
echo "pct = $&pm"
echo "pct = $&pz"
echo "pct = $&pp"
.endc
.end
