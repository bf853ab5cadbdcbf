Bielet power-up from a 100 us supply ramp, clock at 10 kHz
* rst_n rises 400 us after the end of the ramp, as the datasheet requires, through the fixture's
* 10 kOhm: released with the supply, the filter starts while the bank is still settling, from
* saturated states, and the comparator crosses its threshold for 1 to 2 ms (doc/failures.md).
* The supply current is written out and averaged over each clock period from the end of the ramp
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
.param T=100u tclk={T/8} iu=40n trst=500u
.csparam tstart={tramp}
.csparam period={T}

vclk clks 0 pwl(0 0 {tclk/2-0.1n} 0 {tclk/2} {vdd} {tclk-0.1n} {vdd} {tclk} 0) r=0
vrst rsts 0 pwl(0 0 {trst} 0 {trst+50n} {vdd})

Xdut clks rsts in yo yi fixture_ip
vy yo yi 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tstart $&tstart" > timing.txt
echo "period $&period" >> timing.txt
save v.xdut.vsup#branch
tran 0.5u 1.6m 0 2u
let isup = v.xdut.vsup#branch
wrdata powerup.txt isup
rusage cputime
.endc
.end
