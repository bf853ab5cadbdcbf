Tap gains of the five cores against their tail counts, tails from the bank, DC
* each core is the ladder's, left open (ofb not wired back), both memories tracking and the
* exchange bits low; its input moves from +0.25 to -0.25 of its own current through 1 GOhm.
* A tap's gain is its output change over the fb tap's (a unit copy of the state); the ratios
* go to ratios.txt, which meas/taps.tcl holds against design/abc.tcl's counts. Every output
* goes through a 0 V probe into a summing node held by an A transconductor, as in the ladder.
.include benches/fixture.inc
* reltol 1e-5: at the default 1e-3 Newton may leave 0.45 mV on a summing node, 0.7% of the
* smallest tap's current (2/3 of a unit)
.options reltol=1e-5
* Gear-2: the trapezoidal rule rings point to point on the tap currents once the step grows
* (worst tap 0.59% at ff_hot at 5 us steps, 5.3% at 0.5 us); nothing is held here, and with
* Gear the extracted and schematic decks read fb1 within 0.07% of each other (doc/failures.md)
.options method=gear
.param tramp=100u tstep=600u iu0={40n/8}
.csparam tend=800u
* the ladder's cores: units m and the widths of sgc_ladder.spice
.param m1=7 m2=8 m3=6 m4=8 m5=7

vdd vdd 0 pwl(0 0 {tramp} {vdd})
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias
* second bank: tails of the load transconductors
Xload iul1 iul2 iul3 iul4 iul5 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19
+ l20 l21 vcml vcnl vdd 0 l22 fixture_bias

* static phases through 10 kOhm: p1, p2 high (tracking), clear and exchange low
rp1 vdd p1 10k
rp1b p1b 0 10k
rp2 vdd p2 10k
rp2b p2b 0 10k
rex1 ex1 0 10k
rex1b vdd ex1b 10k
rex2 ex2 0 10k
rex2b vdd ex2b 10k
rclr clr 0 10k
rclrb vdd clrb 10k

* inputs: +0.25 m units, then -0.25 m units
i1 0 in1 pwl(0 0 {tramp} {0.25*m1*iu0} {tstep} {0.25*m1*iu0} {tstep+1u} {-0.25*m1*iu0})
r1 in1 0 1g
i2 0 in2 pwl(0 0 {tramp} {0.25*m2*iu0} {tstep} {0.25*m2*iu0} {tstep+1u} {-0.25*m2*iu0})
r2 in2 0 1g
i3 0 in3 pwl(0 0 {tramp} {0.25*m3*iu0} {tstep} {0.25*m3*iu0} {tstep+1u} {-0.25*m3*iu0})
r3 in3 0 1g
i4 0 in4 pwl(0 0 {tramp} {0.25*m4*iu0} {tstep} {0.25*m4*iu0} {tstep+1u} {-0.25*m4*iu0})
r4 in4 0 1g
i5 0 in5 pwl(0 0 {tramp} {0.25*m5*iu0} {tstep} {0.25*m5*iu0} {tstep+1u} {-0.25*m5*iu0})
r5 in5 0 1g

X1 in1 fb1 up1 dn1 y1 p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu1 vcm vcn tup1 tdn1 ty1 vdd 0
+ sgc_core1
X2 in2 fb2 up2 dn2 y2 p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu2 vcm vcn tup2 tdn2 ty2 vdd 0
+ sgc_core2
X3 in3 fb3 up3 dn3 y3 p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu3 vcm vcn tup3 tdn3 ty3 vdd 0
+ sgc_core3
X4 in4 fb4 up4 dn4 y4 p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu4 vcm vcn tup4 tdn4 ty4 vdd 0
+ sgc_core4
* core 5's dn tap is its y tap (c5)
X5 in5 fb5 up5 dn5 y5 p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu5 vcm vcn tup5 tdn5 0 vdd 0
+ sgc_core5

* probes and loads: A transconductors in their diode role, tails from the second bank
.subckt taps_load node tail vcm vcn vdd vss w=84.22
XA vcm node node tail vcm vcn vdd vss sgc_gm w={w}
.ends taps_load
vfb1 fb1 nfb1 0
vup1 up1 nup1 0
vdn1 dn1 ndn1 0
vy1 y1 ny1 0
vfb2 fb2 nfb2 0
vup2 up2 nup2 0
vdn2 dn2 ndn2 0
vy2 y2 ny2 0
vfb3 fb3 nfb3 0
vup3 up3 nup3 0
vdn3 dn3 ndn3 0
vy3 y3 ny3 0
vfb4 fb4 nfb4 0
vup4 up4 nup4 0
vdn4 dn4 ndn4 0
vy4 y4 ny4 0
vfb5 fb5 nfb5 0
vup5 up5 nup5 0
vdn5 dn5 ndn5 0
* loads sized by their tails' counts (the bank's nominal outputs), each tail at least four
* times its output's swing
XLfb1 nfb1 l19 vcml vcnl vdd 0 taps_load w=84.22
XLup1 nup1 l20 vcml vcnl vdd 0 taps_load w=42.22
XLdn1 ndn1 l22 vcml vcnl vdd 0 taps_load w=42.22
XLy1 ny1 l1 vcml vcnl vdd 0 taps_load w=38.72
XLfb2 nfb2 l17 vcml vcnl vdd 0 taps_load w=57.97
XLup2 nup2 l2 vcml vcnl vdd 0 taps_load w=27.52
XLdn2 ndn2 l4 vcml vcnl vdd 0 taps_load w=29.095
XLy2 ny2 l6 vcml vcnl vdd 0 taps_load w=24.72
XLfb3 nfb3 l18 vcml vcnl vdd 0 taps_load w=99.97
XLup3 nup3 l5 vcml vcnl vdd 0 taps_load w=17.02
XLdn3 ndn3 l8 vcml vcnl vdd 0 taps_load w=14.92
XLy3 ny3 l9 vcml vcnl vdd 0 taps_load w=21.22
XLfb4 nfb4 l12 vcml vcnl vdd 0 taps_load w=81.595
XLup4 nup4 l7 vcml vcnl vdd 0 taps_load w=12.82
XLdn4 ndn4 l10 vcml vcnl vdd 0 taps_load w=8.095
XLy4a ny4 l15 vcml vcnl vdd 0 taps_load w=84.22
XLy4b ny4 l15 vcml vcnl vdd 0 taps_load w=84.22
XLfb5a nfb5 l16 vcml vcnl vdd 0 taps_load w=84.22
XLfb5b nfb5 l16 vcml vcnl vdd 0 taps_load w=84.22
XLup5 nup5 l11 vcml vcnl vdd 0 taps_load w=7.22
XLdn5 ndn5 l14 vcml vcnl vdd 0 taps_load w=17.72

.control
set num_threads=1
tran 1u $&tend 0 5u
* core 5 has no y tap of its own: its dn tap is its y tap
foreach core 1 2 3 4 5
  meas tran fbp find i(vfb$core) at=590u
  meas tran fbm find i(vfb$core) at=790u
  if $core < 5
    set taps = ( up dn y )
  else
    set taps = ( up dn )
  end
  foreach tap $taps
    meas tran tp find i(v$tap$core) at=590u
    meas tran tm find i(v$tap$core) at=790u
    let r = (tp - tm)/(fbp - fbm)
    echo "$tap$core $&r" >> ratios.txt
  end
end
rusage cputime
.endc
.end
