* ============================================================================
* ocpuf.sp               OCPUF macro top level
* ============================================================================

.subckt ocpuf vdda vssa vddd vssd en clk
+ chal0 chal1 chal2 chal3 chal4 chal5 chal6 chal7 chal8 chal9 chal10 chal11
+ chal12 chal13 chal14 chal15 chal16 chal17 chal18 chal19 chal20 chal21 chal22 chal23
+ thresh0 thresh1 thresh2 thresh3 thresh4 thresh5 thresh6 thresh7 thresh8
+ resp overflow count0 count1 count2 count3 count4 count5 count6 count7 count8

* Bias
xbias en vbn vdda vssa ctat_bias

* Phases
xphase clk en halt vbn smp clr rst rstb ev rst4 ev4 vdda vssa phase_gen

* Ring
xarray n0 n1 n2 n3 n4 n5 n6 n7 vbn
+ chal0 chal1 chal2 chal3 chal4 chal5 chal6 chal7 chal8 chal9 chal10 chal11
+ chal12 chal13 chal14 chal15 chal16 chal17 chal18 chal19 chal20 chal21 chal22 chal23
+ ev ev ev ev ev4 ev ev ev vdda vssa delay_array
xinject n0 n1 n2 n3 n4 n5 n6 n7 rst rstb rst4 vdda vssa edge_injector

* Taps and sampler
xtaps n0 n1 n2 n3 n4 n5 n6 n7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 lapclk vdda vssa tap_buffer
xsample tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 smp q0 q1 q2 q3 q4 q5 q6 q7 vdda vssa collapse_sampler

* Logic
xlogic lapclk smp clr en thresh0 thresh1 thresh2 thresh3 thresh4 thresh5 thresh6 thresh7 thresh8
+ q0 q1 q2 q3 q4 q5 q6 q7 halt resp overflow count0 count1 count2 count3 count4 count5 count6 count7 count8 vddd vssd lap_counter

* Wire estimate
cw_vbn  vbn  vssa 60f
cw_lap  lapclk vssa 15f
cw_smp  smp  vssa 20f
cw_halt halt vssa 10f
.ends ocpuf
