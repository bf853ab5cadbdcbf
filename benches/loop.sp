Phase margin of the memory cell's input transconductor in its own loop
* the loop in -> fb (A's inverting gate) is broken by a series source at fb; the summing node
* keeps its loads: S1 to the hold pair and B's gate, and three tap outputs. Run with S1 open
* (lightest load) and closed. The reference is at its full 40 nA for the operating point.
.include benches/fixture.inc
.param iu=40n phi=0

vdd vdd 0 {vdd}
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias i0=40n

* memory under test, loop broken at fb
Xmem x g hp hn ph phb 0 vdd vcm ta_out vcn vdd 0 sgc_mem
vinj g x dc 0 ac 1
vphi ph 0 {phi*vdd}
vphib phb 0 {(1-phi)*vdd}

* B and its next stage; taps that feed the summing node
XB hp hn bo tb_out vcm vcn vdd 0 sgc_gm
Xnext bo bo n1 n2 0 vdd 0 vdd vcm ta_in vcn vdd 0 sgc_mem
XT1 vcm vcm x tup1 vcm vcn vdd 0 sgc_gm
XT2 vcm vcm x tdn1 vcm vcn vdd 0 sgc_gm
XT3 vcm vcm x tb_in vcm vcn vdd 0 sgc_gm

.control
set num_threads=1
foreach s 0 1
  alterparam phi=$s
  reset
  ac dec 20 10 100meg
  let h = -v(x)/v(g)
  meas ac fc when vdb(h)=0
  meas ac phc find vp(h) when vdb(h)=0
  let pm = 180 + phc*180/pi
  echo "pm_deg = $&pm"
  echo "fc_hz = $&fc"
end
.endc
.end
