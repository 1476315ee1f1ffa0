* ============================================================================
* ctat_bias.sp           Footer bias reference with enable
* ============================================================================

.subckt ctat_bias en vbn vdda vssa

* Enable inverter
xinp enb    en    vdda  vdda sg13_lv_pmos w=0.3u l=0.13u    $ drives gates only
xinn enb    en    vssa  vssa sg13_lv_nmos w=0.3u l=0.13u

* Beta multiplier core
xm1  nbias  nbias vssa  vssa sg13_lv_nmos w=4u l=2u         $ unit, weak inversion at 1.1 uA, long against DIBL
xm2  ndrain nbias nsrc  vssa sg13_lv_nmos w=16u l=2u ng=4   $ four units, K=4
xr   nsrc   vssa  vssa  rsil w=0.5u l=56.3u b=59            $ 46 kOhm, TC1 +3100 ppm/K follows Ut
xc1  ncas   ncas  nbias vssa sg13_lv_nmos w=4u l=1u         $ cascode bias, small Vgs for headroom
xc2  pbias  ncas  ndrain vssa sg13_lv_nmos w=16u l=1u ng=4  $ 4x xc1, holds the xm2 drain above the xm1 drain
xrs1 vdda   psrc1 vssa  rppd w=0.5u l=48u                   $ 24.5 kOhm, sets the output temperature trim
xrs2 vdda   psrc2 vssa  rppd w=0.5u l=48u                   $ matches xrs1, so the loop is unchanged
xp1  ncas   pbias psrc1 vdda sg13_lv_pmos w=6u l=3u         $ unit, weak inversion, long for output resistance
xp2  pbias  pbias psrc2 vdda sg13_lv_pmos w=6u l=3u         $ unit

* Replica footer
* The output PMOS has no source resistor, so it carries the branch current
* times exp(I*Rs/nUt). That factor falls as temperature rises and cancels the
* rise of a footer held at a fixed gate voltage while VBN drops.
xpo  vbn    pbias vdda  vdda sg13_lv_pmos w=60u l=3u ng=10  $ ten units, about 17 uA, for the period on the drawn ring nodes
xrep vbn    vbn   vssa  vssa sg13_lv_nmos w=2.4u l=0.2u ng=2 $ exact copy of the ring footer
xdec vbn    vssa  cap_cmim w=36u l=36u                      $ 1.9 pF against footer kickback

* Start-up
xsu1 kick   enb   vdda  vdda sg13_lv_pmos w=0.15u l=30u     $ 0.2 uA, a tenth of what xsu2 sinks
xsu2 kick   nbias vssa  vssa sg13_lv_nmos w=8u l=2u ng=2    $ two copies of xm1
xsu3 pbias  kick  vssa  vssa sg13_lv_nmos w=0.15u l=8u      $ weak, its leakage at 125 C shifts the core

* Disable
xdp  pbias  en    vdda  vdda sg13_lv_pmos w=0.3u l=0.5u     $ long for low leakage into the mirror
xdn  nbias  enb   vssa  vssa sg13_lv_nmos w=0.3u l=0.5u     $ long for low leakage from the core
xdk  kick   enb   vssa  vssa sg13_lv_nmos w=0.3u l=0.5u
xdo  vbn    enb   vssa  vssa sg13_lv_nmos w=1u l=0.13u      $ empties 3 pF of VBN in about 10 ns
.ends ctat_bias
