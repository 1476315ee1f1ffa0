* Hand-written stand-in for a routed lap_counter from write_cdl

*.BUSDELIMITER [

.SUBCKT lap_counter clr count[0] count[1] count[2] count[3]
+ count[4] count[5] count[6] count[7] count[8] en halt lapclk
+ overflow resp smp taps[0] taps[1] taps[2] taps[3] taps[4]
+ taps[5] taps[6] taps[7] thresh[0] thresh[1] thresh[2] thresh[3]
+ thresh[4] thresh[5] thresh[6] thresh[7] thresh[8] VDD VSS
Xclkbuf_0_lapclk clknet_0_lapclk lapclk VDD VSS sg13g2_buf_4
Xinput12 net11 thresh[0] VDD VSS sg13g2_buf_1
Xlap_gray\[0\]$_DFFE_PN0N_ lap_gray\[0\] clknet_0_lapclk
+ _001_ lap_run VDD VSS sg13g2_dfrbpq_1
Xoutput30 halt net61 VDD VSS sg13g2_buf_1
Xvalid$_DFF_PN0__1 net VDD VSS sg13g2_tiehi
.ENDS lap_counter
