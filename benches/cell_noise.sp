Noise a memory cell holds when S1 opens, an estimate from .noise with S1 closed
* the loop bench's tracking cell at 40 nA (8 units): its summing node takes a 1 GOhm source.
* ngspice has no periodic noise analysis, so the held noise is taken as the hold pair's whole
* differential noise voltage while S1 is closed (integrated from 1 Hz to 1 GHz), which S1
* freezes when it opens. Its transimpedance from the summing node at 10 Hz (1 over the A
* transconductor's gm) refers it to the cell's input; held_noise is that over the A tail.
.include benches/fixture.inc
.param iu=40n

vdd vdd 0 {vdd}
Xbias iu1 iu2 iu3 iu4 iu5 tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5
+ ta_in tb_in ta_out tb_out ta_cmp tb_cmp ith vcm vcn vdd 0 tb_fall_cmp fixture_bias i0=40n
von on 0 {vdd}
ron on onr 2k
voff off 0 0
roff off offr 2k

isrc 0 sp dc 0 ac 1
rsp sp 0 1g
* A tail through a probe
vta ta_cmp ta_p 0
Xm sp op hpp hnp hpp hnp onr offr offr onr offr onr vcm ta_p tb_out vcn vdd 0 sgc_mem w=84.22
vop op op_l 0
Xlp vcm op_l op_l ta_in vcm vcn vdd 0 sgc_gm w=100

.control
set num_threads=1
op
let tail = abs(i(vta))
ac lin 1 10 10
let z = abs(v(hpp)-v(hnp))
noise v(hpp,hnp) isrc dec 20 1 1g
let vn = noise2.onoise_total
let zin = ac1.z
let ia = op1.tail
let held = vn/zin/ia
let tail_na = 1e9*ia
let hold_uv = 1e6*vn
let z_mohm = 1e-6*zin
echo "tail_na = $&tail_na"
echo "hold_noise_uv = $&hold_uv"
echo "z_mohm = $&z_mohm"
echo "held_noise = $&held"
.endc
.end
