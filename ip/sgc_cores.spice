* sgc_core1 .. sgc_core5: the ladder's five integrator cores, each one sgc_core at its size (tail
* counts of design/abc.tcl, widths by the law w = 0.22 + 10.5 n). Each is drawn as its own cell by
* layout/sgc_core.tcl and is the schematic that drawing is compared against; the ladder and the
* benches that simulate the extracted cores instantiate these.

* core 1: wa 73.72, taps wup 38.72 wdn 27.52 wy 7.22
.subckt sgc_core1 in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn
+ tup tdn ty vdd vss
Xc in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn tup tdn ty vdd vss
+ sgc_core wa=73.72 wup=38.72 wdn=27.52 wy=7.22
.ends sgc_core1

* core 2: wa 84.22, taps wup 29.095 wdn 17.02 wy 24.72 (the size of the cell sgc_core)
.subckt sgc_core2 in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn
+ tup tdn ty vdd vss
Xc in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn tup tdn ty vdd vss
+ sgc_core wa=84.22 wup=29.095 wdn=17.02 wy=24.72
.ends sgc_core2

* core 3: wa 63.22, taps wup 12.82 wdn 14.92 wy 21.22
.subckt sgc_core3 in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn
+ tup tdn ty vdd vss
Xc in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn tup tdn ty vdd vss
+ sgc_core wa=63.22 wup=12.82 wdn=14.92 wy=21.22
.ends sgc_core3

* core 4: wa 84.22, taps wup 8.095 wdn 7.22 wy 81.595
.subckt sgc_core4 in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn
+ tup tdn ty vdd vss
Xc in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn tup tdn ty vdd vss
+ sgc_core wa=84.22 wup=8.095 wdn=7.22 wy=81.595
.ends sgc_core4

* core 5: wa 73.72, taps wup 8.62 wdn 17.72 wy 7.22
.subckt sgc_core5 in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn
+ tup tdn ty vdd vss
Xc in ofb oup odn oy p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb iu vcm vcn tup tdn ty vdd vss
+ sgc_core wa=73.72 wup=8.62 wdn=17.72 wy=7.22
.ends sgc_core5
