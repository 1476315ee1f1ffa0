* ============================================================================
* phase_gen.sp           Sample, reset and release phases from CLK
* ============================================================================

.subckt phase_gen clk en halt vbn smp clr rst rstb ev rst4 ev4 vdda vssa

* Sample strobe
xs1 clk  clkn vdda vssa pg_inv
xs2 clkn smp  vdda vssa pg_inv_x2

* Counter clear, one starved fall after SMP
* The starved cell tracks the ring, so the gap to SMP stays near tf at
* every corner instead of shrinking with fast gates.
xdc  clk  clrd vbn vdda vssa delay_cell
xcc  clrd vssa cap_cmim w=3.0u l=3.0u              $ holds RST at least 0.5 ns behind SMP at ff_hot
xcl1 clrd clr  vdda vssa pg_inv_x2

* Ring reset and release
xen  en   enn  vdda vssa pg_inv
xnor clr  halt enn evr vdda vssa pg_nor3

* Both releases pass through one starved fall each, so only the extra load
* of stage 4's path sets the lag of edge B, and the lag follows tf.
xda  evr  reld  vbn vdda vssa delay_cell
xa1  reld reln  vdda vssa pg_inv
xa2  reln rst   vdda vssa pg_inv_x2
xa3  rst  ev    vdda vssa pg_inv_x2
xa4  rst  rstb  vdda vssa pg_inv

* Late release of stage 4
xdb  evr  lated vbn vdda vssa delay_cell
xcd  lated vssa cap_cmim w=4.5u l=4.5u              $ 30 fF, sized for an even share of ones at tt, past equal first-lap pulses (4.1 um)
xb1  lated laten vdda vssa pg_inv
xb2  laten rst4  vdda vssa pg_inv
xb3  rst4  ev4   vdda vssa pg_inv

* Wire estimate
cw_smp smp  vssa 10f
cw_clr clr  vssa 8f
cw_rst rst  vssa 10f
cw_ev  ev   vssa 15f
.ends phase_gen

.subckt pg_inv a y vdda vssa
xp y a vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xn y a vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends pg_inv

.subckt pg_inv_x2 a y vdda vssa
xp y a vdda vdda sg13_lv_pmos w=1.6u l=0.13u   $ about 40 fF of gates and wire in 100 ps
xn y a vssa vssa sg13_lv_nmos w=0.8u l=0.13u
.ends pg_inv_x2

.subckt pg_nor3 a b c y vdda vssa
xpa p1 a vdda vdda sg13_lv_pmos w=1.2u l=0.13u   $ three in series, twice the inverter width
xpb p2 b p1   vdda sg13_lv_pmos w=1.2u l=0.13u
xpc y  c p2   vdda sg13_lv_pmos w=1.2u l=0.13u
xna y  a vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xnb y  b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xnc y  c vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends pg_nor3
