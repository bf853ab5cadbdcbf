Phase margin of the memory cell's input transconductor in its own loop
* the loop out -> in -> inn is broken at the gate by a series source; the summing node keeps
* its loads: an idle memory (its own A parked: S1, S2, hold caps, B's gate) and three tap outputs.
* Run twice: S1 open (lightest load) and S1 closed.
.include benches/fixture.inc
.param iu=40n phi=0

vdd vdd 0 {vdd}
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 fixture_bias

* transconductor under test and its broken loop
XA vcm g x ta_out vcm vcn vdd 0 sgc_gm
vinj g x dc 0 ac 1

* summing-node loads
vphi ph 0 {phi*vdd}
vphib phb 0 {(1-phi)*vdd}
Xload x hp hn ph phb 0 vdd vcm 0 vcn vdd 0 sgc_mem
XB hp hn bo tb_out vcm vcn vdd 0 sgc_gm
Xnext bo n1 n2 0 vdd 0 vdd vcm ta_in vcn vdd 0 sgc_mem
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
