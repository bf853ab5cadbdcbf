Phase margin of every memory cell's A transconductor in its own loop, and step settling
* AC: each of the five cores with its two memory cells, A on the core's own quad tail, and
* each summing node loaded as sgc_ladder loads it (mem1's: the core's mem2 B output on ofb,
* the neighbours' up and dn taps, core 1's own up tap and the in-cell, 20 fF of wire; mem2's:
* mem1's B output). The loop is cut between A's inverting-gate switch and its summing node,
* and the loop gain comes from a voltage and a current injection at the cut (Middlebrook's
* double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)), so the operating point and the loads on
* both sides of the cut are those of the closed circuit. Each cell is run with S1 open and
* closed, at DC inputs of -0.5, 0 and +0.5 of the core's bias into the summing nodes of that
* cell in all five cores, one cut injected at a time (the cuts couple through vcm), on cores 1
* to 3, one of each size (cores 4 and 5 repeat the sizes of 2 and 1). Exchange
* state ex low only: the other state swaps the two identical transconductors.
* Transient: a whole cell with S1 closed takes a +0.5 I_u and then a
* -0.5 I_u step into the summing node; settle_pct is the error of B's output 37.5 us after each
* step against its value 300 us later, in % of the step. Reference at 40 nA.
.include benches/fixture.inc
* held states are charges: trapezoidal at reltol 1e-5 (the default 1e-3 moved loop4's gain
* by 0.3% a period; benches/loop4.sp)
.options reltol=1e-5
.param iu=40n
.csparam iu={iu}

vdd vdd 0 {vdd}
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias i0=40n
von on 0 {vdd}
ron on onr 2k
voff off 0 0
roff off offr 2k

* sgc_mem at ex low, device for device, with A's inverting-gate switch (XTXA2) on gi instead
.subckt loop_mem in gi out hp hn bp bn phi phib ex exb clr vcm ta tb vcn vdd vss w=84.22
XX xp xn xo ta vcm vcn vdd vss sgc_gm w={w}
XY yp yn yo tb vcm vcn vdd vss sgc_gm w={w}
XTXA1 xp exb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTXA2 xn exb gi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTXA3 xo exb in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTXB1 xp ex bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTXB2 xn ex bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTXB3 xo ex out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYA1 yp ex vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYA2 yn ex in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYA3 yo ex in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYB1 yp exb bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYB2 yn exb bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYB3 yo exb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTXD1 xp vss in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTXD2 xn vss vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYD1 yp vss in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTYD2 yn vss vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 in hp phi phib vdd vss sgc_tg
XS2 vcm hn phi phib vdd vss sgc_tg
XD1 hn in vss vdd vdd vss sgc_tg
XD2 vcm hp vss vdd vdd vss sgc_tg
XCL hp clr hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLP vcm clr hp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLN hn clr vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHP hp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCHN hn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends loop_mem

* a quad device of sgc_core (sgc_core_q): four 2/20 pfets in series
.subckt loop_q d g s vdd
XA d g a vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB a g b vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC b g c vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD c g s vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends loop_q

* one core: sgc_core's local quad, mem1 (p1) cut at g1 and mem2 (p2, crossed, B out on
* ofb = in) cut at g2
.subckt loop_core in g1 n2 g2 hp1 hn1 hp2 hn2 p1 p1b p2 p2b on off iu vcm vcn vdd vss wa=84.22
XQD tq iu vdd vdd loop_q
XR1 iu vcm tq tq sky130_fd_pr__pfet_01v8 w={wa} l=1.8 ad={0.29*wa} as={0.29*wa} pd={2*wa+0.58} ps={2*wa+0.58}
XR2 iu vcm tq tq sky130_fd_pr__pfet_01v8 w={wa} l=1.8 ad={0.29*wa} as={0.29*wa} pd={2*wa+0.58} ps={2*wa+0.58}
XQ1 t1 iu vdd vdd loop_q
XQ2 t2 iu vdd vdd loop_q
XQ3 t3 iu vdd vdd loop_q
XQ4 t4 iu vdd vdd loop_q
Xmem1 in g1 n2 hp1 hn1 hp1 hn1 p1 p1b off on off vcm t1 t2 vcn vdd vss loop_mem w={wa}
Xmem2 n2 g2 in hp2 hn2 hn2 hp2 p2 p2b off on off vcm t3 t4 vcn vdd vss loop_mem w={wa}
.ends loop_core

* the five cores (widths of ip/sgc_cores.spice); the taps that sgc_ladder puts on each
* summing node, their gates at vcm (held states elsewhere)
Xc1 s1 g11 n21 g21 hp11 hn11 hp21 hn21 p1 p1b p2 p2b onr offr iu1 vcm vcn vdd 0 loop_core wa=73.72
Xc2 s2 g12 n22 g22 hp12 hn12 hp22 hn22 p1 p1b p2 p2b onr offr iu2 vcm vcn vdd 0 loop_core wa=84.22
Xc3 s3 g13 n23 g23 hp13 hn13 hp23 hn23 p1 p1b p2 p2b onr offr iu3 vcm vcn vdd 0 loop_core wa=63.22
Xc4 s4 g14 n24 g24 hp14 hn14 hp24 hn24 p1 p1b p2 p2b onr offr iu4 vcm vcn vdd 0 loop_core wa=84.22
Xc5 s5 g15 n25 g25 hp15 hn15 hp25 hn25 p1 p1b p2 p2b onr offr iu5 vcm vcn vdd 0 loop_core wa=73.72
* s1: core 1's own up tap (a11), core 2's up tap, the in-cell
XU11 hp21 hn21 s1 tup1 vcm vcn vdd 0 sgc_gm w=38.72
XU21 vcm vcm s1 tup2 vcm vcn vdd 0 sgc_gm w=29.095
Xin iin s1 offr vcm vcn ta_in tb_in vdd 0 sgc_iocell wa=84.22 wb=84.22
rin iin 0 1g
* s2 .. s5: the dn tap of the core before, the up tap of the core after
XD12 vcm vcm s2 tdn1 vcm vcn vdd 0 sgc_gm w=27.52
XU32 vcm vcm s2 tup3 vcm vcn vdd 0 sgc_gm w=12.82
XD23 vcm vcm s3 tdn2 vcm vcn vdd 0 sgc_gm w=17.02
XU43 vcm vcm s3 tup4 vcm vcn vdd 0 sgc_gm w=8.095
XD34 vcm vcm s4 tdn3 vcm vcn vdd 0 sgc_gm w=14.92
XU54 vcm vcm s4 tup5 vcm vcn vdd 0 sgc_gm w=8.62
XD45 vcm vcm s5 tdn4 vcm vcn vdd 0 sgc_gm w=7.22
cw1 s1 0 20f
cw2 s2 0 20f
cw3 s3 0 20f
cw4 s4 0 20f
cw5 s5 0 20f

* the cuts: series source from the gate side to the summing node and a current into the gate
* side, both 0 in the operating point and in the transient
vs11 g11 s1 dc 0 ac 0
is11 0 g11 dc 0 ac 0
vs12 g12 s2 dc 0 ac 0
is12 0 g12 dc 0 ac 0
vs13 g13 s3 dc 0 ac 0
is13 0 g13 dc 0 ac 0
vs14 g14 s4 dc 0 ac 0
is14 0 g14 dc 0 ac 0
vs15 g15 s5 dc 0 ac 0
is15 0 g15 dc 0 ac 0
vs21 g21 n21 dc 0 ac 0
is21 0 g21 dc 0 ac 0
vs22 g22 n22 dc 0 ac 0
is22 0 g22 dc 0 ac 0
vs23 g23 n23 dc 0 ac 0
is23 0 g23 dc 0 ac 0
vs24 g24 n24 dc 0 ac 0
is24 0 g24 dc 0 ac 0
vs25 g25 n25 dc 0 ac 0
is25 0 g25 dc 0 ac 0
* held pairs: a held zero (both at vcm through 1 GOhm, under 0.3% of the hold node's impedance
* at 10 kHz) while the cell's S1 is open, open (1e18) while it is closed
rh1p1 hp11 vcm 1e18
rh1n1 hn11 vcm 1e18
rh1p2 hp12 vcm 1e18
rh1n2 hn12 vcm 1e18
rh1p3 hp13 vcm 1e18
rh1n3 hn13 vcm 1e18
rh1p4 hp14 vcm 1e18
rh1n4 hn14 vcm 1e18
rh1p5 hp15 vcm 1e18
rh1n5 hn15 vcm 1e18
rh2p1 hp21 vcm 1e18
rh2n1 hn21 vcm 1e18
rh2p2 hp22 vcm 1e18
rh2n2 hn22 vcm 1e18
rh2p3 hp23 vcm 1e18
rh2n3 hn23 vcm 1e18
rh2p4 hp24 vcm 1e18
rh2n4 hn24 vcm 1e18
rh2p5 hp25 vcm 1e18
rh2n5 hn25 vcm 1e18

* DC input into the summing node of the cell measured, a share of the core's bias (7 8 6 8 7
* units of I_u/8) set in the control block
id11 0 s1 dc 0
rd11 s1 0 1g
id12 0 s2 dc 0
rd12 s2 0 1g
id13 0 s3 dc 0
rd13 s3 0 1g
id14 0 s4 dc 0
rd14 s4 0 1g
id15 0 s5 dc 0
rd15 s5 0 1g
id21 0 n21 dc 0
rd21 n21 0 1g
id22 0 n22 dc 0
rd22 n22 0 1g
id23 0 n23 dc 0
rd23 n23 0 1g
id24 0 n24 dc 0
rd24 n24 0 1g
id25 0 n25 dc 0
rd25 n25 0 1g

* phases, set in the control block: p1 (mem1 samples, mem2 holds) or p2 (mem2 samples, mem1
* holds)
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}

* transient: a whole cell with S1 closed takes +0.5 I_u at 20 us and -0.5 I_u at 340 us
istep 0 sp pwl(0 0 20u 0 20.002u {0.5*iu} 340u {0.5*iu} 340.002u 0)
rsp sp 0 1g
Xm sp op hpp hnp hpp hnp onr offr offr onr offr onr vcm ta_cmp tb_out vcn vdd 0 sgc_mem w=84.22
vop op op_l 0
* next stage: a core-4 y tap's size on that tail (ta_in feeds the in-cell on s1)
Xlp vcm op_l op_l ty4 vcm vcn vdd 0 sgc_gm w=81.595

.control
set num_threads=1
let units = vector(6)
let units[1] = 7
let units[2] = 8
let units[3] = 6
let units[4] = 8
let units[5] = 7
let v_dd = @vdd[dc]
* s: 1 in p1 (mem1's S1 closed), 0 in p2 (mem2's)
foreach s 1 0
  let on1 = $s*v_dd
  let on2 = (1-$s)*v_dd
  alter @vp1[dc] = on1
  alter @vp1b[dc] = v_dd-on1
  alter @vp2[dc] = on2
  alter @vp2b[dc] = v_dd-on2
  let r1 = 1e9 + $s*1e18
  let r2 = 1e9 + (1-$s)*1e18
  foreach k 1 2 3 4 5
    alter rh1p$k = r1
    alter rh1n$k = r1
    alter rh2p$k = r2
    alter rh2n$k = r2
  end
  foreach l -0.5 0 0.5
    foreach c 1 2
      foreach k 1 2 3 4 5
        let idc = $l*units[$k]*iu/8
        if $c = 1
          alter @id1{$k}[dc] = idc
          alter @id2{$k}[dc] = 0
        else
          alter @id1{$k}[dc] = 0
          alter @id2{$k}[dc] = idc
        end
      end
      foreach k 1 2 3
        alter @vs{$c}{$k}[acmag] = 1
        ac dec 10 10k 10meg
        if $c = 1
          let tv = -v(s$k)/v(g1$k)
        else
          let tv = -v(n2$k)/v(g2$k)
        end
        set plotv = $curplot
        alter @vs{$c}{$k}[acmag] = 0
        alter @is{$c}{$k}[acmag] = 1
        ac dec 10 10k 10meg
        let ti = i(vs$c$k)/(1-i(vs$c$k))
        let tv = {$plotv}.tv
        let t = (tv*ti-1)/(tv+ti+2)
        meas ac fc when vdb(t)=0
        meas ac phc find vp(t) when vdb(t)=0
        let pm = 180 + phc*180/pi
        echo "case mem$c core $k p1 $s level $l"
        echo "pm_deg = $&pm"
        echo "fc_hz = $&fc"
        alter @is{$c}{$k}[acmag] = 0
        destroy all
      end
    end
  end
end
* the replicas in a stated state for the transient (they share vcm and the bank with Xm):
* no DC input, p1 (mem1's S1 closed, mem2 holding a zero)
alter @vp1[dc] = v_dd
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = v_dd
foreach k 1 2 3 4 5
  alter @id1{$k}[dc] = 0
  alter @id2{$k}[dc] = 0
  alter rh1p$k = 1e18
  alter rh1n$k = 1e18
  alter rh2p$k = 1e9
  alter rh2n$k = 1e9
end
tran 0.1u 640u 0 0.2u
meas tran st0 find i(vop) at=19.5u
meas tran stp find i(vop) at=57.5u
meas tran stpf find i(vop) at=339.5u
meas tran stn find i(vop) at=377.5u
meas tran stnf find i(vop) at=640u
let errp = 100*abs((stp-stpf)/(stpf-st0))
let errn = 100*abs((stn-stnf)/(stnf-stpf))
echo "settle_pct = $&errp"
echo "settle_pct = $&errn"
.endc
.end
