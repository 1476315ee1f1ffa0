* ============================================================================
* delay_cell.sp          Current-starved inverter with footer
* ============================================================================

.subckt delay_cell in out vbn vdda vssa
xmp  out in  vdda vdda sg13_lv_pmos w=0.7u l=0.13u     $ rise set by the slow input, wider adds node load
xmn  out in  foot vssa sg13_lv_nmos w=0.5u l=0.13u     $ switch only, wide enough that its threshold spread stays small
xmf  foot vbn vssa vssa sg13_lv_nmos w=2.4u l=0.2u ng=2 $ about 17 uA from the bias, WL 0.48 um2 so its spread sets tf
.ends delay_cell
