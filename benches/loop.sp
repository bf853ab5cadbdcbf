Phase margin and step settling of the memory cell's A transconductor in its own loop
* AC: a replica of the cell's A side (sgc_gm with its exchange switches on `in`) with the loop
* broken at A's inverting gate by a series source, a dummy gate of the same size on the near
* side of the break; the summing node keeps its loads: S1 to
* the hold pair and B's gate, the other transconductor's off switches, three tap outputs.
* Run with S1 open (lightest load) and closed. Transient: a whole cell with S1 closed takes a
* +0.5 I_u and then a -0.5 I_u step into the summing node; settle_pct is the error of B's output
* 37.5 us after each step against its value 300 us later, in % of the step. Reference at 40 nA.
.include benches/fixture.inc
* held states are charges: trapezoidal at reltol 1e-5 (the default 1e-3 moved loop4's gain
* by 0.3% a period; benches/loop4.sp)
.options reltol=1e-5
.param iu=40n phi=0

vdd vdd 0 {vdd}
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias i0=40n
vphi ph 0 {phi*vdd}
vphib phb 0 {(1-phi)*vdd}

* A side, loop broken at its inverting gate
XA vcm gi xo ta_out vcm vcn vdd 0 sgc_gm w=84.22
XTO xo x vdd 0 vdd 0 sgc_tg
XTI x gt vdd 0 vdd 0 sgc_tg
vinj gi gt dc 0 ac 1
* A's gate load kept on the loop side of the break: a dummy A gate on gt
XAD vcm gt xd ty2 vcm vcn vdd 0 sgc_gm w=84.22
Xldd vcm xd xd ty3 vcm vcn vdd 0 sgc_gm w=50.6
* the other transconductor's A switches, off
XOFF1 yn x 0 vdd vdd 0 sgc_tg
XOFF2 yo x 0 vdd vdd 0 sgc_tg
cyn yn 0 20f
cyo yo 0 20f
* S1, S2, hold pair, B and its next stage
XS1 x hp ph phb vdd 0 sgc_tg
XS2 vcm hn ph phb vdd 0 sgc_tg
XCHP hp 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCHN hn 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XB hp hn bo tb_cmp vcm vcn vdd 0 sgc_gm w=42.22
Xnext vcm bo bo ty4 vcm vcn vdd 0 sgc_gm w=100
* taps that feed the summing node
XT1 vcm vcm x tup1 vcm vcn vdd 0 sgc_gm w=42.0
XT2 vcm vcm x tdn1 vcm vcn vdd 0 sgc_gm w=28.1
XT3 vcm vcm x tb_in vcm vcn vdd 0 sgc_gm w=100

* transient: a whole cell with S1 closed takes +0.5 I_u at 20 us and -0.5 I_u at 340 us
von on 0 {vdd}
ron on onr 2k
voff off 0 0
roff off offr 2k
istep 0 sp pwl(0 0 20u 0 20.002u {0.5*iu} 340u {0.5*iu} 340.002u 0)
rsp sp 0 1g
Xm sp op hpp hnp hpp hnp onr offr offr onr offr onr vcm ta_cmp tb_out vcn vdd 0 sgc_mem w=84.22
vop op op_l 0
Xlp vcm op_l op_l ta_in vcm vcn vdd 0 sgc_gm w=100

.control
set num_threads=1
foreach s 0 1
  alterparam phi=$s
  reset
  ac dec 20 10 100meg
  let h = -v(x)/v(gi)
  meas ac fc when vdb(h)=0
  meas ac phc find vp(h) when vdb(h)=0
  let pm = 180 + phc*180/pi
  echo "pm_deg = $&pm"
  echo "fc_hz = $&fc"
end
tran 0.1u 640u 0 0.2u
meas tran p0 find i(vop) at=19.5u
meas tran p1 find i(vop) at=57.5u
meas tran pf find i(vop) at=339.5u
meas tran n1 find i(vop) at=377.5u
meas tran nf find i(vop) at=640u
let errp = 100*abs((p1-pf)/(pf-p0))
let errn = 100*abs((n1-nf)/(nf-pf))
echo "settle_pct = $&errp"
echo "settle_pct = $&errn"
.endc
.end
