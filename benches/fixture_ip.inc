* full-IP fixture: one Bielet with its own supply source vsup (ramp of tramp; its current is the
* IP's own), clk and rst_n from the deck's shared sources through 10 kOhm each, en on the supply
* and wake_clr on ground through 10 kOhm, the reference rising with the supply from a 1 GOhm
* source, trims at mid-scale code 4, and iin loaded by the sensor's 1 GOhm || 1 pF (the deck
* drives its pulse into iin). yo and yi are joined by the deck through a 0 V probe.
.subckt fixture_ip clks rsts iin yo yi iu=40n
vsup supply 0 pwl(0 0 {tramp} {vdd})
rclk clks clk 10k
rrst rsts rst 10k
ren supply en 10k
rwclr wclr 0 10k

iref iref 0 pwl(0 0 {tramp} {iu})
rref iref 0 1g

rti2 supply ti2 10k
rti1 ti1 0 10k
rti0 ti0 0 10k
rto2 supply to2 10k
rto1 to1 0 10k
rto0 to0 0 10k

rin iin 0 1g
cin iin 0 1p

Xip supply 0 iref iin clk rst en ti2 ti1 ti0 to2 to1 to0 wclr wake yo yi bielet
.ends fixture_ip
