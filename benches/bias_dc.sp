bias_dc: bias bank from a supply ramp, every output loaded as in use
vdd vdd 0 pwl(0 0 100u {vdd})
* bank supply through a meter, for its own current
vm_bank vdd vdd_bank 0
* iref: 40 nA pulled out of the pin by a real source, 1 GOhm in parallel
vm_iref iref iref_src 0
iref iref_src 0 40n
rref iref_src 0 1g
* trims: code 4 until 1 ms, code 0 until 1.2 ms, code 7 after
vtin2 trim_in2 0 pwl(0 0 100u {vdd} 1m {vdd} 1.001m 0 1.2m 0 1.201m {vdd})
vtin1 trim_in1 0 pwl(0 0 1.2m 0 1.201m {vdd})
vtin0 trim_in0 0 pwl(0 0 1.2m 0 1.201m {vdd})
vtout2 trim_out2 0 pwl(0 0 100u {vdd} 1m {vdd} 1.001m 0 1.2m 0 1.201m {vdd})
vtout1 trim_out1 0 pwl(0 0 1.2m 0 1.201m {vdd})
vtout0 trim_out0 0 pwl(0 0 1.2m 0 1.201m {vdd})

xbank iref trim_in2 trim_in1 trim_in0 trim_out2 trim_out1 trim_out0 iu1 iu2 iu3 iu4 iu5
+ tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out
+ ta_cmp tb_cmp ith vcm vcn vdd_bank 0 tb_fall_cmp sgc_bias

* tails into sgc_gm cells with both inputs at vcm, outputs into a node that follows vcm
* without loading it (in use, A cells hold the summing nodes)
esum sum 0 vcm 0 1
vm_tup1 tup1 tup1_load 0
x_tup1 vcm vcm sum tup1_load vcm vcn vdd 0 sgc_gm
vm_tdn1 tdn1 tdn1_load 0
x_tdn1 vcm vcm sum tdn1_load vcm vcn vdd 0 sgc_gm
vm_ty1 ty1 ty1_load 0
x_ty1 vcm vcm sum ty1_load vcm vcn vdd 0 sgc_gm
vm_tup2 tup2 tup2_load 0
x_tup2 vcm vcm sum tup2_load vcm vcn vdd 0 sgc_gm
vm_tdn2 tdn2 tdn2_load 0
x_tdn2 vcm vcm sum tdn2_load vcm vcn vdd 0 sgc_gm
vm_ty2 ty2 ty2_load 0
x_ty2 vcm vcm sum ty2_load vcm vcn vdd 0 sgc_gm
vm_tup3 tup3 tup3_load 0
x_tup3 vcm vcm sum tup3_load vcm vcn vdd 0 sgc_gm
vm_tdn3 tdn3 tdn3_load 0
x_tdn3 vcm vcm sum tdn3_load vcm vcn vdd 0 sgc_gm
vm_ty3 ty3 ty3_load 0
x_ty3 vcm vcm sum ty3_load vcm vcn vdd 0 sgc_gm
vm_tup4 tup4 tup4_load 0
x_tup4 vcm vcm sum tup4_load vcm vcn vdd 0 sgc_gm
vm_tdn4 tdn4 tdn4_load 0
x_tdn4 vcm vcm sum tdn4_load vcm vcn vdd 0 sgc_gm
vm_ty4 ty4 ty4_load 0
x_ty4 vcm vcm sum ty4_load vcm vcn vdd 0 sgc_gm
vm_tup5 tup5 tup5_load 0
x_tup5 vcm vcm sum tup5_load vcm vcn vdd 0 sgc_gm
vm_tdn5 tdn5 tdn5_load 0
x_tdn5 vcm vcm sum tdn5_load vcm vcn vdd 0 sgc_gm
vm_ta_in ta_in ta_in_load 0
x_ta_in vcm vcm sum ta_in_load vcm vcn vdd 0 sgc_gm
vm_tb_in tb_in tb_in_load 0
x_tb_in vcm vcm sum tb_in_load vcm vcn vdd 0 sgc_gm
vm_ta_out ta_out ta_out_load 0
x_ta_out vcm vcm sum ta_out_load vcm vcn vdd 0 sgc_gm
vm_tb_out tb_out tb_out_load 0
x_tb_out vcm vcm sum tb_out_load vcm vcn vdd 0 sgc_gm

* comparator lines as the comparator takes them: A and B cells; ith into a diode of two
* nfet branches (two series W = 0.6 L = 20 each)
vm_ta_cmp ta_cmp ta_cmp_load 0
x_ta_cmp vcm vcm sum ta_cmp_load vcm vcn vdd 0 sgc_gm
vm_tb_cmp tb_cmp tb_cmp_load 0
x_tb_cmp vcm vcm sum tb_cmp_load vcm vcn vdd 0 sgc_gm
vm_tb_fall_cmp tb_fall_cmp tb_fall_cmp_load 0
x_tb_fall_cmp vcm vcm sum tb_fall_cmp_load vcm vcn vdd 0 sgc_gm
vm_ith ith ith_load 0
xth1a ith_load ith_load th1 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xth1b th1 ith_load 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xth2a ith_load ith_load th2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xth2b th2 ith_load 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* iu pins from core-like diodes, four series pfet W = 1 L = 20
vm_iu1 dio1 iu1 0
xd1a dio1 dio1 dm1a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1b dm1a dio1 dm1b vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1c dm1b dio1 dm1c vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1d dm1c dio1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_iu2 dio2 iu2 0
xd2a dio2 dio2 dm2a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2b dm2a dio2 dm2b vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2c dm2b dio2 dm2c vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2d dm2c dio2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_iu3 dio3 iu3 0
xd3a dio3 dio3 dm3a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3b dm3a dio3 dm3b vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3c dm3b dio3 dm3c vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3d dm3c dio3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_iu4 dio4 iu4 0
xd4a dio4 dio4 dm4a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4b dm4a dio4 dm4b vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4c dm4b dio4 dm4c vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4d dm4c dio4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_iu5 dio5 iu5 0
xd5a dio5 dio5 dm5a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5b dm5a dio5 dm5b vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5c dm5b dio5 dm5c vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5d dm5c dio5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
tran 1u 1.4m 0 2u
* settled at code 4: 0.9 to 1 ms
meas tran iref_i avg i(vm_iref) from=0.9m to=1m
meas tran bank_i avg i(vm_bank) from=0.9m to=1m
meas tran vdd_v avg v(vdd) from=0.9m to=1m
meas tran vcm_v avg v(vcm) from=0.9m to=1m
meas tran vcn_v avg v(vcn) from=0.9m to=1m
let iref_na = iref_i*1e9
echo "iref_na = $&iref_na"
let tails_i = 0
let vsd_min = 9
foreach name tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out ta_cmp tb_cmp tb_fall_cmp ith
  meas tran i_$name avg i(vm_$name) from=0.9m to=1m
  meas tran v_$name avg v($name) from=0.9m to=1m
  let tails_i = tails_i + i_$name
  let ratio = i_$name/iref_i
  echo -n $name
  echo "_ratio = $&ratio"
  if vdd_v - v_$name < vsd_min
    let vsd_min = vdd_v - v_$name
  end
end
foreach k 1 2 3 4 5
  meas tran i_iu$k avg i(vm_iu$k) from=0.9m to=1m
  let ratio = i_iu$k/iref_i
  echo -n iu$k
  echo "_ratio = $&ratio"
end
echo "vcm = $&vcm_v"
echo "vcn = $&vcn_v"
* tails need 0.35 V of V_SD
let tail_vsd_min = vsd_min
let tail_vsd_margin = vsd_min - 0.35
echo "tail_vsd_min = $&tail_vsd_min"
echo "tail_vsd_margin = $&tail_vsd_margin"
* load cascodes at the extremes: M3 at ty4 (110 nA), M5 at tdn4 (3.9 nA)
meas tran m3_vds avg v(x_ty4.s3) from=0.9m to=1m
meas tran m5_d1 avg v(x_tdn4.d1) from=0.9m to=1m
meas tran m5_s3 avg v(x_tdn4.s3) from=0.9m to=1m
let m5_vds = m5_d1 - m5_s3
echo "m3_vds_at_110na = $&m3_vds"
echo "m5_vds_at_3p9na = $&m5_vds"
* own supply: bank current less what its tails deliver
let own_na = (bank_i - tails_i)*1e9
let own_iu = own_na/40
echo "own_supply_na = $&own_na"
echo "own_supply_iu = $&own_iu"
* start-up, from the start of the supply ramp: first time at 98%, and last time outside 2%,
* of the tail line (ta_out) and the nfet line (iu1)
let thr_t = 0.98*i_ta_out
let thr_n = 0.98*i_iu1
meas tran t98_tail when i(vm_ta_out)=$&thr_t rise=1 td=20u
meas tran t98_iu when i(vm_iu1)=$&thr_n rise=1 td=20u
let dev_t = abs(i(vm_ta_out)/i_ta_out - 1)
let dev_n = abs(i(vm_iu1)/i_iu1 - 1)
meas tran ts_tail when dev_t=0.02 cross=last from=1u to=1m
meas tran ts_iu when dev_n=0.02 cross=last from=1u to=1m
let tail98_us = t98_tail*1e6
let iu98_us = t98_iu*1e6
let settle_us = ts_tail*1e6
if ts_iu > ts_tail
  let settle_us = ts_iu*1e6
end
echo "tail98_us = $&tail98_us"
echo "iu98_us = $&iu98_us"
echo "settle_us = $&settle_us"
* trims: code 0 at 1.1 to 1.2 ms, code 7 at 1.3 to 1.4 ms
foreach name tb_in tb_out
  meas tran c0_$name avg i(vm_$name) from=1.1m to=1.2m
  meas tran c7_$name avg i(vm_$name) from=1.3m to=1.4m
  let r0 = c0_$name/iref_i
  let r7 = c7_$name/iref_i
  echo -n $name
  echo "_code0_ratio = $&r0"
  echo -n $name
  echo "_code7_ratio = $&r7"
end
.endc
.end
