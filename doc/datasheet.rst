==================
OCPUF datasheet
==================

1 Description
=============

OCPUF is a strong physically unclonable function macro for SG13G2
microcontrollers. It answers a 24-bit challenge with one response bit and one
accept flag per 1 MHz clock. Two edges are launched into an eight-stage ring
of current-starved delay cells, and the pulse between them narrows or widens
by the footer mismatch of the eight cells that the challenge selects, until it
dies and the ring collapses into one of its two resting states. A 9-bit Gray
lap counter compares the laps before the collapse with a threshold given on
pins, so that a challenge whose two edges are too close to call is rejected
instead of trimmed. A CTAT gate bias compensates the footer current to first
order, and no trim is applied at any corner.

The analog blocks are hand-written SPICE subcircuits on the kit's sg13_lv
devices, the delay array is drawn and extracted, and the lap counter is
SystemVerilog synthesised to the kit's standard cells. A real-number
SystemVerilog model, fitted at each corner from perturbation runs of a stage
cut from the extracted array, gives the error rate, discard, uniqueness and
uniformity over many dies and challenges.

The key parameters are given below over the five sign-off corners (section
6.1). Each figure names its source: extracted means the whole macro in
ngspice with the delay array as its extracted netlist, and model means the
real-number model in Verilator. All come from the CI run of commit 8ec7bf1
unless named otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Supply, VDDA and VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - Clock, 50% duty
     -
     - 1
     -
     - MHz
     -
   * - Challenge, response
     -
     - 24, 1
     -
     - bit
     -
   * - Free-running lap period
     - 10.75
     - 14.56
     - 22.46
     - ns
     - extracted, ring and free_run benches
   * - Average power at 1 MHz (4 seeds, 4 challenges each)
     - 27.3
     - 39.9 to 48.1
     - 92.4
     - uW
     - extracted, puf bench at ss_cold, tt and ff_hot
   * - Bias start-up, EN step or 10 us supply ramp
     - 0.49
     - 0.52
     - 8.09
     - us
     - extracted ring, startup bench
   * - Bit error rate of accepted responses, threshold 16
     - 1.0e-6
     - 1.0e-6
     - 1.0e-1
     -
     - model
   * - Discarded challenges, threshold 16
     - 12.1
     - 12.1
     - 32.9
     - %
     - model
   * - Inter-die Hamming distance
     -
     - 0.500
     -
     -
     - model, tt
   * - Fraction of ones
     -
     - 0.509 to 0.545
     -
     -
     - model, tt
   * - Delay array area (48.00 by 134.72 um)
     -
     - 6467
     -
     - um2
     - layout

The error rate meets the specification's limit of 1e-4 only at tt. The
open items are listed in section 9.

2 Ports
=======

The macro has the ports below. Analog and logic supplies are separate pins at
the same voltage, so that the counter's switching current stays off the
ring's ground.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - Ring, bias, injector, taps, sampler and phase generator
   * - VDDD, VSSD
     - supply
     - Lap counter, at the same voltage as VDDA
   * - EN
     - input
     - High enables the bias. Low turns it off, holds the ring in reset,
       clears the logic and sets OVERFLOW
   * - CLK
     - input
     - 1 MHz, 50% duty. High resets, low evaluates
   * - CHAL[23:0]
     - input
     - Challenge. Bits 3k+2 to 3k select the cell of stage k
   * - THRESH[8:0]
     - input
     - Largest accepted lap count, 16 in every row of this datasheet. Held
       from CLK falling until CLK rises
   * - RESP
     - output
     - Response, the level of ring node n0 at CLK rising
   * - OVERFLOW
     - output
     - High rejects RESP. Same timing as RESP
   * - COUNT[8:0]
     - output
     - Laps of edge B before the collapse or the halt, saturating at 511.
       Same timing as RESP

3 Operation
===========

While CLK is high the eight ring nodes are held at n0..n7 = 1,0,1,0,0,1,0,1,
which places two defects, at n0 and n4. Every delay cell is cut from its
select tree at the leaf level while EV is low, so each tree follows its held
node. When CLK falls the defect at n0 is released, and the defect at n4 about
(tf - tr)/2 later through a replica starved cell, so that the two edges start
half a lap apart at every corner. Edge A falls at the even nodes and edge B
at the odd nodes, so both cross the same eight cells. Because the ring is
even, each cell passes one rising and one falling edge a lap and the
systematic rise-fall asymmetry cancels around the ring. The difference of
the two lap times is set by the footer mismatch of the selected cells. The
pulse that narrows dies, and the ring rests in one of its two alternating
states. The level of n0 is the response.

LAPCLK, taken from the first tap inverter of n1, counts the laps of edge B
on the 9-bit Gray counter. When CLK rises, SMP latches the eight taps and the
count with HALT, and the counter clear follows one starved fall later.
OVERFLOW is raised when the captured count exceeds THRESH or when two
adjacent latched taps are equal, which means that the ring had not
collapsed. Because the decision is captured at SMP, THRESH can be changed
for the next cycle without disturbing the response that is held. Once the count exceeds
THRESH, HALT puts the ring back into reset for the rest of the cycle, because
that response is already rejected, so a cycle at THRESH = 16 runs at most 17
laps. A challenge is accepted when OVERFLOW is low. At enrollment (tt, 1.2 V,
27 C) the accepted challenges and their responses are stored, and a challenge
is used in the field only when it is accepted again.

Figure 1 shows the first laps of a free-running ring without mismatch on the
extracted array at tt, 1.2 V and 27 C (free_run bench, CI run of commit
8ec7bf1). The figures of this datasheet are drawn by
scripts/datasheet_figures.py (`make figures`) from the folders of the runs
that they name, and each PNG carries those folders in its description.

.. image:: figures/ring_first_laps.png

Figure 2 shows one evaluation of the whole macro that collapses (puf bench
at tt, seed 1, challenge a5c3e1, extracted array, CI run of commit 8ec7bf1).
The ring rests after 5 laps of edge B, 81 ns after CLK falls, and the macro
returns COUNT = 5 and RESP = 0 with OVERFLOW low. HALT stays low.

.. image:: figures/puf_cycle.png

4 Timing
========

Each 1000 ns cycle has 500 ns of reset and 500 ns of evaluation. The timing
of the ports is given below.

.. list-table::
   :header-rows: 1

   * - Interval
     - Min
     - Max
     - Unit
     - Note
   * - CHAL and THRESH stable before CLK falls
     - 50
     -
     - ns
     - and until CLK rises
   * - Bias settling after EN rises, or after a 10 us supply ramp
     -
     - 10
     - us
     - 8.09 us at most over the five corners
   * - SMP to the counter clear at CLK rising
     - 0.5
     -
     - ns
     - 0.59 to 1.66 ns in the puf bench
   * - RESP, OVERFLOW and COUNT valid after CLK rises
     -
     - 20
     - ns
     - held until the next CLK rising
   * - LAPCLK period seen by the counter
     - 5
     -
     - ns
     - the period row's lower limit, used as the counter's clock constraint
   * - Narrowest LAPCLK pulse in the puf bench
     - 1.24
     -
     - ns
     - tt; 2.02 at ff_hot, 4.91 at ss_cold

5 Blocks
========

The blocks and their main devices are listed below. Sizes and their reasons
are given beside each device in spice/.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - delay_cell
     - Inverter (PMOS 0.7/0.13 um, NMOS 0.5/0.13 um) above an NMOS footer
       of 2.4/0.2 um in two fingers, fed by the bias's ten-unit mirror
   * - tg_mux8
     - Three levels of transmission gates (NMOS 0.5/0.13 um, PMOS 1.5/0.13
       um), 14 in all, every path three gates
   * - select_driver
     - Inverters and two NAND gates that gate the leaf level with EV
   * - ring_stage, delay_array
     - Eight cells, one tree and one driver a stage; eight stages closed
       into the ring
   * - edge_injector
     - One PMOS and one NMOS (0.3/0.13 um) on every node, the unused one tied
       off
   * - tap_buffer
     - One identical inverter on every node, a second inverter to each
       sampled tap, and three inverters and a clock driver from the first
       inverter of n1 to LAPCLK
   * - collapse_sampler
     - Eight static master-slave flip-flops clocked by SMP
   * - phase_gen
     - SMP from CLK; the clear one starved fall later; RST, EV and the late
       RST4 and EV4 through one starved fall each
   * - ctat_bias
     - Weak-inversion beta multiplier on rsil (46 kOhm) with cascodes, rppd
       source resistors, start-up, a ten-unit output mirror and a diode
       replica of the footer with 1.9 pF of cap_cmim on VBN
   * - lap_counter
     - 9-bit Gray counter and HALT on LAPCLK, capture of the count and HALT
       on SMP, collapse test; 124 standard cells after synthesis, 194 after
       the flow's buffering and clock tree

6 Results
=========

6.1 Corners
-----------

The sign-off corners are given below. The passive crossings are the corners
where the correlation of a stage's delays between tt and the corner is
lowest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Passives
     - Temperature (C)
     - Supply (V)
   * - tt
     - tt
     - typical
     - 27
     - 1.2
   * - ss_cold
     - ss
     - wcs
     - -40
     - 1.08
   * - ff_hot
     - ff
     - bcs
     - 125
     - 1.32
   * - ss_cold_bcs
     - ss
     - bcs
     - -40
     - 1.08
   * - ff_hot_wcs
     - ff
     - wcs
     - 125
     - 1.32

6.2 Transistor and model rows
-----------------------------

The results at all five corners are given below, from the CI run of commit
8ec7bf1 (`.ci/run` on a clean clone, 2026-12-25). The CI run of commit
75e498d, with the lap counter that captures HALT at SMP, printed the same
figures to the precision shown. Extracted figures are from
the whole macro in ngspice with the delay array as the netlist extracted
from its layout and every other block schematic. A seed is one sample of the
kit's mismatch libraries. Where two or four values are given they are the
samples in order. Figures in parentheses are printed but not judged at that
corner. The gate tree, the drawn array and edge B's release have changed
since that run. The figures that the change moved, from signoff sim at each
corner on the new design, are in the README, section 5, and this table has
not been drawn again from them.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_bcs
     - ff_hot_wcs
     - Source
     - Status
   * - function: cycles in error, 4 seeds (0)
     - 0
     - 0
     - 0
     -
     -
     - extracted
     - met
   * - gates_function: cycles in error, counter as transistors, 2 seeds (0)
     - 0, 0
     - 0, 0
     - 0, 0
     -
     -
     - extracted
     - met
   * - flips: mean per seed of 4 challenges (0.25)
     - 0
     - 0
     - 0
     -
     -
     - extracted
     - met
   * - accepted challenges of 4, by seed
     - 4, 4, 3, 3
     - 3, 4, 3, 3
     - 4, 3, 2, 3
     -
     -
     - extracted
     - printed
   * - period (ns) at 1.08 / 1.32 V (5 to 25)
     - 16.52 / 13.35
     - 22.46 / 16.85
     - 12.41 / 10.75
     - 19.03 / 13.70
     - 15.09 / 13.04
     - extracted
     - met
   * - power (uW) at 1 MHz (80 at tt)
     - 40.5, 39.9, 48.1, 43.8
     - (28.9, 27.3, 31.4, 31.1)
     - (64.9, 72.0, 92.4, 75.4)
     -
     -
     - extracted
     - met
   * - startup (us), EN step / supply ramp (10)
     - 0.52 / 6.89
     - 0.49 / 7.84
     - 1.86 / 5.75
     - 0.63 / 8.09
     - 1.96 / 5.56
     - extracted
     - met
   * - nominal_no_collapse: collapsed within 500 ns without mismatch (0)
     - 0
     - 0
     - 0
     - 0
     - 1
     - extracted
     - pending
   * - nominal_halt: challenges halted without mismatch (4)
     - 4
     -
     -
     -
     -
     - extracted
     - met
   * - launch_skew (ns), project row (0.1)
     - 0.362
     - 0.019
     - 0.275
     - 0.107
     - 0.181
     - extracted
     - pending
   * - ber, one-sided 95% bound (1e-4)
     - 1.0e-6, 1.0e-6
     - 3.1e-3, 7.0e-3
     - 6.6e-2, 7.3e-2
     - 2.5e-3, 4.2e-3
     - 9.8e-2, 1.0e-1
     - model
     - pending
   * - discard (%) (45)
     - 12.1, 12.1
     - 22.1, 22.8
     - 18.2, 18.2
     - 32.6, 32.9
     - 14.3, 14.3
     - model
     - met
   * - uniqueness, inter-die Hamming distance (0.45 to 0.55)
     - 0.5000, 0.5001
     -
     -
     -
     -
     - model
     - met
   * - uniformity, fraction of ones (0.45 to 0.55)
     - 0.509, 0.545
     -
     -
     -
     -
     - model
     - met
   * - agreement: largest count error (%) (25)
     - 26.67, 14.29, 21.43, 33.33
     -
     -
     -
     -
     - model and extracted
     - pending
   * - count_bias: mean signed count error (%), project row (-10 to 10)
     - -12.26
     -
     -
     -
     -
     - model and extracted
     - pending
   * - footer_share: own footer, 2 x 60 stage draws (0.8)
     - 0.802, 0.823
     -
     -
     -
     -
     - schematic stage, extracted node wiring
     - met
   * - footer_share_both: own and previous footer (0.8)
     - 0.835, 0.860
     - 0.800, 0.868
     - 0.774, 0.814
     -
     -
     - schematic stage, extracted node wiring
     - pending
   * - logic_reset: unknown outputs in Icarus (0)
     - 0
     -
     -
     -
     -
     - RTL and gates
     - met
   * - fault_circuit_transistor caught by startup
     - caught
     -
     -
     -
     -
     - extracted
     - met
   * - fault_circuit_model caught by uniformity
     - caught
     -
     -
     -
     -
     - model
     - met

The ring without mismatch still runs 500 ns after release at every corner
but ff_hot_wcs, where it collapses after 28 laps. The model's error rate
meets its limit only at tt (section 6.4), and the model undercounts the
transistors' laps at tt by one or two. Both stand in the pending list
(section 9).

Figure 3 shows the period of the free-running ring without mismatch
against temperature and supply at the typical process (`make period-sweep`,
nine ring bench runs on the extracted array, run on commit 3fffb54), with
the five sign-off corners of the CI run of commit 8ec7bf1 as points. At tt
the period is 14.60, 14.57 and 15.33 ns at -40, 27 and 125 C and 1.2 V, and
19.59 ns at 125 C and 1.08 V.

.. image:: figures/period_sweep.png

6.3 Logic
---------

The lap counter is checked in Icarus on its RTL and on the gate netlist of
`make synth` by two testbenches. The testbench around the model drives LAPCLK
and the latched taps from three dies of the real-number model (two with the
tt parameters, one with the ss_cold parameters, jitter on), with SMP 0.3 ns
after CLK rises and the clear 0.5 ns after SMP. It forms every expected COUNT,
RESP, OVERFLOW and HALT from the model's waveform, and compares the
undisturbed cycles with the model's own outputs as well. Its 330 cycles a
view cover challenges at THRESH 0, 16 and 511 with the narrowing laps before
each collapse, a halt before a collapse in consecutive cycles, THRESH changed
after SMP, LAPCLK edges within 0.3 ns of SMP (within 50 ps either count is
accepted), saturation at 511, HALT at exactly THRESH + 1 laps with the ring
silent after it, and EN low in each phase. It makes 7094 checks a view. The
hand-made testbench holds the reset test, whose unknown outputs give the
logic_reset figure, and its failures are counted with those of the model
testbench.

The counter is placed and routed by the kit's stock OpenROAD flow from its
RTL (flow/run.sh, `make flow`). The flow times the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty views with a derate of 0.95 early and 1.05
late, and the slacks are read after extraction. The flow's own LVS step
fails as installed and is left out, and no GDS is written. The routed
netlist, written against the kit's CDL, ran on the gates bench with no error
at tt, ss_cold and ff_hot (CI run of commit 133d64a), but with its input
buffers as the loads of the co-simulated counter the puf bench stopped on
the time step at tt, so the whole-macro benches keep the synthesised gates.
The constraints are listed below.

.. list-table::
   :header-rows: 1

   * - Signal or path
     - Constraint
     - Reason
   * - LAPCLK
     - Clock of 5 ns
     - The shortest lap that the period row allows
   * - SMP
     - Clock of 1000 ns
     - CLK through two inverters
   * - TAPS
     - 0 to 1 ns after SMP
     - The sampler captures within 1 ns of CLK rising
   * - RESP, OVERFLOW, COUNT
     - Valid 20 ns after SMP
     - Output timing of section 4
   * - HALT
     - Within one lap of LAPCLK
     - Resets the ring through the phase generator
   * - Count capture, LAPCLK to SMP
     - At most 5 ns without clock latency, no hold check
     - The Gray count is sampled while the ring may run, so a capture is off
       by at most one
   * - THRESH into the lap flops
     - At most 50 ns, no hold check
     - THRESH moves only while the clear holds the lap flops
   * - Clear and EN to the asynchronous clears
     - At most 2.5 ns, no removal check
     - The first LAPCLK edge comes one starved fall and five stages after
       the clear falls

The results of the logic are given below (signoff sim of the logic and flow
benches on commit 982e484).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Figure
     - Source
   * - logic_bench: failed checks, RTL and gates (0)
     - 0
     - Icarus
   * - logic_reset: unknown outputs after reset (0)
     - 0
     - Icarus
   * - setup_slack (ns), worst of slow and fast (0)
     - 1.262 (slow), 2.012 (fast)
     - OpenROAD, routed
   * - hold_slack (ns), worst of slow and fast (0)
     - 0.352 (slow), 0.145 (fast)
     - OpenROAD, routed
   * - route: violations after detailed routing (0)
     - 0
     - OpenROAD, routed
   * - Cells after the flow
     - 194 (21 flip-flops, 6 clock buffers, 38 repair buffers), 1424 fillers
     - OpenROAD, routed

The planted fault fault_logic compares HALT with >= in place of >, so the
counter halts and rejects at THRESH laps. In a copy with the patch and the
gates synthesised again, the logic bench counted 360 failures over both
views, and the sign-off of the CI run of commit 133d64a caught it.

6.4 Model
---------

The model rows come from the model bench, which fits the real-number model at
its corner and at tt and then runs the records in Verilator: 3e6 accepted
pairs of die and challenge a figure, 1024 challenges a die, threshold 16,
and uniqueness and uniformity over 20 dies at tt. A pair is counted once,
evaluated at enrollment and at the corner with fresh jitter, and the error
rate is the exact binomial upper 95% bound, widened by the spread between
dies.

Figure 4 shows the collapse counts of the model at tt over the counts of the
transistors (the fit of the CI run of commit 8ec7bf1 over 66 dies of 1024
challenges at THRESH = 511, against the 16 whole-macro challenges of that
run's puf bench at tt). In the model 88.5% of the challenges collapse within
16 laps and 1.7% do not collapse within the low phase. The transistors'
accepted counts lie from 4 to 15 laps, mean 9.0, and two challenges halted
above 16. The model's mean at or below 16 is 6.9 laps, which is the
undercount of the agreement row.

.. image:: figures/count_histogram.png

Figure 5 shows the error rate and the discard against the threshold at the
worst corner, ff_hot_wcs, enrolled at tt (parameters of the CI run of
commit 8ec7bf1, seed 1, 1e6 accepted pairs a point against 3e6 in the rows).
At THRESH = 16 the bound is 9.7e-2 at 14.3% discard, at 8 it is 1.9e-2 at
41.6%, and at 4 it is 3.1e-5 at 77.4%, so no threshold meets both limits at
this corner with the present cell.

.. image:: figures/error_discard.png

Figure 6 shows each mismatch term's share of the variance of a stage's
tf - tr at the five corners (model fit on the stage cut from the extracted
array, CI run of commit 8ec7bf1, sample 1). The footer's threshold carries 0.54 to 0.78 of
it, the switch's 0.02 to 0.19, the PMOS's 0.02 to 0.06 and the previous
footer's up to 0.19. The residual, 0.02 to 0.15, is what the sensitivities
do not explain, and it is drawn independently at tt and at the corner, so
the model's error rates at the ff corners are a worst case.

.. image:: figures/term_shares.png

7 Verification
==============

The benches that give the figures are listed below. Every whole-macro bench
runs the macro from its pins in ngspice with the kit's mismatch libraries and
a fixed seed a sample.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - puf
     - One transient a seed: a cycle at THRESH = 0 that must halt, then four
       challenges in consecutive 1 us cycles at THRESH = 16, the counter
       co-simulated in Icarus from its gate netlist. Away from tt the same
       seed runs at tt for the golden responses of the accepted challenges.
       At tt the model is fitted in the bench's own folder and predicts each
       accepted challenge's count from the die's own draws
     - flips, errors, power_uw, count_error_pct, count_bias_pct
   * - gates
     - One challenge from each of two seeds that collapse at ss_cold, with
       the counter as the kit's standard cells at transistor level
     - errors, power_uw
   * - nominal
     - Four challenges without mismatch, which must halt at THRESH + 1 laps
     - halted, power_uw
   * - ring, free_run
     - The ring without mismatch, released once and left to run
     - period_ns, launch_skew_ns, collapsed
   * - startup
     - The bias from an EN step and from a 10 us supply ramp
     - settle_us
   * - stage
     - 60 Monte Carlo draws of a stage in chains, tf and tr against each
       device's printed draw
     - footer_share, footer_share_both, dt_sigma_ns
   * - model
     - The model's fit at the corner and at tt, and its records
     - ber, discard_pct, inter_hd, ones
   * - logic
     - Icarus testbenches of the lap counter, RTL and gate netlist
     - failures, unknown_outputs
   * - flow
     - The kit's stock OpenROAD flow on the lap counter
     - setup_slack_ns, hold_slack_ns, route_violations

The references of the function rows come from the waveform, not from the
macro's own outputs: RESP against v(n0) at SMP, the collapse against v(n0)
to v(n7) at SMP, and COUNT against the falls of n1, which LAPCLK follows
through the taps. A fall of n1 that stops between 0.35 and 0.65 of VDD may
count either way. Every LAPCLK pulse at the counter that is narrower than the
Liberty minimum pulse width of the counter's flip-flop clock at the corner,
or that turns between 0.2 and 0.8 of VDD, counts as an error of its cycle,
and so does an output read between 0.2 and 0.8 of VDDD. Note that the power
of the puf bench leaves out the counter's internal switching, about 2 uW on a
halted cycle at typical, which the gates bench includes.

Four planted faults, each a patch applied to a copy of the project, show that
the rows catch a designer's slip. The start-up source moved onto the bias
node is caught by the startup row, phase_gen's late-release capacitor drawn
with both sides doubled by the uniformity row, a missing Via2 on a select
line by the array's LVS, and HALT compared with >= in place of > by the
logic bench.

8 Layout
========

The delay array is drawn on the kit's PCells by layout/delay_array.py
(`make layout`). A ring stage is one tile of 48.00 by 15.52 um that holds the
transmission-gate tree at the bottom, the eight delay cells in a row on the
tree's upper VSSA rail, and the select driver to the right, with the eight
select lines routed alike in the gap between them. Eight copies of the tile
are stacked in the order 0, 7, 1, 6, 2, 5, 3, 4 from the top, and stages 4 to
7 are mirrored. Every ring node, the return of n7 included, then runs across
exactly one stage on a Metal5 track. A row of eight dummy delay cells, with
every terminal on its rail, closes each end of the column. The array measures
48.00 by 134.72 um (6467 um2).

Stacked stages face each other across both edges of a tile, and in the ring
nodes k and k + 4 switch together in opposite directions. The node wiring is
therefore shielded: a VSSA strip on Metal4 under each track, open only at the
via stacks, a VSSA line on Metal2 and one on Metal3 on the edge between the
trees' out wires, and a VDDA line on Metal2 and one on Metal3 over the rail
between the facing cell rows.

Figure 7 shows the array (scripts/plot_layout.py, commit b33669c).

.. image:: figures/delay_array.png

The array's own configuration passes the kit's DRC, LVS (640 devices and 43
ports) and capacitance extraction, which gives 20.42 to 20.48 fF of wiring on
every ring node. Its balance row, the largest systematic dT over all
challenges of the extracted array without mismatch, is 31.5 ps at tt, 31.3
at ss_cold and 44.5 at ff_hot against 40 ps (signoff run of the array's
configuration on the layout of commit 47014ae, which balances the select
lines, the neighbours and the ground load of every cell position). The
sigma of dT from mismatch is 0.52 and 0.73 ns over two samples of 60 draws at
tt, so the systematic part is under a tenth of it.

9 Open items
============

The items below miss their limits and stand in the project's pending list
with their best figures and attempts.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
   * - ber, model, at ss_cold and the ff corners
     - 1.4e-4 to 1.7e-2
     - 1e-4
   * - agreement and count_bias at tt
     - 33.33% and -12.26%
     - 25% and 10%
   * - launch_skew, extracted
     - 1.032 ns at ff_hot_wcs
     - 0.1 ns
   * - nominal_no_collapse at ff_hot and ff_hot_wcs
     - collapses after 18 and 7 laps
     - runs 500 ns
   * - balance of the drawn array
     - 44.5 ps at ff_hot
     - 40 ps
