cmp_dc: wake comparator trip points, hysteresis, delay and supply, biased by the bank
vdd vdd 0 pwl(0 0 100u {vdd})
vm_iref iref iref_src 0
iref iref_src 0 40n
rref iref_src 0 1g
* trims at code 4
vtin2 trim_in2 0 pwl(0 0 100u {vdd})
vtout2 trim_out2 0 pwl(0 0 100u {vdd})
xbank iref trim_in2 0 0 trim_out2 0 0 dump dump dump dump dump
+ dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump
+ ta tb ith vcm vcn vdd 0 tb_fall sgc_bias
* unused bank outputs, parked
vdump dump 0 0.9

* comparator lines through meters, for its supply
vm_ta ta ta_c 0
vm_tb tb tb_c 0
vm_tb_fall tb_fall tb_fall_c 0
vm_ith ith ith_c 0
vm_cmp vdd vdd_c 0
xcmp in out ith_c ta_c tb_c vcm vcn vdd_c 0 tb_fall_c wake_cmp
* out drives one standard-cell input
xload out 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1

* input: a real source, 1 GOhm in parallel; current into in counts positive.
* idle to 0.8 ms, -16 to +16 nA over 20 ms and back (1.6 pA/us), then a 0 to 16 nA step
* (1 us edge) at 41.5 ms
isrc 0 src pwl(0 0 0.6m 0 0.8m -16n 20.8m 16n 40.8m -16n 41m 0 41.5m 0 41.501m 16n)
rsrc src 0 1g
vm_in src in 0

.control
tran 2u 41.6m 0 10u
meas tran vdd_v avg v(vdd) from=0.5m to=0.6m
let half = vdd_v/2
* idle supply: the comparator's own current and the bank lines it takes
foreach name ta tb tb_fall ith cmp
  meas tran i_$name avg i(vm_$name) from=0.5m to=0.6m
end
let supply_na = (i_ta + i_tb + i_tb_fall + i_ith + i_cmp)*1e9
let supply_iu = supply_na/40
echo "supply_na = $&supply_na"
echo "supply_iu = $&supply_iu"
meas tran out_idle max v(out) from=0.5m to=0.6m
echo "out_idle_v = $&out_idle"
* trips on the rising and falling ramps; the comparator has no hysteresis, so hyst_* is the
* lag of its high-impedance nodes at 1.6 pA/us
* rising ramp: the negative side releases, then the positive side trips
meas tran t_pos when v(out)=$&half rise=1 from=0.8m to=20.8m
meas tran t_neg_off when v(out)=$&half fall=1 from=0.8m to=20.8m
* falling ramp: the positive side releases, then the negative side trips
meas tran t_pos_off when v(out)=$&half fall=1 from=20.8m to=40.8m
meas tran t_neg when v(out)=$&half rise=1 from=20.8m to=40.8m
meas tran i_pos find i(vm_in) at=t_pos
meas tran i_neg find i(vm_in) at=t_neg
meas tran i_pos_off find i(vm_in) at=t_pos_off
meas tran i_neg_off find i(vm_in) at=t_neg_off
let trip_pos_na = i_pos*1e9
let trip_neg_na = i_neg*1e9
let hyst_pos_na = (i_pos - i_pos_off)*1e9
let hyst_neg_na = (i_neg_off - i_neg)*1e9
echo "trip_pos_na = $&trip_pos_na"
echo "trip_neg_na = $&trip_neg_na"
echo "hyst_pos_na = $&hyst_pos_na"
echo "hyst_neg_na = $&hyst_neg_na"
* output edges over the triangle: four without chatter
let hi = v(out) gt half
let win = (time gt 0.8m)*(time lt 40.8m)
let n = length(hi)
let edge = abs(hi[1,n-1] - hi[0,n-2])*win[1,n-1]
let out_edges = mean(edge)*(n-1)
echo "out_edges = $&out_edges"
* step: from its mid-edge to out at vdd/2
meas tran t_step when v(out)=$&half rise=1 from=41.5m
let delay_us = (t_step - 41.5005m)*1e6
echo "delay_us = $&delay_us"
.endc
.end
