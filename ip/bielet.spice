* bielet: gauss1 wavelet filter with wake comparator. iin: sensor current, into the pin;
* iref: bias reference, I_u = 40 nA drawn out of the pin; clk: 8 fs; yo: filter output current,
* sourced out of the pin; yi: wake comparator input. yo and yi are joined where the IP is placed
* (the benches join them through a 0 V probe).
.subckt bielet vdd vss iref iin clk rst_n en trim_in2 trim_in1 trim_in0 trim_out2 trim_out1
+ trim_out0 wake_clr wake yo yi
Xbank iref trim_in2 trim_in1 trim_in0 trim_out2 trim_out1 trim_out0 iu1 iu2 iu3 iu4 iu5
+ tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out
+ ta_cmp tb_cmp ith vcm vcn vdd vss tb_fall_cmp sgc_bias

Xladder iin yo p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb ch_in ch_out iu1 iu2 iu3 iu4 iu5
+ tup1 tdn1 ty1 tup2 tdn2 ty2 tup3 tdn3 ty3 tup4 tdn4 ty4 tup5 tdn5 ta_in tb_in ta_out tb_out
+ vcm vcn vdd vss sgc_ladder

Xcmp yi cmp ith ta_cmp tb_cmp vcm vcn vdd vss tb_fall_cmp wake_cmp

Xctrl clk rst_n en cmp wake_clr p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb ch_in ch_out wake vdd vss
+ bielet_ctrl

* wire loads, estimated: phase lines run along the five cores
Cw1 p1 vss 60f
Cw2 p1b vss 60f
Cw3 p2 vss 60f
Cw4 p2b vss 60f
Cw5 clr vss 60f
Cw6 clrb vss 60f
Cw7 ex1 vss 60f
Cw8 ex1b vss 60f
Cw9 ex2 vss 60f
Cw10 ex2b vss 60f
Cw11 vcm vss 100f
.ends bielet
