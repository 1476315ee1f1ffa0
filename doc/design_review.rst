=============================
OCPUF design review
=============================

1 Scope
=======

The plan of the macro was read by reviewers who had only the specification and
the plan, and each fault below was shown with a failing case worked through by
hand. A second set of cases came from a later reading of the plan and the
specification, and a third from a review of the revision after the first cut,
with its netlists and measured figures. The table gives each case, its severity, the fix or the reason
for none, and the test or run that covers it. Figures quoted here are from the
runs named in the README's results table.

2 First review
==============

The following table lists the faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Released together, edge A starts behind a starved fall and edge B
       behind a fast rise, so the narrowest pulses start 3.15 and 5.10 ns
       wide at typical and ones are favoured.
     - Serious
     - Every cell is cut from its tree at the leaf level while EV is low. Both
       releases pass through one starved delay cell in phase_gen, and the load
       on stage 4's path lags edge B by about (tf - tr)/2.
     - Project row launch_skew (first lap of the free_run bench, 0.1 ns at
       most). Missed at every corner, 0.19 to 0.21 ns in the CI run of
       commit 177e441, and listed in signoff/pending with three attempts.
       The uniformity row waits for the model.
   * - R2
     - A gap that closes linearly predicts 1.24 to 1.74 times the laps of
       the circuit.
     - Serious
     - The model tracks both edges node by node, with each cell's delay
       depending on the time since its input last switched, and a pulse
       narrower than the fitted pass width dies.
     - tests/test_model_records.py, pulses with hand-computed lap counts.
       Agreement row, pending.
   * - R3
     - Runt laps at n0 corrupt LAPCLK and the count.
     - Serious
     - Every ring node drives one identical inverter, and LAPCLK follows
       the falls of n1 from that inverter through three more and a clock
       driver, whose gain leaves a runt on LAPCLK only from dying falls
       within a band of 1 mV (OCPUF design failures, "Runt LAPCLK at a
       collapse on the extracted array"). The counter is Gray-coded, and the
       bench counts edge B where it passes stage 1 (falls of n1). A fall that
       stops between 0.35 and 0.65 of VDD may count either way; a runt on
       LAPCLK is an error of its cycle.
     - puf bench figures errors and lapclk_mismatch; unit tests of the
       dying-pulse band and of a dead LAPCLK. The Icarus case with
       narrowing LAPCLK pulses is the logic bench's testbench around the
       model (logic_bench row).
   * - R4
     - A ring that never collapses runs 45 laps and takes 86 to 120 uW.
     - Serious
     - HALT, a flip-flop on LAPCLK, holds the ring in reset after THRESH + 1
       laps.
     - Power row (puf bench); nominal bench without mismatch, which must halt
       in all four challenges and prints its power (project row
       nominal_halt).
   * - R5
     - With rhigh the footer current moves by 0.67 to 1.67 over temperature
       and the lap leaves the window at the crossings.
     - Serious
     - ctat_bias uses a weak-inversion beta multiplier on rsil, whose
       temperature coefficient follows Ut, with matched rppd source
       resistors that cancel the drift of VBN.
     - Period row at 1.08 and 1.32 V at every corner. The crossing runs
       outside CI are not made yet.
   * - R6
     - Repeats of one pair bound the error rate as if independent.
     - Serious
     - Exact binomial bound over independent pairs, with the die as the
       independent unit (see R18).
     - ber rows; tests/test_model_records.py.
   * - R7
     - Outputs unknown after power-up and stale after EN falls.
     - Moderate
     - EN low clears the counter, HALT and the capture registers
       asynchronously and sets OVERFLOW.
     - logic_reset row (Icarus reset test on the RTL and the gates).
   * - R8
     - The capture can tear a running count, and SMP races the clear.
     - Moderate
     - Gray counter; the clear comes one starved fall after SMP.
     - smp_to_rst_ns printed by the puf bench at every corner; the flow
       bench's hold_slack row, and the logic bench's LAPCLK edges within
       0.3 ns of SMP.
   * - R9
     - The errors figure checks the macro against itself.
     - Moderate
     - References come from the ring waveform: v(n0) to v(n7) at CLK rising
       against VDD/2 and the falls of n1.
     - Function rows; tests/test_measure_puf.py.
   * - R10
     - Non-collapsing cycles make a puf run take about 7 minutes.
     - Moderate
     - HALT caps the active time. Each challenge is its own ngspice run. A
       bench runs its challenges one after another, and the sign-off command
       runs as many benches side by side as the machine has cores.
     - The first puf run is timed in the README, with the CI time.

3 Second review
===============

The following table lists the cases of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - HALT clears the counter through the RST that it raises, so a rejected
       challenge restarts from an undefined ring and can be accepted.
     - Serious
     - Already handled. The counter and HALT are cleared only by the CLK-high
       clear from phase_gen or by EN low, never by RST, and HALT is a
       flip-flop.
     - Icarus test that HALT holds through later LAPCLK edges; puf bench
       cycles that halt report COUNT = 17 with OVERFLOW.
   * - S2
     - The function bench takes its count from LAPCLK, so a dead tap passes.
     - Serious
     - Fixed. The reference counts falls of n1 in the waveform, and the
       expected COUNT and OVERFLOW follow from it, THRESH and the collapse.
       LAPCLK is taken from the tap inverter of n1 itself.
     - tests/test_measure_puf.py, dead LAPCLK case.
   * - S3
     - The model's delays have no per-cell supply sensitivity, so the error
       rate row misses supply flips.
     - Serious
     - Each cell's delays at a corner come from its own draws and that
       corner's sensitivities, fitted on a nominal stage at the corner and
       at tt (see R16).
     - ber rows at five corners.
   * - S4
     - The agreement figure takes its delays from the transistor run, so it
       never checks the fitted model.
     - Serious
     - Fixed. At tt the puf bench fits the model in its own folder, writes
       each challenge's die from the run's own printed draws of every path
       device, and runs the model on it without jitter. No delay measured in
       the transistor run enters the model.
     - Agreement and count_bias rows, both missed at tt and pending.

4 Review of the revision
========================

The revision after the first cut was read with the first cut's netlists and
figures. The following table lists its faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - A replica tap cell has its own mismatch draw, so at ss_cold its tf can
       differ from that of the cell that stage 1 selects by as much as the
       last lap's margin, and LAPCLK misses a lap.
     - Serious
     - Every node drives one identical first inverter. Each sampled tap
       takes two inverters, so it keeps the node's polarity. LAPCLK branches
       from the first inverter of n1 through two more and rises on the falls
       of n1, which the reference counts.
     - Function row at every corner, 4 seeds of 4 challenges.
   * - R12
     - A co-simulated counter has no minimum pulse width and sees a lighter
       clock net, so it counts the runt LAPCLK of ss_cold that the real
       flip-flops missed.
     - Serious
     - LAPCLK keeps the load of the counter's clock pins. The measurement
       counts as an error every LAPCLK pulse at the counter narrower than
       the kit's minimum pulse width at the corner or peaking between 0.2
       and 0.8 of VDD. The standard cells keep a transistor-level bench at
       every corner, run from a seed that collapses at ss_cold.
     - Unit tests of the pulse check with a runt and a narrow pulse; the
       gates_function row at every corner.
   * - R13
     - The previous stage's footer acts through the input slope, so the own
       footer's share is capped near 0.79, and 24 draws decide the figure by
       chance.
     - Serious
     - The stage bench prints the own share and the share of both footers
       over at least 60 draws at every corner. delay_cell is re-sized.
     - Rows footer_share (own, tt) and footer_share_both (every corner).
   * - R14
     - Extra wire on one node shifts every cell of its stage equally, so a
       spread within a stage cannot see it, while every dT moves by 70 to
       115 ps.
     - Serious
     - The balance row of the drawn array takes the largest systematic dT
       over all challenges from the 64 extracted cells, at most 40 ps at
       every corner. Dummy cells close the array.
     - Balance row of the delay array's configuration, measured by the
       balance bench on the extracted array with dummy rows at its ends:
       31.5 ps at tt, 31.3 at ss_cold and 44.5 at ff_hot against 40 (signoff
       run of the array's configuration on the layout of commit 47014ae;
       47.5, 56.9 and 48.7 ps in the CI run of commit 1b235d4), against a
       sigma of dT from mismatch of 0.52 and 0.73 ns over two samples at tt
       (stage bench). Open at ff_hot, in signoff/pending, after four layout
       attempts (OCPUF design failures, "Systematic dT of the drawn array").
       Every ring node carries 20.42 to 20.48 fF of wiring.
   * - R15
     - Replacing the standard cells by replica slices leaves about 8 CPU
       minutes a seed, and the 20 whole-macro seed runs alone take about
       170 CPU minutes.
     - Serious
     - Inverter taps, the counter co-simulated in Icarus, and the solver and
       saved nodes timed on one seed at tt and ss_cold. CI aims at 150 CPU
       minutes and must stay under 200.
     - ci_cpu_minutes printed by the CI run and recorded in the README with
       the CPU time of one puf seed: 180, 203 and 247 in the CI runs of
       commits eb2ab0c, bd2990e and 177e441, the 80 whole-macro runs alone
       93 to 149 as the machine's speed went. Open, in signoff/pending
       (ci_cpu_budget).

5 Review of the revision after the drawn array
==============================================

The revision after the drawn array was read with the built project and its
figures, and the cases were worked with short Monte Carlo runs of a
bivariate normal model; nothing was simulated in SPICE for the review. The
following table lists its faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - The error rate rests on a correlation between tt and the corner
       fitted from 60 draws, whose standard error near 0.95 (about 0.013)
       moves the error rate by ten times.
     - Serious
     - The sensitivities of tf and tr to every mismatch term of every device
       on a stage's path come from perturbing one term at a time on a
       nominal stage chain, at the corner and at tt. Monte Carlo draws only
       check the linear model, and what it leaves is drawn independently at
       tt and at the corner.
     - Model bench: the term table and the correlation that the model
       implies beside that of the draws with its 95% interval, at every
       corner; tests/test_model_fit.py recovers known sensitivities of a
       synthetic stage.
   * - R17
     - A 25% agreement at tt passes a model whose counts run 18% high, and
       fails an unbiased one by chance.
     - Serious
     - The model carries every mismatch term of every path device. The puf
       bench also prints the mean signed count error over its accepted
       cycles, held within 10% at tt by the project row count_bias.
     - Rows agreement and count_bias at tt, printed by the puf bench from
       a fit in its own folder and the model run on the die's own draws of
       each path device; tests/test_measure_puf.py checks the die file and
       the error arithmetic. `make model-check` records both at ss_cold,
       ff_hot and the supply crossings; it has been run at ss_cold only.
   * - R18
     - With 3e4 pairs the error-rate row passes only at zero flips, and flips
       cluster by die.
     - Serious
     - At least 3e6 accepted pairs a figure in Verilator, and a one-sided
       95% bound with the die as the independent unit.
     - Rows ber and ber_stretch; tests/test_model_records.py checks the
       bound on known counts and on flips clustered in one die.
   * - R19
     - A cycle that never launches after a halted one is scored as a correct
       rejection.
     - Moderate
     - A cycle in which no ring node leaves its reset level within one lap
       of the period row's limit after CLK falls is an error. Each puf run
       holds its cycles in one transient, and a cycle that must halt comes
       before the four challenges.
     - Function rows over consecutive cycles, with a unit test of a
       waveform that never launches and one that launches.
   * - R20
     - CI never judges the passive crossings, the worst corners of the
       correlation.
     - Moderate
     - ss_cold_bcs and ff_hot_wcs are corners of the locked limits. The
       error-rate, discard and stretch rows, and every row without a corner
       list, run there too.
     - Rows ber and discard at five corners. The error rate misses at
       every corner but tt (signoff/pending).
