Bielet impulse response at a 10 kHz sample clock, with its pulse-free twin
* rst_n rises trst after the start, once the bank has settled; slot 0 of period 0 starts on the
* second clk edge after it (t0); the pulse covers period k0 with both edges in slot 7; y[k] is
* read 1 us before the end of slot 3 of period k0 + k, so the twin subtracts drift, offsets and
* the fs/2 ripple sample by sample. The instants go to timing.txt for the measurement.
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice
.include benches/fixture_ip.inc

* KLU: the sparse solver spent ten times longer factoring the full IP
.options klu
.param tramp=100u
.param T=100u tclk={T/8} trst=500u t0={trst+1.5*tclk} k0=8 iu=40n upulse={0.4*iu}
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
echo "t1 $&t1" > timing.txt
echo "period $&period" >> timing.txt
echo "p0 $&p0" >> timing.txt
echo "np $&np" >> timing.txt
echo "u $&u" >> timing.txt
echo "iu $&iu" >> timing.txt
save vy1#branch vy2#branch v.xtwin.vsup#branch xdut.xip.p2 xdut.xip.cmp xtwin.xip.cmp
tran 0.5u $&tstop 0 2u
let y = vy1#branch
let ytwin = vy2#branch
let isup = v.xtwin.vsup#branch
let p2 = xdut.xip.p2
let cmp = xdut.xip.cmp
let cmptwin = xtwin.xip.cmp
wrdata ir10k.txt y ytwin isup p2 cmp cmptwin
rusage cputime
.endc
.end
