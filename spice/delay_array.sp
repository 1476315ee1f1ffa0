* ============================================================================
* delay_array.sp         Closed ring of eight stages
* ============================================================================

.subckt delay_array n0 n1 n2 n3 n4 n5 n6 n7 vbn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
+ c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ ev0 ev1 ev2 ev3 ev4 ev5 ev6 ev7 vdda vssa
xs0 n7 n0 vbn c0 c1 c2 ev0 vdda vssa ring_stage
xs1 n0 n1 vbn c3 c4 c5 ev1 vdda vssa ring_stage
xs2 n1 n2 vbn c6 c7 c8 ev2 vdda vssa ring_stage
xs3 n2 n3 vbn c9 c10 c11 ev3 vdda vssa ring_stage
xs4 n3 n4 vbn c12 c13 c14 ev4 vdda vssa ring_stage
xs5 n4 n5 vbn c15 c16 c17 ev5 vdda vssa ring_stage
xs6 n5 n6 vbn c18 c19 c20 ev6 vdda vssa ring_stage
xs7 n6 n7 vbn c21 c22 c23 ev7 vdda vssa ring_stage

* Dummy rows beyond stages 0 and 4, every terminal on a rail
xdummy vdda vssa delay_dummy_rows
.ends delay_array
