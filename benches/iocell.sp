In-cell and out-cell gains against their counts, both chop states, every trim code, DC
* both cells on one bank (sgc_bias as the IP has it); the deck steps 32 states of tstate each,
* as a binary count: the input sign in bit 0, the chop bit in bit 1 and the trim code (trim_in
* and trim_out alike) in bits 2 to 4, and reads each probe 1 us before a state ends. The in-cell
* takes its input through the sensor's 1 GOhm || 1 pF and feeds a summing node held by an A
* transconductor; the out-cell takes it through 1 GOhm (more than the y taps' ~0.35 nS) on the
* ladder's ysum wire and feeds the wake comparator's input through a 0 V probe, as bielet joins
* yo and yi. The currents go to iocell.txt for meas/iocell.tcl.
.include benches/fixture.inc
* reltol 1e-5: Newton's residue on a summing node must stay well under 0.01% of the swing
.options reltol=1e-5
* Gear-2: nothing is held, and the trapezoidal rule rings on the probe currents (as in taps)
.options method=gear
* 100 us a state: on a step the in-cell's A loop (the sensor's 1 pF against A's mirror pole)
* rings at a 15 to 20 us period and is inside 1e-4 only after ~70 us at tt; 50 us states read
* a chop difference of 0.37% that was this ringing
.param tramp=100u tstart=300u tstate=100u iu=40n
* inputs: the pulse's 0.4 I_u into the in-cell, and about the first lobe's peak of y at the
* out-cell's input
.param amp_in={0.4*iu} amp_out={0.2*iu}
.csparam tstart={tstart}
.csparam tstate={tstate}
.csparam amp_in={amp_in}
.csparam amp_out={amp_out}
.csparam tend={tstart+32*tstate}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* bank with its reference, trims from the count below through 10 kOhm
iref iref 0 pwl(0 0 {tramp} {iu})
rref iref 0 1g
vt0 t0s 0 pulse(0 {vdd} {tstart+4*tstate} 2n 2n {4*tstate-2n} {8*tstate})
vt1 t1s 0 pulse(0 {vdd} {tstart+8*tstate} 2n 2n {8*tstate-2n} {16*tstate})
vt2 t2s 0 pulse(0 {vdd} {tstart+16*tstate} 2n 2n {16*tstate-2n} {32*tstate})
rti0 t0s ti0 10k
rti1 t1s ti1 10k
rti2 t2s ti2 10k
rto0 t0s to0 10k
rto1 t1s to1 10k
rto2 t2s to2 10k
Xbank iref ti2 ti1 ti0 to2 to1 to0 iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3
+ tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp
+ sgc_bias
* the cores' reference sinks, on the supply in place of the cores' local diodes
riu1 vdd iu1 1k
riu2 vdd iu2 1k
riu3 vdd iu3 1k
riu4 vdd iu4 1k
riu5 vdd iu5 1k

* second bank: the tail of the in-cell's load only
Xload il1 il2 il3 il4 il5 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 lcmp
+ l19 l20 vcml vcnl vdd 0 l21 fixture_bias

* chop bits as the logic drives them, 2 kOhm and 2 ns edges
vch chs 0 pulse(0 {vdd} {tstart+2*tstate} 2n 2n {2*tstate-2n} {4*tstate})
rchin chs ch_in 2k
rchout chs ch_out 2k

* inputs: +amp, then -amp, from the ramp's end; 1 us edges
iin_dc 0 in pwl(0 0 {tramp} {amp_in})
iin_step 0 in pulse(0 {-2*amp_in} {tstart+tstate} 1u 1u {tstate-1u} {2*tstate})
rin in 0 1g
cin in 0 1p
iys_dc 0 ysum pwl(0 0 {tramp} {amp_out})
iys_step 0 ysum pulse(0 {-2*amp_out} {tstart+tstate} 1u 1u {tstate-1u} {2*tstate})
rys ysum 0 1g
cys ysum 0 40f

* the cells as sgc_ladder places them
Xin in s1 ch_in vcm vcn ta_in tb_in vdd 0 sgc_iocell wa=84.22 wb=84.22
Xout ysum yo ch_out vcm vcn ta_out tb_out vdd 0 sgc_iocell wa=29.095 wb=50.095

* in-cell load: core 1's summing node, its A transconductor in the diode role; 8 units from
* the second bank against core 1's 7 keep the W law's density
vps1 s1 ns1 0
XLs1 vcm ns1 ns1 lcmp vcm vcn vdd 0 sgc_gm w=84.22
cs1 ns1 0 20f

* out-cell load: the wake comparator on the bank's tails, as bielet wires it
vy yo yi 0
Xcmp yi cmp ith ta_cmp tb_cmp vcm vcn vdd 0 tb_fall_cmp wake_cmp
ccmp cmp 0 5f

.control
set num_threads=1
save vps1#branch vy#branch vcm vcn
tran 1u $&tend 0 5u
echo "amp_in $&amp_in" > iocell.txt
echo "amp_out $&amp_out" >> iocell.txt
meas tran vcm_v find v(vcm) at=$&tstart
echo "vcm $&vcm_v" >> iocell.txt
let state = 0
while state < 32
  let code = floor(state/4)
  let chop = floor(state/2) - 2*floor(state/4)
  let sign = state - 2*floor(state/2)
  let at = tstart + (state + 1)*tstate - 1u
  meas tran iin_read find i(vps1) at=$&at
  meas tran iout_read find i(vy) at=$&at
  if sign = 0
    set s = p
  else
    set s = m
  end
  set c = "$&code"
  set h = "$&chop"
  echo "in_c{$c}_ch{$h}_$s $&iin_read" >> iocell.txt
  echo "out_c{$c}_ch{$h}_$s $&iout_read" >> iocell.txt
  let state = state + 1
end
rusage cputime
.endc
.end
