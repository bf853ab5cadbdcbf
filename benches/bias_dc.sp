bias_dc: bias bank from a supply ramp, every output loaded as in use
* supply ramp 0 to 100 us; iref rises with it (1 GOhm source); trims through 10 kOhm
vdd vdd 0 pwl(0 0 100u {vdd})
vm_bank vdd vdd_bank 0
vm_iref iref iref_src 0
iref iref_src 0 pwl(0 0 100u 40n)
rref iref_src 0 1g
* trim codes: 4 to 1 ms, 0 to 1.2 ms, 7 to 1.4 ms, 4 after
vtin2 ts_in2 0 pwl(0 0 100u {vdd} 1m {vdd} 1.001m 0 1.2m 0 1.201m {vdd})
vtin1 ts_in1 0 pwl(0 0 1.2m 0 1.201m {vdd} 1.4m {vdd} 1.401m 0)
vtin0 ts_in0 0 pwl(0 0 1.2m 0 1.201m {vdd} 1.4m {vdd} 1.401m 0)
vtout2 ts_out2 0 pwl(0 0 100u {vdd} 1m {vdd} 1.001m 0 1.2m 0 1.201m {vdd})
vtout1 ts_out1 0 pwl(0 0 1.2m 0 1.201m {vdd} 1.4m {vdd} 1.401m 0)
vtout0 ts_out0 0 pwl(0 0 1.2m 0 1.201m {vdd} 1.4m {vdd} 1.401m 0)
rtin2 ts_in2 trim_in2 10k
rtin1 ts_in1 trim_in1 10k
rtin0 ts_in0 trim_in0 10k
rtout2 ts_out2 trim_out2 10k
rtout1 ts_out1 trim_out1 10k
rtout0 ts_out0 trim_out0 10k

xbank iref trim_in2 trim_in1 trim_in0 trim_out2 trim_out1 trim_out0 iu1 iu2 iu3 iu4 iu5
+ tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out
+ ta_cmp tb_cmp ith vcm vcn vdd_bank 0 tb_fall_cmp sgc_bias
* the IP's cascode gates on vcm, about 50 pF (review note): kit MIM
xcvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcvcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112

* tails into sgc_gm cells of the law's width (w = 0.22 + 10.5 n), inputs on vin, outputs
* into a node that follows vcm through 10 kOhm (in use, A cells hold the summing nodes);
* vin = vcm, lifted 0.1 V at 1.6 to 1.8 ms to move every tail node (output resistance)
esum sumsrc 0 vcm 0 1
rsum sumsrc sum 10k
ein vx 0 vcm 0 1
vlift vinsrc vx pwl(0 0 1.6m 0 1.601m 0.1)
rin vinsrc vin 10k
vm_tup1 tup1 tup1_load 0
x_tup1 vin vin sum tup1_load vcm vcn vdd 0 sgc_gm w=38.72
vm_tdn1 tdn1 tdn1_load 0
x_tdn1 vin vin sum tdn1_load vcm vcn vdd 0 sgc_gm w=27.52
vm_ty1 ty1 ty1_load 0
x_ty1 vin vin sum ty1_load vcm vcn vdd 0 sgc_gm w=7.22
vm_tup2 tup2 tup2_load 0
x_tup2 vin vin sum tup2_load vcm vcn vdd 0 sgc_gm w=29.095
vm_tdn2 tdn2 tdn2_load 0
x_tdn2 vin vin sum tdn2_load vcm vcn vdd 0 sgc_gm w=17.02
vm_ty2 ty2 ty2_load 0
x_ty2 vin vin sum ty2_load vcm vcn vdd 0 sgc_gm w=24.72
vm_tup3 tup3 tup3_load 0
x_tup3 vin vin sum tup3_load vcm vcn vdd 0 sgc_gm w=12.82
vm_tdn3 tdn3 tdn3_load 0
x_tdn3 vin vin sum tdn3_load vcm vcn vdd 0 sgc_gm w=14.92
vm_ty3 ty3 ty3_load 0
x_ty3 vin vin sum ty3_load vcm vcn vdd 0 sgc_gm w=21.22
vm_tup4 tup4 tup4_load 0
x_tup4 vin vin sum tup4_load vcm vcn vdd 0 sgc_gm w=8.095
vm_tdn4 tdn4 tdn4_load 0
x_tdn4 vin vin sum tdn4_load vcm vcn vdd 0 sgc_gm w=7.22
vm_ty4 ty4 ty4_load 0
x_ty4 vin vin sum ty4_load vcm vcn vdd 0 sgc_gm w=81.595
vm_tup5 tup5 tup5_load 0
x_tup5 vin vin sum tup5_load vcm vcn vdd 0 sgc_gm w=8.62
vm_tdn5 tdn5 tdn5_load 0
x_tdn5 vin vin sum tdn5_load vcm vcn vdd 0 sgc_gm w=17.72
* in and out cells: each role is two transconductors on one tail, as sgc_iocell draws it
vm_ta_in ta_in ta_in_load 0
x_ta_in_a vin vin sum ta_in_load vcm vcn vdd 0 sgc_gm w=84.22
x_ta_in_b vin vin sum ta_in_load vcm vcn vdd 0 sgc_gm w=84.22
vm_tb_in tb_in tb_in_load 0
x_tb_in_a vin vin sum tb_in_load vcm vcn vdd 0 sgc_gm w=84.22
x_tb_in_b vin vin sum tb_in_load vcm vcn vdd 0 sgc_gm w=84.22
vm_ta_out ta_out ta_out_load 0
x_ta_out_a vin vin sum ta_out_load vcm vcn vdd 0 sgc_gm w=29.095
x_ta_out_b vin vin sum ta_out_load vcm vcn vdd 0 sgc_gm w=29.095
vm_tb_out tb_out tb_out_load 0
x_tb_out_a vin vin sum tb_out_load vcm vcn vdd 0 sgc_gm w=50.095
x_tb_out_b vin vin sum tb_out_load vcm vcn vdd 0 sgc_gm w=50.095
vm_ta_cmp ta_cmp ta_cmp_load 0
x_ta_cmp vin vin sum ta_cmp_load vcm vcn vdd 0 sgc_gm w=84.22
vm_tb_cmp tb_cmp tb_cmp_load 0
x_tb_cmp vin vin sum tb_cmp_load vcm vcn vdd 0 sgc_gm w=42.22
vm_tb_fall_cmp tb_fall_cmp tb_fall_cmp_load 0
x_tb_fall_cmp vin vin sum tb_fall_cmp_load vcm vcn vdd 0 sgc_gm w=42.22
* ith into wake_cmp's threshold diode as it is drawn: two 2-stacks of nfet 0.6/20
vm_ith ith ith_load 0
xth1a ith_load ith_load th1 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xth1b th1 ith_load 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xth2a ith_load ith_load th2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xth2b th2 ith_load 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* iu pins from each core's local diode as sgc_core draws it: one quad device, four 2/20
* pfets in series, carrying the core's whole current
.subckt core_diode d vdd
XA d d a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB a1 d a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC a2 d a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD a3 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core_diode
vm_iu1 dio_iu1 iu1 0
xd_iu1 dio_iu1 vdd core_diode
vm_iu2 dio_iu2 iu2 0
xd_iu2 dio_iu2 vdd core_diode
vm_iu3 dio_iu3 iu3 0
xd_iu3 dio_iu3 vdd core_diode
vm_iu4 dio_iu4 iu4 0
xd_iu4 dio_iu4 vdd core_diode
vm_iu5 dio_iu5 iu5 0
xd_iu5 dio_iu5 vdd core_diode

.control
save all
tran 1u 1.8m 0 2u
meas tran iref_i avg i(vm_iref) from=0.9m to=1m
meas tran bank_i avg i(vm_bank) from=0.9m to=1m
meas tran vdd_v avg v(vdd) from=0.9m to=1m
meas tran vcm_v avg v(vcm) from=0.9m to=1m
meas tran vcn_v avg v(vcn) from=0.9m to=1m
meas tran vcm_500 find v(vcm) at=500u
let iunit = iref_i/8
let worst = 0
let sourced = 0
let vsd_min = 9
let iu_vmin = 9
compose cnt values 3.666666667 2.6 0.6666666667 2.75 1.6 2.333333333 1.2 1.4 2 0.75 0.6666666667 7.75 0.8 1.666666667 16 16 5.5 9.5 8 4 4 1.6
let k = 0
foreach name tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out ta_cmp tb_cmp tb_fall_cmp ith
  meas tran i_$name avg i(vm_$name) from=0.9m to=1m
  meas tran v_$name avg v($name) from=0.9m to=1m
  let sourced = sourced + i_$name
  let r = i_$name/(iunit*cnt[k])
  echo -n $name
  echo "_ratio = $&r"
  if abs(r - 1) > worst
    let worst = abs(r - 1)
  end
  if vdd_v - v_$name < vsd_min
    let vsd_min = vdd_v - v_$name
  end
  let k = k + 1
end
compose cntu values 7 8 6 8 7
let k = 0
foreach name iu1 iu2 iu3 iu4 iu5
  meas tran i_$name avg i(vm_$name) from=0.9m to=1m
  meas tran v_$name avg v($name) from=0.9m to=1m
  let r = i_$name/(iunit*cntu[k])
  echo -n $name
  echo "_ratio = $&r"
  if abs(r - 1) > worst
    let worst = abs(r - 1)
  end
  if v_$name < iu_vmin
    let iu_vmin = v_$name
  end
  let k = k + 1
end
let worst_pct = worst*100
echo "worst_pct = $&worst_pct"
let iref_na = iref_i*1e9
echo "iref_na = $&iref_na"
echo "vcm = $&vcm_v"
echo "vcn = $&vcn_v"
echo "vcm_at_500us = $&vcm_500"
echo "tail_vsd_min = $&vsd_min"
echo "iu_node_min = $&iu_vmin"
* the bank's own supply: all it draws from vdd less the tails it sources (iref's 40 nA in)
let own_na = (bank_i - sourced)*1e9
let own_iu = own_na/40
echo "own_supply_na = $&own_na"
echo "own_supply_iu = $&own_iu"
* settling from the start of the ramp: last time any line's output is outside 0.5% of
* its final value (ta_in l1, tup1 l3, tup2 l4, tdn1 l5, iu1 n1, and the two out tails)
let settle_us = 0
foreach name ta_in tup1 tup2 tdn1 iu1 ta_out tb_out
  let dev_$name = abs(i(vm_$name)/i_$name - 1)
  meas tran ts_$name when dev_$name=0.005 cross=last from=1u to=1m
  if ts_$name*1e6 > settle_us
    let settle_us = ts_$name*1e6
  end
end
echo "settle_us = $&settle_us"
* trims: code 0 at 1.1 to 1.2 ms, code 7 at 1.3 to 1.4 ms, against the counts: tb_in 14.2/16
* and 17.35/16 (legs 9/8 of the law's, which the in-cell's gain follows as about the 0.89th
* power), tb_out 8.5/9.5 and 10.25/9.5 (legs 1/4, 2/4, 1 on a base of 8.5), code 4 exact
let trim_worst = 0
let disturb = 0
compose e0 values 0.8875 0.8947368421
compose e7 values 1.084375 1.078947368
let k = 0
foreach name tb_in tb_out
  meas tran c0_$name avg i(vm_$name) from=1.1m to=1.2m
  meas tran c7_$name avg i(vm_$name) from=1.3m to=1.4m
  let r0 = c0_$name/i_$name
  let r7 = c7_$name/i_$name
  echo -n $name
  echo "_code0_ratio = $&r0"
  echo -n $name
  echo "_code7_ratio = $&r7"
  if abs(r0/e0[k] - 1) > trim_worst
    let trim_worst = abs(r0/e0[k] - 1)
  end
  if abs(r7/e7[k] - 1) > trim_worst
    let trim_worst = abs(r7/e7[k] - 1)
  end
  let k = k + 1
end
let trim_worst_pct = trim_worst*100
echo "trim_worst_pct = $&trim_worst_pct"
* the other outputs while the trims move, and with every tail node lifted 0.1 V
let lift = 0
foreach name tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in ta_out ta_cmp tb_cmp tb_fall_cmp ith iu1 iu2 iu3 iu4 iu5
  meas tran c0o_$name avg i(vm_$name) from=1.1m to=1.2m
  meas tran c7o_$name avg i(vm_$name) from=1.3m to=1.4m
  meas tran b_$name avg i(vm_$name) from=1.5m to=1.6m
  meas tran u_$name avg i(vm_$name) from=1.7m to=1.8m
  if abs(c0o_$name/i_$name - 1) > disturb
    let disturb = abs(c0o_$name/i_$name - 1)
  end
  if abs(c7o_$name/i_$name - 1) > disturb
    let disturb = abs(c7o_$name/i_$name - 1)
  end
  if abs(u_$name/b_$name - 1) > lift
    let lift = abs(u_$name/b_$name - 1)
  end
end
let trim_disturb_pct = disturb*100
let lift_pct = lift*100
echo "trim_disturb_pct = $&trim_disturb_pct"
echo "tail_lift_pct = $&lift_pct"
rusage cputime
.endc
.end
