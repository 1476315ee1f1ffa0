# OCPUF

OCPUF is a strong physically unclonable function macro for SG13G2
microcontrollers. It answers a 24-bit challenge with one response bit and one
accept flag per 1 MHz clock, by oscillator collapse in an eight-stage ring of
current-starved cells, with dynamic thresholding and no trim. It is specified
from -40 to 125 C and from 1.08 to 1.32 V against golden responses taken at
27 C and 1.2 V. Every analog block is a hand-written SPICE subcircuit on the
kit's sg13_lv devices, and the only logic is a 9-bit Gray lap counter in
SystemVerilog, synthesised and routed on the kit's standard cells.

The whole macro works at every corner as transistors, with its delay array
drawn (48.00 by 134.72 um) and run as its extracted netlist. The array's own
configuration passes DRC, LVS and extraction. A real-number SystemVerilog
model of the macro, fitted at each corner from perturbation runs of a stage
cut from the extracted array, gives the error rate, discard, uniqueness and
uniformity in Verilator. Since the gate tree's redesign for the worst corner
its error rate meets the specification's limit at tt and ss_cold_bcs, and it
misses at ss_cold and at the two ff corners. The lap counter passes its testbench around the model and the kit's
stock OpenROAD flow. Every open item is listed in `signoff/pending`, and the
datasheet is doc/datasheet.rst.

## 1 Key parameters

The key parameters are given below as the least, typical and greatest figure
over the five sign-off corners (tt; ss_cold at -40 C and 1.08 V; ff_hot at
125 C and 1.32 V; and the passive crossings ss_cold_bcs and ff_hot_wcs).
Extracted figures are whole-macro ngspice runs with the delay array as its
extracted netlist, and model figures come from the real-number model. The
error rate, discard, Hamming distance and fraction of ones are from signoff
sim of the model bench at each corner on commit 32546a8 (ff_hot_wcs on commit
50bb1a5), after the gate tree's redesign
(section 5.1), and every other figure is from the CI run of commit 8ec7bf1.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Supply, VDDA and VDDD | 1.08 | 1.2 | 1.32 | V | |
| Temperature | -40 | 27 | 125 | C | |
| Clock, 50% duty | | 1 | | MHz | |
| Challenge, response | | 24, 1 | | bit | |
| Free-running lap period | 10.75 | 14.56 | 22.46 | ns | extracted |
| Average power at 1 MHz, 4 seeds of 4 challenges | 27.3 | 39.9 to 48.1 | 92.4 | uW | extracted |
| Bias start-up, EN step or 10 us supply ramp | 0.49 | 0.52 | 8.09 | us | extracted |
| Bit error rate of accepted responses, threshold 16 | 1.0e-6 | 1.0e-6 | 1.7e-2 | | model |
| Discarded challenges, threshold 16 | 20.2 | 20.5 to 20.6 | 24.2 | % | model |
| Inter-die Hamming distance, tt | | 0.498 to 0.501 | | | model |
| Fraction of ones, tt | | 0.506 to 0.549 | | | model |
| Delay array area | | 6467 | | um2 | layout |

## 2 Ports

The macro has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | Ring, bias, injector, taps, sampler and phase generator (1.08 to 1.32 V) |
| VDDD, VSSD | supply | Logic, at the same voltage as VDDA |
| EN | input | High enables the bias. Low turns it off, holds the ring in reset, clears the logic and sets OVERFLOW |
| CLK | input | 1 MHz, 50% duty. High resets, low evaluates |
| CHAL[23:0] | input | Challenge. Bits 3k+2 to 3k select the cell of stage k. Stable from 50 ns before CLK falls until CLK rises |
| THRESH[8:0] | input | Largest accepted count (16 in every row). Held from 50 ns before CLK falls until CLK rises; the count > THRESH decision is captured with the count at SMP |
| RESP | output | Response, valid from CLK rising plus 20 ns until the next CLK rising |
| OVERFLOW | output | High rejects RESP. Same timing as RESP |
| COUNT[8:0] | output | Laps of edge B before collapse or halt, saturating at 511. Same timing as RESP |

## 3 Block diagram

```
            CHAL[23:0]                                 THRESH[8:0]
                |                                           |
 CLK --+--> phase_gen --SMP/CLR---------------------+       |
 EN ---|      | RST RSTB EV  RST4 EV4               |       |
 HALT <+------|---------------------------+         v       v
              v                           |   +-------------------+
        edge_injector                     +---|    lap_counter    |--> RESP
              |                               |  (standard cells) |--> OVERFLOW
 ctat_bias --VBN--> delay_array (8 x ring_stage: 8 delay_cell,    |--> COUNT[8:0]
              |      tg_mux8, select_driver) n0..n7               |
              |             |                 +-------------------+
              +------> tap_buffer --LAPCLK (from n1)---^   ^
                            | tap0..tap7                   |
                            +--> collapse_sampler --q0..q7-+
```

## 4 Views

Each view of the macro and the file that holds it are listed below.

| View | File |
|---|---|
| Schematic, one block a file | spice/delay_cell.sp, tg_mux8.sp, select_driver.sp, ring_stage.sp, delay_array.sp, delay_dummy.sp, edge_injector.sp, tap_buffer.sp, collapse_sampler.sp, phase_gen.sp, ctat_bias.sp, ocpuf.sp (top level) |
| Logic RTL | rtl/lap_counter.sv |
| Logic gates and layout | build/logic/lap_counter.v (`make synth`) and its SPICE form build/logic/lap_counter.sp (`make netlist`); placed and routed by flow/run.sh into build/flow (`make flow`) |
| Layout of the delay array | layout/delay_array.py and its tiles (`make layout`, build/layout/delay_array.gds) |
| Real-number model | rtl/ocpuf_model.sv, with its fit in model/fit.py and model/decks.py and its Verilator records in model/records.sv |
| Sign-off configurations | signoff/ocpuf.toml (kind models, every row), signoff/delay_array.toml (the drawn array, kind analog) |
| Testbenches, transistors | benches/puf.py (puf, nominal, gates), benches/ring.py (ring, free_run), benches/startup.sp, benches/stage.py, benches/balance.py |
| Testbenches, model and logic | benches/model.py, benches/logic.py with tests/logic/lap_counter_model_tb.sv and lap_counter_tb.sv, benches/flow.py (flow/run.sh) |
| Datasheet and figures | doc/datasheet.rst, doc/figures/ (scripts/datasheet_figures.py, `make figures`) |
| Design review and failures | doc/design_review.rst, doc/failures.rst, doc/crossings.rst |

## 5 Results

Every figure of the table below is from the CI run of commit 8ec7bf1
(`.ci/run` on a clean clone with an empty HOME, 2026-12-25), whose sign-off
ended SIGNOFF OPEN with every failed item on the pending list. The CI run of
commit 75e498d, with the lap counter that captures HALT at SMP, printed the
same figures to the precision shown (the power at tt moved by 0.02 uW at
most) and also ended SIGNOFF OPEN. It is the
results table of the datasheet. Extracted figures are whole-macro runs with
the delay array as the netlist that signoff extracts from its layout and
every other block schematic (signoff's own table labels them schematic,
since the macro's configuration is of kind models). A seed is one sample of
the kit's mismatch, and where two or four values are given they are the
samples in order. Figures in parentheses are printed but not judged.

The gate tree, the drawn array and edge B's release have changed since that
run (section 5.1). The rows that the change moved were run again with
signoff sim at each corner: the model rows on commit 32546a8 (ff_hot_wcs on
commit 50bb1a5, whose fit keeps its delay table causal), the stage rows and
the free_run rows on commit 50bb1a5 (tt, ss_cold and ff_hot of free_run on
commit 32546a8, the same circuits), the period at ss_cold with the ring
bench on commit ad5ad44 (the same array, with edge B on 24 fF), and pex and
balance in the array's own configuration on the layout of commit 47014ae,
and agreement and count_bias from the CI run of commit 4ee6495, whose other
figures agree with these runs. Those cells give the new figures. Every other cell is still that of the CI
run of commit 8ec7bf1, and was not run again on the new design before this
table was written.

| Row (limit) | tt | ss_cold | ff_hot | ss_cold_bcs | ff_hot_wcs | Source | Status |
|---|---|---|---|---|---|---|---|
| function: cycles in error, 4 seeds (0) | 0 | 0 | 0 | | | extracted | met |
| gates_function: cycles in error, counter as transistors, 2 seeds (0) | 0, 0 | 0, 0 | 0, 0 | | | extracted | met |
| flips: mean per seed of 4 challenges (0.25) | 0 | 0 | 0 | | | extracted | met |
| accepted challenges of 4, by seed | 4, 4, 3, 3 | 3, 4, 3, 3 | 4, 3, 2, 3 | | | extracted | printed |
| period (ns) at 1.08 / 1.32 V (5 to 25) | 16.52 / 13.35 | 22.45 / 17.88 | 12.41 / 10.75 | 19.03 / 13.70 | 15.09 / 13.04 | extracted | met |
| power (uW) at 1 MHz (80 at tt) | 40.5, 39.9, 48.1, 43.8 | (28.9, 27.3, 31.4, 31.1) | (64.9, 72.0, 92.4, 75.4) | | | extracted | met |
| startup (us), EN step / supply ramp (10) | 0.52 / 6.89 | 0.49 / 7.84 | 1.86 / 5.75 | 0.63 / 8.09 | 1.96 / 5.56 | extracted | met |
| nominal_no_collapse: collapsed within 500 ns without mismatch (0) | 0 | 0 | 1 | 0 | 1 | extracted | pending |
| nominal_halt: challenges halted without mismatch (4) | 4 | | | | | extracted | met |
| launch_skew (ns), project row (0.1) | 0.285 | 0.790 | 0.269 | 0.260 | 1.032 | extracted | pending |
| ber, one-sided 95% bound (1e-4) | 1.0e-6, 1.0e-6 | 1.6e-4, 1.4e-4 | 9.5e-3, 7.4e-3 | 4.3e-5, 3.2e-5 | 1.7e-2, 1.7e-2 | model | pending |
| discard (%) (45) | 20.6, 20.5 | 23.8, 23.7 | 21.1, 20.9 | 24.2, 24.0 | 20.2, 20.2 | model | met |
| uniqueness, inter-die Hamming distance (0.45 to 0.55) | 0.4977, 0.5012 | | | | | model | met |
| uniformity, fraction of ones (0.45 to 0.55) | 0.506, 0.549 | | | | | model | met |
| agreement: largest count error (%) (25) | 41.67, 55.56, 42.86, 16.67 | | | | | model and extracted | pending |
| count_bias: mean signed count error (%), project row (-10 to 10) | +13.69 | | | | | model and extracted | pending |
| footer_share: own footer, 2 x 60 stage draws (0.8) | 0.809, 0.846 | | | | | schematic stage, extracted node wiring | met |
| footer_share_both: own and previous footer (0.8) | 0.864, 0.893 | 0.890, 0.905 | 0.824, 0.880 | | | schematic stage, extracted node wiring | met |
| logic_reset: unknown outputs in Icarus (0) | 0 | | | | | RTL and gates | met |
| fault_circuit_transistor caught by startup | caught | | | | | extracted | met |
| fault_circuit_model caught by uniformity | caught | | | | | model | met |

The logic's rows are given below, from `signoff sim` of the logic and flow
benches on commit 982e484, which has the lap counter of this README. The
logic bench runs a testbench around the real-number model (three model dies,
330 cycles and 7094 checks a view, on the RTL and on the synthesised gates)
and the hand-made testbench with the reset test. The flow bench runs the
kit's stock OpenROAD flow on the lap counter, with LAPCLK constrained at
5 ns, the fastest lap that the period row allows, and a 5% derate at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. The constraints and
their reasons are in the datasheet, section 6.3.

| Row (limit) | Figure | Source | Status |
|---|---|---|---|
| logic_bench: failed checks, RTL and gates (0) | 0 | Icarus | met |
| logic_reset: unknown outputs after reset (0) | 0 | Icarus | met |
| setup_slack (ns), worst of slow and fast (0) | 1.262 (slow), 2.012 (fast) | OpenROAD, routed | met |
| hold_slack (ns), worst of slow and fast (0) | 0.352 (slow), 0.145 (fast) | OpenROAD, routed | met |
| route: violations after detailed routing (0) | 0 | OpenROAD, routed | met |
| cells after the flow | 194 (21 flip-flops, 6 clock buffers, 38 repair buffers), 1424 fillers | OpenROAD, routed | printed |
| fault_logic, HALT compared with >= in place of > | 360 failures in a patched copy | Icarus | caught |

The logic bench found that the counter compared the held count with the live
THRESH, so a THRESH set for the next cycle could reject a response already
held. HALT is now captured with the count at SMP and OVERFLOW is taken from
it (OCPUF design failures, "OVERFLOW followed the live THRESH"). The
whole-macro figures of the first table were made with the counter before
that change.

The routed netlist, which the flow writes against the kit's CDL, ran on the
gates bench with no error at all three corners (CI run of commit 133d64a).
With its input buffers as the counter's loads in the puf bench, seed 1 at tt
stopped on the time step at every tolerance, so the whole-macro benches keep
the synthesised gates converted by scripts/netlist_to_spice.py (OCPUF design
failures, "The routed counter in the whole-macro benches"). In that CI run
the planted faults were all caught (3 of 3 in ocpuf, fault_logic among them)
and the flow bench printed the figures above.

The drawn delay array has its own configuration, signoff/delay_array.toml,
with the results below (CI run of commit 1b235d4, the same array as in the
CI run of commit 8ec7bf1).

| Check | Result | Status |
|---|---|---|
| drc, the kit's KLayout deck | no violation | met |
| lvs, against the schematic with the dummy rows | 640 devices and 43 ports match | met |
| pex, capacitance | 1086.8 fF of wiring, 20.42 to 20.48 fF on every ring node; area 6466.6 um2 (48.00 x 134.72 um) | met |
| balance, largest systematic dT (40 ps at most) | 31.5 ps at tt, 31.3 at ss_cold, 44.5 at ff_hot | pending |
| fault_layout, a missing Via2 on select line b1 | caught by lvs | met |

The model rows come from the model bench, which fits the real-number model at
its corner and at tt and then runs the records in Verilator (3e6 accepted
pairs of die and challenge a figure, 1024 challenges a die, threshold 16;
uniqueness and uniformity over 20 dies at tt). The table below gives them with
the share of a stage's variance that the fitted sensitivities explain and the
correlation of a ring's dT with tt, in the model and in the 120 Monte Carlo
stage draws with the same seeds at tt and at the corner. The figures are
those of the runs named above, and `scripts/model_tables.py` printed this
table and the term table from their folders.

| Row | tt | ss_cold | ff_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| ber, one-sided 95% bound | 1.0e-06, 1.0e-06 | 1.6e-04, 1.4e-04 | 9.5e-03, 7.4e-03 | 4.3e-05, 3.2e-05 | 1.7e-02, 1.7e-02 |
| discard (%) | 20.6, 20.5 | 23.8, 23.7 | 21.1, 20.9 | 24.2, 24.0 | 20.2, 20.2 |
| uniqueness, inter-die Hamming distance | 0.4977, 0.5012 |  |  |  |  |
| uniformity, fraction of ones | 0.5062, 0.5487 |  |  |  |  |
| share of a stage's tf - tr explained, draws | 0.988, 0.987 | 0.986, 0.984 | 0.988, 0.991 | 0.984, 0.980 | 0.993, 0.991 |
| ring dT correlation with tt, model |  | 0.987, 0.988 | 0.977, 0.980 | 0.989, 0.990 | 0.981, 0.981 |
| ring dT correlation with tt, draws |  | 0.992, 0.991 | 0.984, 0.970 | 0.994, 0.995 | 0.984, 0.970 |

The fit now holds at every corner, with 98 to 99% of a stage's variance
explained. The error rate meets 1e-4 at tt and ss_cold_bcs and misses at
ss_cold by less than a factor of two. At the ff corners the ring's
correlation, 0.977 to 0.981 in the model, falls short of the 0.985 that 1e-4
needs at 25% discard (OCPUF architecture, section 11). There the load PMOS
carries 8% of a ring's variance in its threshold and length and the switch
3 to 4%, and the footer only 0.84 to 0.86. The model now counts more laps than the
transistors at tt (count_bias +13.69%, CI run of commit 4ee6495), where it
counted one or two fewer before the redesign (-12.26%, CI run of commit
8ec7bf1). That is the miss of the agreement and count_bias rows, and its
cause is not found yet.

The term table below gives each mismatch term's share of the variance of a
stage's tf - tr and of a ring's dT (stage / ring) at every corner, sample 1
(every model run writes term_table.txt in its folder). The footer's threshold
dominates, and its share of dT is the larger because a footer enters its own
stage's fall and the next stage's rise. Terms under 0.1% in both columns at
every corner are left out.

| Role | Term | tt | ss_cold | ff_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| footer | delvto | 0.807 / 0.906 | 0.728 / 0.938 | 0.836 / 0.843 | 0.695 / 0.912 | 0.867 / 0.862 |
| footer | factuo | 0.005 / 0.006 | 0.003 / 0.004 | 0.010 / 0.010 | 0.004 / 0.005 | 0.010 / 0.010 |
| footer | w | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.001 |
| footer | l | 0.013 / 0.016 | 0.015 / 0.019 | 0.007 / 0.007 | 0.014 / 0.018 | 0.010 / 0.010 |
| switch | delvto | 0.046 / 0.031 | 0.027 / 0.015 | 0.038 / 0.037 | 0.053 / 0.031 | 0.024 / 0.025 |
| switch | factuo | 0.001 / 0.001 | 0.000 / 0.000 | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.001 |
| pmos | delvto | 0.032 / 0.022 | 0.019 / 0.011 | 0.050 / 0.048 | 0.030 / 0.017 | 0.045 / 0.047 |
| pmos | factuo | 0.001 / 0.001 | 0.001 / 0.000 | 0.004 / 0.004 | 0.001 / 0.001 | 0.003 / 0.003 |
| pmos | w | 0.001 / 0.000 | 0.000 / 0.000 | 0.001 / 0.001 | 0.001 / 0.000 | 0.001 / 0.001 |
| pmos | l | 0.007 / 0.005 | 0.000 / 0.000 | 0.036 / 0.034 | 0.001 / 0.000 | 0.028 / 0.030 |
| mid_n | delvto | 0.001 / 0.001 | 0.001 / 0.000 | 0.000 / 0.000 | 0.001 / 0.001 | 0.000 / 0.000 |
| root_n | delvto | 0.001 / 0.001 | 0.003 / 0.001 | 0.000 / 0.000 | 0.003 / 0.002 | 0.000 / 0.000 |
| previous footer | delvto | 0.068 / in footer | 0.182 / in footer | 0.001 / in footer | 0.172 / in footer | 0.001 / in footer |
| previous footer | l | 0.001 / in footer | 0.004 / in footer | 0.000 / in footer | 0.003 / in footer | 0.000 / in footer |
| residual |  | 0.013 / 0.009 | 0.015 / 0.008 | 0.013 / 0.012 | 0.017 / 0.010 | 0.008 / 0.009 |

### 5.1 Redesign for the worst corner

In the CI run of commit 8ec7bf1 the error rate missed at every corner but
tt, worst at ff_hot_wcs, and the draws' correlation with tt was lowest at
ss_cold_bcs. Four changes followed, each with its attempts in OCPUF design
failures. The draws and the stage bench now hold VBN, which 96 footers
switching in step had moved by 7 mV. The gate tree's PMOS went from 0.5 to
1.5 um, so that a cold ring node rises through the tree at mid-rail and the
switch turns on earlier. The drawn array balances its select lines,
neighbours and ground load over the cell positions. Edge B is released on
30 fF. The draws' source and the stage bench's widen with tf, and the fitted
delay table stays causal. The table below gives the error rate and discard
before (CI run of commit 8ec7bf1) and after (the runs above).

| Corner | ber before | discard before (%) | ber after | discard after (%) |
|---|---|---|---|---|
| tt | 1.0e-6, 1.0e-6 | 12.1, 12.1 | 1.0e-6, 1.0e-6 | 20.6, 20.5 |
| ss_cold | 3.1e-3, 7.0e-3 | 22.1, 22.8 | 1.6e-4, 1.4e-4 | 23.8, 23.7 |
| ff_hot | 6.6e-2, 7.3e-2 | 18.2, 18.2 | 9.5e-3, 7.4e-3 | 21.1, 20.9 |
| ss_cold_bcs | 2.5e-3, 4.2e-3 | 32.6, 32.9 | 4.3e-5, 3.2e-5 | 24.2, 24.0 |
| ff_hot_wcs | 9.8e-2, 1.0e-1 | 14.3, 14.3 | 1.7e-2, 1.7e-2 | 20.2, 20.2 |

The term table of the worst corner, ff_hot_wcs, and of ss_cold_bcs, where the
tree was aimed, is given below before and after (stage / ring, sample 1).
The residual of ff_hot_wcs before was mostly the draws' shared bias.

| Role | Term | ff_hot_wcs before | ff_hot_wcs after | ss_cold_bcs before | ss_cold_bcs after |
|---|---|---|---|---|---|
| footer | delvto | 0.739 / 0.724 | 0.867 / 0.862 | 0.537 / 0.810 | 0.695 / 0.912 |
| footer | l | 0.009 / 0.009 | 0.010 / 0.010 | 0.010 / 0.015 | 0.014 / 0.018 |
| switch | delvto | 0.018 / 0.020 | 0.024 / 0.025 | 0.189 / 0.116 | 0.053 / 0.031 |
| pmos | delvto | 0.046 / 0.049 | 0.045 / 0.047 | 0.036 / 0.022 | 0.030 / 0.017 |
| pmos | l | 0.025 / 0.026 | 0.028 / 0.030 | 0.001 / 0.001 | 0.001 / 0.000 |
| previous footer | delvto | 0.001 / in footer | 0.001 / in footer | 0.171 / in footer | 0.172 / in footer |
| residual |  | 0.147 / 0.157 | 0.008 / 0.009 | 0.032 / 0.020 | 0.017 / 0.010 |

The release on 30 fF is past the 24 fF at which the first-lap pulses are
equal at tt (launch skew 0.078 ns), because on the balanced array 24 fF
left the share of ones at 0.519 and 0.560; the launch skew row stays open
with it. The ring without mismatch now also collapses at ff_hot, where it
drifts even with no launch skew, and the balance row still misses at ff_hot
by a bit-0 alternation from the leaf select lines' coupling to vbn. The next
levers on the error rate at the ff corners are the load PMOS's area and a
launch margin that follows tf.

The crossing corners of the specification's ranges are in doc/crossings.rst
(`make crossings`, commit 50bb1a5, on the extracted array). Startup and the
gates bench met their rows at both crossings. The launch skew missed at both,
and the share of both footers and the nominal ring's run at ff, 125 C and
1.08 V missed theirs, and they stand in `signoff/pending`.

`signoff run --release` was tried once, on a clean clone of commit a46ab7f
(before the logic bench around the model and the flow were built) with the
lock beside it, after `make netlist model layout lvs-netlist`. A release
admits no open item, so each pending row fails there. Both configurations
ended SIGNOFF FAIL, with the failed items below. The faults passed (2 of 2
in ocpuf, 1 of 1 in delay_array), as did the lock, DRC, LVS and extraction.

| Configuration | Failed at release | Cause |
|---|---|---|
| delay_array | balance, 56.9 ps at ss_cold | pending row, measured and unmet |
| ocpuf | ber, 0.102 at ff_hot_wcs | pending row, measured and unmet |
| ocpuf | agreement, 33.33% at tt, and count_bias, -12.26% | pending rows, measured and unmet |
| ocpuf | launch_skew, 0.362 ns at tt | pending row, measured and unmet |
| ocpuf | nominal_no_collapse, 1 at ff_hot_wcs | pending row, measured and unmet |
| ocpuf | footer_share_both, 0.774 at ff_hot | pending row, measured and unmet |
| ocpuf | logic_bench, setup_slack, hold_slack, route | not built at that commit; met since (table above) |

The same rows but the logic and flow ones stand in `signoff/pending` now, so a
release stays blocked until they are met or recorded by the specification's
owner as out of reach.

## 6 CPU time

The last CI run, of commit 75e498d on 8 cores (with the logic bench, the
flow bench and three planted faults in ocpuf), printed the following lines.

    ci_minutes = 60
    ci_cpu_minutes = 394
    ci_newton_iterations = 4834654
    ci_logs_without_iterations = 0

That is at the plan's wall-time budget of 60 minutes and twice its aim of
30; the item stands in `signoff/pending`. The CI run of commit 133d64a, in
which seed 1 at tt stopped on the time step and was retried at every
tolerance, took 95 minutes, 539 CPU minutes and 5,611,180 Newton iterations.
The CI run of commit 8ec7bf1, below, took 81 minutes and 526 CPU minutes
with 4,581,488 Newton iterations; the machine ran faster on the later run,
since the Newton iterations moved far less than the CPU time.

In that run of commit 8ec7bf1, by bench, from the benches' own CPU
figures: puf 235 CPU minutes (12 runs, with the golden runs away from tt and
the model's fit and agreement at tt), model 117 (10 runs), gates 42,
nominal 15, and the two planted faults 8 minutes of wall time. One puf seed
took 538 to 808 CPU s at tt and 840 to 1107 s with the agreement, 718 to
1211 s at ss_cold (1132 to 1762 s with the golden run) and 975 to 1166 s at
ff_hot with the golden run.

The CI run of commit 1b235d4, the first with every whole-macro run on the
extracted array, took 55 minutes and 345 CPU minutes. The extracted array
adds 2958 wiring capacitors to every whole-macro run, and the slower ring of
the drawn nodes runs more time points. The delay array's own configuration
took about 260 s of simulation. The earlier runs follow.

Sign-off time by bench in the CI run of commit 177e441, from the benches' own
CPU figures: puf 149 minutes (80 runs, none stopped), gates 20, nominal 14;
free_run, ring, stage, startup, logic, synthesis and the tests 64 together.
Against the CI run of commit bd2990e, this commit gives the gates bench a
second seed that does not stop at ss_cold (1010 CPU s there, 238 here) and
runs the ring bench six times instead of nine, the launch skew being read from
the free run. The CI of commit 9590138 had taken 278 CPU minutes, that of
commit 798bbc8 223.

One puf seed of four challenges, with its golden rerun at tt away from
typical:

| Variant | tt CPU s | ss_cold CPU s |
|---|---|---|
| Counter as standard cells, challenges side by side (before) | about 1500 | not finished alone |
| Counter co-simulated in Icarus, challenges side by side, CI of commit 9590138 | 403 to 635 | 428 to 862, golden not counted |
| KLU, challenges one after another, reltol 1e-3 first, CI of commit 798bbc8 | 340 to 449 | 745 to 878 with golden |
| Reltol 8e-4 first, CI of commit eb2ab0c (after) | 283 to 292 | 584 to 618 with golden |
| The same runs, CI of commit 177e441 (the slower machine above) | 413 to 435 | 919 to 995 with golden |
| Halt cycle and four challenges in one transient, CI of commit 8ec7bf1 | 538 to 808 | 1132 to 1762 with golden |

The levers and the trials that were not taken are in OCPUF design failures,
"The CI's CPU time". What stays is the whole macro: the locked rows ask for
80 whole-macro runs of some 850 PSP devices, which took 93 to 149 CPU minutes
on their own as the machine's speed went, so the aim of 150 cannot be kept
with the locked rows, and the ceiling of 200 only on a fast day.

## 7 Use

The project needs the `signoff` command, which is the project's sign-off: only
a run whose last line is `SIGNOFF PASS` is signed off. It also needs ngspice,
Yosys, Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib for the figures),
KLayout's Python module (`$PYTHON_EXE`) and the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`).

The whole macro at the typical corner, from a new clone (4 mismatch seeds,
each one ngspice transient that runs a cycle at THRESH = 0, which must halt,
and then the four challenges in consecutive 1 us cycles at THRESH = 16, with
the counter co-simulated in Icarus). At tt the bench also fits the model in
its own folder and prints the model's collapse count against the
transistors' (count_error_pct, count_bias_pct):

    make synth netlist layout model && signoff sim signoff/ocpuf.toml puf --corner tt

The macro's configuration gives delay_array its drawn layout, so the benches
that list it run on the netlist that signoff extracts from
build/layout/delay_array.gds, which `make layout` writes. The delay array's
own configuration also needs its LVS netlist:

    make layout lvs-netlist && signoff run signoff/delay_array.toml

The model bench at one corner (the fit at the corner and at tt, then 3e6
accepted pairs of die and challenge in build/model/ocpuf_records):

    make model layout && signoff sim signoff/ocpuf.toml model --corner ss_cold_bcs

The error rate of such a run with one group of terms scaled (a switch or PMOS
drawn larger, no residual, another threshold), from its records and fitted
parameters:

    make model-whatif RUN=<the run's model folder of one sample>

The logic: its Icarus testbenches on the RTL and the gates, and the kit's
stock OpenROAD flow (about 90 s). The flow's own LVS step fails as installed
and is left out. The flow bench runs the whole flow in its own folder:

    make logic-test
    make flow && signoff sim signoff/ocpuf.toml logic flow --corner tt

The tests (measurement code, logic testbenches, the model's fit and records,
the figure script's readers):

    make test

The datasheet's figures, from a sign-off run's folders and the period sweep
at tt (nine ring runs, about 10 minutes on 2 cores):

    make period-sweep && make figures RUNS=build/signoff/ocpuf/spec

`.ci/run` installs what it needs, runs the tests and then `signoff run` on each
configuration in `signoff/`, and prints its wall and CPU minutes and the
Newton iterations of all its ngspice runs. Outside CI, `make crossings` runs
each block's shortest bench at the crossing corners and writes
doc/crossings.rst, and `make model-check` runs the puf bench with the model's
agreement at ss_cold, ff_hot and the two supply crossings and gathers the
count figures in build/model_check/summary.txt.

## 8 Layout of the project

| Path | Contents |
|---|---|
| spice/ | One block a file; delay_cell to ocpuf |
| layout/ | The delay array with its dummy rows, its ring-stage tile and the leaf tiles, and their shared kit set-up |
| rtl/ | lap_counter.sv, and ocpuf_model.sv, the macro's real-number model |
| model/ | The model's fit (decks and equations) and the Verilator driver of its records |
| flow/ | ORFS configuration, constraints, corner-slack report and run script of the lap counter |
| benches/ | startup deck; ring (also free_run), puf (also nominal and gates), stage, model, logic, flow and the delay array's balance command benches; the ring circuit, the typical header and the ngspice run that they share |
| measure/ | Measurement code that turns waveforms and reports into figures |
| scripts/ | Synthesis script, gate-netlist to SPICE converter, datasheet figures, layout picture, model tables, crossing runs |
| crossings/ | Configuration of the crossing corners, outside CI |
| signoff/ | Configurations, locked limits and the pending list |
| tests/ | pytest tests, Icarus testbenches, planted faults, cases |
| doc/ | Datasheet, design review, design failures, crossing corners, figures |
