* OCPUF ring free-running 500 ns after release, nominal devices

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
* A ring without mismatch sits on an unstable balance of its two pulses, so
* the run keeps reltol at 1e-4, at which it does not stop on 'timestep too
* small'. Rows start 50 ns before CLK falls and end 550 ns after; the row
* nominal_no_collapse asks the last fifth of the record to toggle.
option trtol=7 reltol=1e-4
tran 100p 2.05u 1.45u 2n uic
meas tran vbn_v find v(vbn) at=1.49u
wrdata ring.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
.end
