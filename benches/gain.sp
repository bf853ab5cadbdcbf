Current gain of one SGC memory cell and its B transconductor, tails from the bank
* incremental gain from +0.25 to -0.25 I_u, so the pair offsets (chopped in the ladder) drop out
.include benches/fixture.inc
.param T=100u t0=500u iu=40n

vdd vdd 0 pwl(0 0 100u {vdd})
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias
Xph p1 p1b p2 p2b clr clrb vdd 0 fixture_phases

iin 0 in pwl(0 {0.25*iu} {t0+7*T/8} {0.25*iu} {t0+7*T/8+1u} {-0.25*iu})
rin in 0 1g
cin in 0 1p
Xmem in in hp hn p1 p1b clr clrb vcm ta_out vcn vdd 0 sgc_mem
XB hp hn out tb_out vcm vcn vdd 0 sgc_gm

* next stage
vout out out_l 0
Xnext out_l out_l n1 n2 p2 p2b clr clrb vcm ta_in vcn vdd 0 sgc_mem

.control
set num_threads=1
tran 0.5u 700u 0 2u
meas tran i_pos find i(vout) at=590u
meas tran i_neg find i(vout) at=690u
let ratio = (i_pos-i_neg)/(0.5*40n)
echo "ratio = $&ratio"
.endc
.end
