Bielet impulse response at a 10 kHz sample clock, with its pulse-free twin
* rst_n rises 400 us after the supply ramp, once the bank has settled; slot 0 of period 0 starts
* on the second clk edge after it (518.75 us); the pulse
* covers period 8 with both edges in slot 7; y[k] is read 1 us before the end of slot 3 of
* period 8 + k, so the twin subtracts drift, offsets and the fs/2 ripple sample by sample
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice

.param T=100u tclk={T/8} t0=518.75u k0=8 iu=40n upulse={0.4*iu}

* supply: 100 us ramp; the twin has its own source so its idle current is the power figure
vdd vdd 0 pwl(0 0 100u {vdd})
vdd2 vdd2 0 pwl(0 0 100u {vdd})

* clock, reset, enable through 10 kOhm; the clock's 0.1 ns edges sit on source breakpoints,
* which ngspice needs to resolve the kit flops
vclk clks 0 pwl(0 0 {tclk/2-0.1n} 0 {tclk/2} {vdd} {tclk-0.1n} {vdd} {tclk} 0) r=0
rclk1 clks clk1 10k
rclk2 clks clk2 10k
vrst rsts 0 pwl(0 0 500u 0 500.05u {vdd})
rrst1 rsts rst1 10k
rrst2 rsts rst2 10k
ren1 vdd en1 10k
ren2 vdd2 en2 10k
rclr1 wclr1 0 10k
rclr2 wclr2 0 10k

* bias reference, 1 GOhm source, rising with the supply as a real reference does
iref1 iref1 0 pwl(0 0 100u {iu})
rref1 iref1 0 1g
iref2 iref2 0 pwl(0 0 100u {iu})
rref2 iref2 0 1g

* trims at mid-scale, code 4
rti21 vdd ti21 10k
rti11 ti11 0 10k
rti01 ti01 0 10k
rto21 vdd to21 10k
rto11 to11 0 10k
rto01 to01 0 10k
rti22 vdd2 ti22 10k
rti12 ti12 0 10k
rti02 ti02 0 10k
rto22 vdd2 to22 10k
rto12 to12 0 10k
rto02 to02 0 10k

* input: one-period pulse of 0.4 I_u, 1 GOhm || 1 pF, 1 us edges; the twin gets the same source idle
iin1 0 in1 pwl(0 0 {t0+k0*T-tclk/2} 0 {t0+k0*T-tclk/2+1u} {upulse} {t0+(k0+1)*T-tclk/2} {upulse} {t0+(k0+1)*T-tclk/2+1u} 0)
rin1 in1 0 1g
cin1 in1 0 1p
rin2 in2 0 1g
cin2 in2 0 1p

Xdut vdd 0 iref1 in1 clk1 rst1 en1 ti21 ti11 ti01 to21 to11 to01 wclr1 wake1 yo1 yi1 bielet
vy1 yo1 yi1 0
Xtwin vdd2 0 iref2 in2 clk2 rst2 en2 ti22 ti12 ti02 to22 to12 to02 wclr2 wake2 yo2 yi2 bielet
vy2 yo2 yi2 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vy1#branch vy2#branch vdd2#branch xdut.p2 xdut.p1 xdut.cmp xtwin.cmp
tran 0.5u 7.45m 0 2u
let y = vy1#branch
let ytwin = vy2#branch
let isup = vdd2#branch
let p1 = xdut.p1
let p2 = xdut.p2
let cmp = xdut.cmp
let cmptwin = xtwin.cmp
wrdata ir10k.txt y ytwin isup p1 p2 cmp cmptwin
rusage cputime
.endc
.end
