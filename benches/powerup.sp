Bielet power-up from a 100 us supply ramp, clock at 10 kHz
* rst_n and en follow the supply through the bench's 10 kOhm; the supply current is written out
* and averaged over each clock period from the end of the ramp
.include ip/sgc_ladder.spice
.include ip/bielet_ctrl.spice
.include ip/bielet.spice
.param T=100u tclk={T/8} iu=40n

vdd vdd 0 pwl(0 0 100u {vdd})
vclk clks 0 pwl(0 0 {tclk/2-0.1n} 0 {tclk/2} {vdd} {tclk-0.1n} {vdd} {tclk} 0) r=0
rclk clks clk 10k
rrst vdd rst 10k
ren vdd en 10k
rclr wclr 0 10k
iref iref 0 pwl(0 0 100u {iu})
rref iref 0 1g
rti2 vdd ti2 10k
rti1 ti1 0 10k
rti0 ti0 0 10k
rto2 vdd to2 10k
rto1 to1 0 10k
rto0 to0 0 10k
rin in 0 1g
cin in 0 1p

Xdut vdd 0 iref in clk rst en ti2 ti1 ti0 to2 to1 to0 wclr wake yo yi bielet
vy yo yi 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch
tran 0.5u 1.6m 0 2u
let isup = vdd#branch
wrdata powerup.txt isup
.endc
.end
