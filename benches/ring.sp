* OCPUF ring, period and launch skew over the first laps, nominal devices

.include benches/ring_circuit.sp

* ============================================================================
* Analysis
* ============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear klu
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(vbn)
* The run starts from zero, like the whole macro, at reltol 1e-4 and with
* steps of at most 2 ns, at which the ring does not stop on 'timestep too
* small' after the release. Rows start 50 ns before CLK falls, and
* measure.ring counts the release from the first row. The 130 ns after the
* release hold six laps at ss_cold and 1.08 V, where a lap takes 21.4 ns.
option trtol=7 reltol=1e-4
tran 100p 1.63u 1.45u 2n uic
meas tran vbn_v find v(vbn) at=1.49u
wrdata ring.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
.end
