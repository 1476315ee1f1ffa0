* ============================================================================
* tap_buffer.sp          Inverter taps and LAPCLK on the ring nodes
* ============================================================================

* Every node drives exactly one first inverter, so the ring nodes see equal
* loads. LAPCLK branches from the first inverter of n1 and rises on the falls
* of n1, which are the laps of edge B.

.subckt tap_buffer n0 n1 n2 n3 n4 n5 n6 n7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 lapclk vdda vssa

* Sampled taps, polarity of the node
x0 n0 a0 tap0 vdda vssa tap_pair
x1 n1 a1 tap1 vdda vssa tap_pair
x2 n2 a2 tap2 vdda vssa tap_pair
x3 n3 a3 tap3 vdda vssa tap_pair
x4 n4 a4 tap4 vdda vssa tap_pair
x5 n5 a5 tap5 vdda vssa tap_pair
x6 n6 a6 tap6 vdda vssa tap_pair
x7 n7 a7 tap7 vdda vssa tap_pair

* Lap clock. A fall of n1 that dies near the first inverter's trip point
* leaves LAPCLK at mid-rail, a runt on the counter's clock, unless enough gain
* follows. Three inverters after the first one in place of one narrow the
* band of such dips from 5 to 8 mV to 1 mV at most (dying falls of 0.05 to
* 1 ns at their lowest, at tt).
xl1 a1 lap1   vdda vssa tap_inv
xl2 lap1 lap2 vdda vssa tap_inv
xl3 lap2 lapn vdda vssa tap_inv
xl4 lapn lapclk vdda vssa tap_clock_driver
.ends tap_buffer

.subckt tap_pair node first tap vdda vssa
xfirst node  first vdda vssa tap_inv
xsecond first tap  vdda vssa tap_inv
.ends tap_pair

.subckt tap_inv a y vdda vssa
xp y a vdda vdda sg13_lv_pmos w=0.6u l=0.13u   $ trip point near VDD/2, where the reference counts
xn y a vssa vssa sg13_lv_nmos w=0.3u l=0.13u   $ about the gate load of one delay cell
.ends tap_inv

.subckt tap_clock_driver a y vdda vssa
xp y a vdda vdda sg13_lv_pmos w=1.6u l=0.13u   $ 43 fF of counter clock pins in about 150 ps
xn y a vssa vssa sg13_lv_nmos w=0.8u l=0.13u
.ends tap_clock_driver
