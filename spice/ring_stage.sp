* ============================================================================
* ring_stage.sp          Eight delay cells and their select tree
* ============================================================================

.subckt ring_stage in out vbn c0 c1 c2 ev vdda vssa
xc0 in o0 vbn vdda vssa delay_cell
xc1 in o1 vbn vdda vssa delay_cell
xc2 in o2 vbn vdda vssa delay_cell
xc3 in o3 vbn vdda vssa delay_cell
xc4 in o4 vbn vdda vssa delay_cell
xc5 in o5 vbn vdda vssa delay_cell
xc6 in o6 vbn vdda vssa delay_cell
xc7 in o7 vbn vdda vssa delay_cell

xmux o0 o1 o2 o3 o4 o5 o6 o7 out sel0n sel0p sel1n sel1p b1 b1n b2 b2n
+ vdda vssa tg_mux8

xsel c0 c1 c2 ev sel0n sel0p sel1n sel1p b1 b1n b2 b2n vdda vssa
+ select_driver
.ends ring_stage
