Bielet peak time at 10 kHz and at 2 kHz sample clocks, with pulse-free twins
* one run a clock; rst_n rises at 500 us, once the bank has settled; the pulse is in period 4
* and the response is read to period 20
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice
.param T=100u tclk={T/8} t0={500u+tclk*1.5} k0=4 iu=40n upulse={0.4*iu}

vdd vdd 0 pwl(0 0 100u {vdd})
vdd2 vdd2 0 pwl(0 0 100u {vdd})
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
iref1 iref1 0 pwl(0 0 100u {iu})
rref1 iref1 0 1g
iref2 iref2 0 pwl(0 0 100u {iu})
rref2 iref2 0 1g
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
save vy1#branch vy2#branch xdut.p2
tran 0.5u 2.7m 0 2u
let y = vy1#branch
let ytwin = vy2#branch
let p2 = xdut.p2
wrdata scale10k.txt y ytwin p2
alterparam T=500u
reset
tran 2u 11.5m 0 10u
let y = vy1#branch
let ytwin = vy2#branch
let p2 = xdut.p2
wrdata scale2k.txt y ytwin p2
.endc
.end
