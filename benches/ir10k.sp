Bielet impulse response at a 10 kHz sample clock, with its pulse-free twin
* rst_n rises trst after the start, once the bank has settled; slot 0 of period 0 starts on the
* second clk edge after it (t0); the pulse covers period k0 with both edges in slot 7; y[k] is
* read 1 us before the end of slot 3 of period k0 + k, so the twin subtracts drift, offsets and
* the fs/2 ripple sample by sample. The instants go to timing.txt for the measurement.
* The twin is the same circuit run again with the pulse off (alterparam and reset keep the run's
* mismatch draw), so under mismatch it carries the same offsets and drift as the pulse run (R1).
* It runs first: the supply current and the idle figures are read on its own time points, and
* the pulse run's vectors are interpolated onto them (both runs have points on every clock edge).
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice
.include benches/fixture_ip.inc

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
.param T=100u tclk={T/8} trst=500u t0={trst+1.5*tclk} k0=8 iu=40n upulse={0.4*iu}
* pulse_on: 0 for the twin, 1 for the pulse run
.param pulse_on=0
.csparam t1={t0+(k0+1)*T+4*tclk-1u}
.csparam period={T}
.csparam p0={t0+10*T}
.csparam np=50
.csparam u={upulse}
.csparam iu={iu}
.csparam tstop={t0+(k0+61)*T}

* clock with 0.1 ns edges on source breakpoints, which ngspice needs to resolve the kit flops
vclk clks 0 pwl(0 0 {tclk/2-0.1n} 0 {tclk/2} {vdd} {tclk-0.1n} {vdd} {tclk} 0) r=0
vrst rsts 0 pwl(0 0 {trst} 0 {trst+50n} {vdd})

* one-period pulse of 0.4 I_u, 1 us edges; the twin's input stays idle
iin 0 in pwl(0 0 {t0+k0*T-tclk/2} 0 {t0+k0*T-tclk/2+1u} {pulse_on*upulse} {t0+(k0+1)*T-tclk/2}
+ {pulse_on*upulse} {t0+(k0+1)*T-tclk/2+1u} 0)

Xdut clks rsts in yo yi fixture_ip
vy yo yi 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "t1 $&t1" > timing.txt
echo "period $&period" >> timing.txt
echo "p0 $&p0" >> timing.txt
echo "np $&np" >> timing.txt
echo "u $&u" >> timing.txt
echo "iu $&iu" >> timing.txt
save vy#branch v.xdut.vsup#branch xdut.xip.p2 xdut.xip.cmp
* the twin
tran 0.5u $&tstop 0 2u
rusage cputime
* the pulse run, same mismatch draw
alterparam pulse_on=1
reset
tran 0.5u $&tstop 0 2u
rusage cputime
setplot tran1
let ytwin = vy#branch
let isup = v.xdut.vsup#branch
let cmptwin = xdut.xip.cmp
let y = interpolate(tran2.vy#branch)
let p2 = interpolate(tran2.xdut.xip.p2)
let cmp = interpolate(tran2.xdut.xip.cmp)
wrdata ir10k.txt y ytwin isup p2 cmp cmptwin
.endc
.end
