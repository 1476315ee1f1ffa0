* OCPUF free-running ring, nominal devices: the circuit of the ring benches
*
* benches/ring.py writes the deck around it, with the corner's header (which
* sets vdd) and the analysis of a short run or of 500 ns of free running.

* ============================================================================
* Include
* ============================================================================
.include spice/tap_buffer.sp
.include spice/phase_gen.sp

* ============================================================================
* Parameters
* ============================================================================
.param t_en    = 1n
.param t_fall  = 1.5u

* ============================================================================
* Sources
* ============================================================================
vdda  vdda_pin 0 {vdd}
rdda  vdda_pin vdda 2
cdda  vdda 0 200p
* The bias has more than one operating point with EN high, so EN starts low
* and the bias settles from its own start-up before CLK falls.
venp  en_pin   0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren   en_pin   en 1k
vclkp clk_pin  0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 1n} 0)
rclk  clk_pin  clk 200
vhalt halt     0 0
vchal chal     0 0

* ============================================================================
* DUT
* ============================================================================
xbias  en vbn vdda 0 ctat_bias
xphase clk en halt vbn smp clr rst rstb ev rst4 ev4 vdda 0 phase_gen
xarray n0 n1 n2 n3 n4 n5 n6 n7 vbn
+ chal chal chal chal chal chal chal chal chal chal chal chal
+ chal chal chal chal chal chal chal chal chal chal chal chal
+ ev ev ev ev ev4 ev ev ev vdda 0 delay_array
xinject n0 n1 n2 n3 n4 n5 n6 n7 rst rstb rst4 vdda 0 edge_injector
xtaps n0 n1 n2 n3 n4 n5 n6 n7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 lapclk
+ vdda 0 tap_buffer
xsample tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 smp q0 q1 q2 q3 q4 q5 q6 q7
+ vdda 0 collapse_sampler

* Counter clock pins, about ten flop clock inputs
clap lapclk 0 43f

