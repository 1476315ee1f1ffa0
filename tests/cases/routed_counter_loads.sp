* Hand-written routed counter for the load and clock-tree checks

.subckt lap_counter lapclk smp clr en thresh0 thresh1 thresh2 thresh3 thresh4 thresh5 thresh6
+ thresh7 thresh8 taps0 taps1 taps2 taps3 taps4 taps5 taps6 taps7 halt resp overflow count0 count1
+ count2 count3 count4 count5 count6 count7 count8 vddd vssd
Xclkbuf_0_lapclk clknet_0_lapclk lapclk vddd vssd sg13g2_buf_4
Xclkbuf_1_0 clknet_leaf_0 clknet_0_lapclk vddd vssd sg13g2_buf_4
Xclkbuf_1_1 clknet_leaf_1 clknet_0_lapclk vddd vssd sg13g2_buf_4
Xlap0 q0 clknet_leaf_0 d0 run vddd vssd sg13g2_dfrbpq_1
Xlap1 q1 clknet_leaf_1 d1 run vddd vssd sg13g2_dfrbpq_1
Xclkbuf_0_smp clknet_0_smp smp vddd vssd sg13g2_buf_4
Xheld0 h0 clknet_0_smp q0 run vddd vssd sg13g2_dfrbpq_1
Xinput2 net1 clr vddd vssd sg13g2_buf_1
Xinput3 net2 en vddd vssd sg13g2_buf_1
Xrun run net1 net2 vddd vssd sg13g2_nor2b_1
.ends lap_counter
