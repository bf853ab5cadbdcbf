Bielet peak time at 10 kHz and at 2 kHz sample clocks, with pulse-free twins
* two transients a clock (the twin, then the pulse run); rst_n rises at trst, once the bank has
* settled; the pulse is in period k0 and the response is read for nread samples, in which the
* peak time is searched: the first lobe peaks at k = 11 and the trough follows at k = 25, so
* nread = 18 holds the whole lobe and no other. The instants go to timing.txt, prefixed by the
* clock; u, the pulse's height, scales the IR error over the read window.
* Each clock's twin is the same circuit run first with the pulse off (alterparam and reset keep
* the run's mismatch draw); the pulse run's vectors are interpolated onto the twin's time points.
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice
.include benches/fixture_ip.inc

.param Tfast=100u Tslow=500u
* KLU: the sparse solver spent ten times longer factoring the full IP
.options klu
* xmu 0.49: the trapezoidal rule with a trace of backward Euler, which damps its point-to-point
* ringing on the logic's nodes and on the extraction's stiff nodes (doc/failures.md)
.options xmu=0.49
* gmin 1e-15: ngspice's default puts 1e-12 S beside every pn junction, some 10 pS on each hold
* node, which sank a held pair by 0.3 to 0.6 mV over a 200 us hold and took 0.5% a period off
* one core's loop gain at 2 kHz (0.1% at 10 kHz): a conductance the devices do not have
* (doc/failures.md)
.options gmin=1e-15
.param tramp=100u
.param T={Tfast} tclk={T/8} trst=500u t0={trst+1.5*tclk} k0=4 nread=18 iu=40n upulse={0.4*iu}
+ tread={T/100}
* pulse_on: 0 for the twin, 1 for the pulse run
.param pulse_on=0
.csparam t1={t0+(k0+1)*T+4*tclk-tread}
.csparam tpulse={t0+k0*T+4*tclk-tread}
.csparam period={T}
.csparam tstop={t0+(k0+nread+1)*T}
.csparam nsearch={nread}
.csparam tslow={Tslow}
.csparam u={upulse}

vclk clks 0 pwl(0 0 {tclk/2-0.1n} 0 {tclk/2} {vdd} {tclk-0.1n} {vdd} {tclk} 0) r=0
vrst rsts 0 pwl(0 0 {trst} 0 {trst+50n} {vdd})
iin 0 in pwl(0 0 {t0+k0*T-tclk/2} 0 {t0+k0*T-tclk/2+1u} {pulse_on*upulse} {t0+(k0+1)*T-tclk/2}
+ {pulse_on*upulse} {t0+(k0+1)*T-tclk/2+1u} 0)

Xdut clks rsts in yo yi fixture_ip
vy yo yi 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vy#branch xdut.xip.p2
echo "fast_t1 $&t1" > timing.txt
echo "fast_tpulse $&tpulse" >> timing.txt
echo "fast_period $&period" >> timing.txt
echo "search $&nsearch" >> timing.txt
echo "u $&u" >> timing.txt
* 10 kHz: the twin (tran1), then the pulse run (tran2)
tran 0.5u $&tstop 0 2u
rusage cputime
alterparam pulse_on=1
reset
tran 0.5u $&tstop 0 2u
rusage cputime
setplot tran1
let ytwin = vy#branch
let y = interpolate(tran2.vy#branch)
let p2 = interpolate(tran2.xdut.xip.p2)
wrdata scale10k.txt y ytwin p2
let slow = tslow
alterparam T = $&slow
alterparam pulse_on=0
reset
echo "slow_t1 $&t1" >> timing.txt
echo "slow_tpulse $&tpulse" >> timing.txt
echo "slow_period $&period" >> timing.txt
* 2 kHz: the twin (tran3), then the pulse run (tran4); steps of at most 2 us, as at 10 kHz: at
* 10 us the trapezoidal rule rang on the kit flops' internal nodes and a slot was lost at 27 C
* (doc/failures.md)
tran 2u $&tstop 0 2u
rusage cputime
alterparam pulse_on=1
reset
tran 2u $&tstop 0 2u
rusage cputime
setplot tran3
let ytwin = vy#branch
let y = interpolate(tran4.vy#branch)
let p2 = interpolate(tran4.xdut.xip.p2)
wrdata scale2k.txt y ytwin p2
.endc
.end
