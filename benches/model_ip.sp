Bielet impulse response to k = 15 at a 10 kHz sample clock, with its pulse-free twin, for the model
* ir10k's circuit, pulse and read instants, cut after the first lobe: the model's peak (k = 11)
* is held against this run's. The twin runs first on the same mismatch draw and is subtracted
* sample by sample.
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice
.include benches/fixture_ip.inc

* KLU: the sparse solver spent ten times longer factoring the full IP
.options klu
* xmu 0.49 as in ir10k: the trapezoidal rule with a trace of backward Euler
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
.csparam u={upulse}
.csparam tstop={t0+(k0+16)*T}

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
echo "u $&u" >> timing.txt
save vy#branch xdut.xip.p2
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
let y = interpolate(tran2.vy#branch)
let p2 = interpolate(tran2.xdut.xip.p2)
wrdata model_ip.txt y ytwin p2
.endc
.end
