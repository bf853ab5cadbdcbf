Bielet peak time at 10 kHz and at 2 kHz sample clocks, with pulse-free twins
* one run a clock; rst_n rises at trst, once the bank has settled; the pulse is in period k0 and
* the response is read to period k0 + 31, so the first lobe (peak at k = 11) lies well inside
* the first half of the samples; the instants go to timing.txt, prefixed by the clock
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice
.include benches/fixture_ip.inc

.param Tfast=100u Tslow=500u
* KLU: the sparse solver spent ten times longer factoring the full IP
.options klu
.param tramp=100u
.param T={Tfast} tclk={T/8} trst=500u t0={trst+1.5*tclk} k0=4 iu=40n upulse={0.4*iu} tread={T/100}
.csparam t1={t0+(k0+1)*T+4*tclk-tread}
.csparam tpulse={t0+k0*T+4*tclk-tread}
.csparam period={T}
.csparam tstop={t0+(k0+32)*T}
.csparam tslow={Tslow}

vclk clks 0 pwl(0 0 {tclk/2-0.1n} 0 {tclk/2} {vdd} {tclk-0.1n} {vdd} {tclk} 0) r=0
vrst rsts 0 pwl(0 0 {trst} 0 {trst+50n} {vdd})
iin1 0 in1 pwl(0 0 {t0+k0*T-tclk/2} 0 {t0+k0*T-tclk/2+1u} {upulse} {t0+(k0+1)*T-tclk/2} {upulse}
+ {t0+(k0+1)*T-tclk/2+1u} 0)

Xdut clks rsts in1 yo1 yi1 fixture_ip
vy1 yo1 yi1 0
Xtwin clks rsts in2 yo2 yi2 fixture_ip
vy2 yo2 yi2 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vy1#branch vy2#branch xdut.xip.p2
echo "fast_t1 $&t1" > timing.txt
echo "fast_tpulse $&tpulse" >> timing.txt
echo "fast_period $&period" >> timing.txt
tran 0.5u $&tstop 0 2u
let y = vy1#branch
let ytwin = vy2#branch
let p2 = xdut.xip.p2
wrdata scale10k.txt y ytwin p2
rusage cputime
let slow = tslow
alterparam T = $&slow
reset
echo "slow_t1 $&t1" >> timing.txt
echo "slow_tpulse $&tpulse" >> timing.txt
echo "slow_period $&period" >> timing.txt
* steps of at most 2 us, as at 10 kHz: at 10 us the trapezoidal rule rang on the kit flops'
* internal nodes and a slot was lost at 27 C (doc/failures.md)
tran 2u $&tstop 0 2u
let y = vy1#branch
let ytwin = vy2#branch
let p2 = xdut.xip.p2
wrdata scale2k.txt y ytwin p2
rusage cputime
.endc
.end
