* ============================================================================
* delay_dummy.sp         Dummy delay cells at the array's ends
* ============================================================================

.subckt delay_dummy vdda vssa
xmp  vdda vdda vdda vdda sg13_lv_pmos w=0.7u l=0.13u     $ the cell's xmp, so the end row faces the same diffusion
xmn  vssa vssa vssa vssa sg13_lv_nmos w=0.5u l=0.13u     $ the cell's xmn, for the same reason
xmf  vssa vssa vssa vssa sg13_lv_nmos w=2.4u l=0.2u ng=2 $ the cell's footer, two fingers as drawn
.ends delay_dummy

.subckt delay_dummy_rows vdda vssa
* Row beyond stage 0
xt0 vdda vssa delay_dummy
xt1 vdda vssa delay_dummy
xt2 vdda vssa delay_dummy
xt3 vdda vssa delay_dummy
xt4 vdda vssa delay_dummy
xt5 vdda vssa delay_dummy
xt6 vdda vssa delay_dummy
xt7 vdda vssa delay_dummy

* Row beyond stage 4
xb0 vdda vssa delay_dummy
xb1 vdda vssa delay_dummy
xb2 vdda vssa delay_dummy
xb3 vdda vssa delay_dummy
xb4 vdda vssa delay_dummy
xb5 vdda vssa delay_dummy
xb6 vdda vssa delay_dummy
xb7 vdda vssa delay_dummy
.ends delay_dummy_rows
