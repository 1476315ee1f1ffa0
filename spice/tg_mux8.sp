* ============================================================================
* tg_mux8.sp             Eight-to-one transmission-gate tree
* ============================================================================

.subckt tg_mux8 in0 in1 in2 in3 in4 in5 in6 in7 out
+ sel0n sel0p sel1n sel1p b1 b1n b2 b2n vdda vssa

* Leaf level, cut with EV
xl0 in0 l0 sel0n sel0p vdda vssa tgate
xl1 in1 l0 sel1n sel1p vdda vssa tgate
xl2 in2 l1 sel0n sel0p vdda vssa tgate
xl3 in3 l1 sel1n sel1p vdda vssa tgate
xl4 in4 l2 sel0n sel0p vdda vssa tgate
xl5 in5 l2 sel1n sel1p vdda vssa tgate
xl6 in6 l3 sel0n sel0p vdda vssa tgate
xl7 in7 l3 sel1n sel1p vdda vssa tgate

* Middle level
xm0 l0 m0 b1n b1 vdda vssa tgate
xm1 l1 m0 b1 b1n vdda vssa tgate
xm2 l2 m1 b1n b1 vdda vssa tgate
xm3 l3 m1 b1 b1n vdda vssa tgate

* Root level
xr0 m0 out b2n b2 vdda vssa tgate
xr1 m1 out b2 b2n vdda vssa tgate
.ends tg_mux8

.subckt tgate a b gn gp vdda vssa
xn a gn b vssa sg13_lv_nmos w=0.5u l=0.13u   $ the fall is set by the footer
xp a gp b vdda sg13_lv_pmos w=1.5u l=0.13u   $ three times the NMOS, for the rise at mid-rail when cold
.ends tgate
