bank_start: the bias bank from a supply ramp, and with vcm and vcn held at 0 V or at vdd
* through the ramp (released at 100 us); every start read at the notional reset, 500 us
.include benches/fixture.inc
vdd vdd 0 pwl(0 0 100u {vdd})
* holds (bench): kit nfet to vss or pfet to vdd, on until 100 us; L = 1 so that an off hold
* leaks ~fA (a 0.15 um pfet leaked ~10 nA into vcn at ff_hot and moved it 60 mV)
vhn hn_s 0 pwl(0 {vdd} 100u {vdd} 101u 0)
vhp hp_s 0 pwl(0 0 100u 0 101u {vdd})
rhn hn_s hn 10k
rhp hp_s hp 10k
* tails into one node at 0.55 vdd (a tail node), iu sinks from one at 0.5 vdd, through 10 kOhm
etl tl_s 0 vdd 0 0.55
eiu iu_s 0 vdd 0 0.5

* start a: plain ramp
Xba iu_a iu_a iu_a iu_a iu_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a tl_a vcm_a vcn_a vdd 0 tl_a fixture_bias
vmt_a tl_a tlr_a 0
rt_a tlr_a tl_s 10k
vmi_a iu_s iur_a 0
ri_a iur_a iu_a 10k
* the IP's gates on vcm (~50 pF, review note) and on vcn (~4 pF): kit MIM
xcm1_a vcm_a 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcm2_a vcm_a 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcn_a vcn_a 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* start b: vcm, vcn at 0
Xbb iu_b iu_b iu_b iu_b iu_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b tl_b vcm_b vcn_b vdd 0 tl_b fixture_bias
vmt_b tl_b tlr_b 0
rt_b tlr_b tl_s 10k
vmi_b iu_s iur_b 0
ri_b iur_b iu_b 10k
* the IP's gates on vcm (~50 pF, review note) and on vcn (~4 pF): kit MIM
xcm1_b vcm_b 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcm2_b vcm_b 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcn_b vcn_b 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xhvcm_b vcm_b hn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhvcn_b vcn_b hn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start c: vcm, vcn at vdd
Xbc iu_c iu_c iu_c iu_c iu_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c tl_c vcm_c vcn_c vdd 0 tl_c fixture_bias
vmt_c tl_c tlr_c 0
rt_c tlr_c tl_s 10k
vmi_c iu_s iur_c 0
ri_c iur_c iu_c 10k
* the IP's gates on vcm (~50 pF, review note) and on vcn (~4 pF): kit MIM
xcm1_c vcm_c 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcm2_c vcm_c 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcn_c vcn_c 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xhvcm_c vcm_c hp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhvcn_c vcn_c hp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save vcm_a vcm_b vcm_c vcn_a vcn_b vcn_c vmt_a#branch vmt_b#branch vmt_c#branch vmi_a#branch vmi_b#branch vmi_c#branch
* 1 us steps: at 5 us the forced starts' tails read 0.34% off at ss_cold, at 1 us 0.007%;
* currents are averaged over 10 us: the 10 kOhm probes of a few fF ring step to step
tran 0.5u 600u 0 1u
meas tran vcm_v find v(vcm_a) at=500u
meas tran vcn_v find v(vcn_a) at=500u
meas tran vcm_400 find v(vcm_a) at=400u
meas tran vcm_600 find v(vcm_a) at=600u
meas tran xt_a avg i(vmt_a) from=490u to=500u
meas tran xi_a avg i(vmi_a) from=490u to=500u
echo "vcm_v = $&vcm_v"
echo "vcn_v = $&vcn_v"
* the ramp's own drift over the 100 us after reset
let vcm_drift_mv = abs(vcm_600 - vcm_v)*1000
echo "vcm_drift_mv = $&vcm_drift_mv"
let em = 0
let en = 0
let et = 0
foreach c b c
  meas tran xm_$c find v(vcm_$c) at=500u
  meas tran xn_$c find v(vcn_$c) at=500u
  meas tran xt_$c avg i(vmt_$c) from=490u to=500u
  meas tran xi_$c avg i(vmi_$c) from=490u to=500u
  if abs(xm_$c - vcm_v) > em
    let em = abs(xm_$c - vcm_v)
  end
  if abs(xn_$c - vcn_v) > en
    let en = abs(xn_$c - vcn_v)
  end
  if abs(xt_$c/xt_a - 1) > et
    let et = abs(xt_$c/xt_a - 1)
  end
  if abs(xi_$c/xi_a - 1) > et
    let et = abs(xi_$c/xi_a - 1)
  end
end
* settling: last time any start is more than 1 mV off its ramp value at 500 us
let dma = abs(v(vcm_a) - vcm_v)
let dmb = abs(v(vcm_b) - vcm_v)
let dmc = abs(v(vcm_c) - vcm_v)
let dna = abs(v(vcn_a) - vcn_v)
let dnb = abs(v(vcn_b) - vcn_v)
let dnc = abs(v(vcn_c) - vcn_v)
meas tran sma when dma=1m cross=last
meas tran smb when dmb=1m cross=last
meas tran smc when dmc=1m cross=last
meas tran sna when dna=1m cross=last
meas tran snb when dnb=1m cross=last
meas tran snc when dnc=1m cross=last
let st = sma
if smb > st
  let st = smb
end
if smc > st
  let st = smc
end
if sna > st
  let st = sna
end
if snb > st
  let st = snb
end
if snc > st
  let st = snc
end
let settle_1mv_us = st*1e6
echo "settle_1mv_us = $&settle_1mv_us"
let vcm_err_mv = em*1000
let vcn_err_mv = en*1000
let tails_err_pct = et*100
echo "vcm_err_mv = $&vcm_err_mv"
echo "vcn_err_mv = $&vcn_err_mv"
echo "tails_err_pct = $&tails_err_pct"
rusage cputime
.endc
.end
