# OCPUF

OCPUF is a strong physically unclonable function macro for SG13G2
microcontrollers. It answers a 24-bit challenge with one response bit and one
accept flag per 1 MHz clock, by oscillator collapse in an eight-stage ring of
current-starved cells, with dynamic thresholding and no trim. It is specified
from -40 to 125 C and from 1.08 to 1.32 V against golden responses taken at
27 C and 1.2 V. Every analog block is a hand-written SPICE subcircuit on the
kit's sg13_lv devices, and the only logic is a 9-bit Gray lap counter in
SystemVerilog, synthesised to the kit's standard cells.

The whole macro works at every corner as transistors on the schematic. The
model, the layout of the delay array and the logic's flow are not built yet.
Every open item is listed in `signoff/pending`.

## 1 Block diagram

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

## 2 Ports

The macro has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | Ring, bias, injector, taps, sampler and phase generator (1.08 to 1.32 V) |
| VDDD, VSSD | supply | Logic, at the same voltage as VDDA |
| EN | input | High enables the bias. Low turns it off, holds the ring in reset, clears the logic and sets OVERFLOW |
| CLK | input | 1 MHz, 50% duty. High resets, low evaluates |
| CHAL[23:0] | input | Challenge. Bits 3k+2 to 3k select the cell of stage k. Stable from 50 ns before CLK falls until CLK rises |
| THRESH[8:0] | input | Largest accepted count (16 in every row) |
| RESP | output | Response, valid from CLK rising plus 20 ns until the next CLK rising |
| OVERFLOW | output | High rejects RESP |
| COUNT[8:0] | output | Laps of edge B before collapse or halt, saturating at 511 |

## 3 Results

The table gives the figures of the schematic with estimated wire loads; none
is from a model or an extracted layout yet. Unless marked otherwise, every
figure is from the CI run of commit 9590138 on a clean clone
(`signoff run signoff/ocpuf.toml`, 2026-12-23). That run failed on two
causes: one puf seed at tt (seed 2, also the golden rerun of seed 2 at the
other corners) stopped the measurement on repeated time values, and the ring
bench stopped on 'timestep too small' at tt. Commit 3e13387 writes the puf
record with 15 digits and starts the ring bench from zero at reltol 1e-4. Its
ring figures below (marked r) are from the ring bench's decks of that commit
run at tt, ss_cold and ff_hot at the nominal supply. The whole CI of commit
3e13387 was not finished here. A seed is one sample of the kit's mismatch.

| Row | Limit | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C) | ff_hot (1.32 V, 125 C) | Status |
|---|---|---|---|---|---|
| function_tt: cycles in error | 0 | 0 in seeds 1, 3, 4 (seed 2 not measured) | | | met in 3 seeds |
| function: cycles in error | 0 | as above | 0 in every seed | 0 in every seed | met in 10 of 12 runs |
| gates_function: cycles in error, counter as standard cells | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| flips, mean per seed of 4 challenges | 0.25 | 0 | 0 (seeds 1, 3, 4) | 0 (seeds 1, 3, 4) | met where measured |
| power (uW), puf bench | 80 | 31.2 to 32.3 | (20.1 to 21.6) | (53.7 to 57.5) | met |
| power (uW), gates bench | | (26.1, 42.6) | (19.2, 28.0) | (45.3, 74.9) | printed |
| period (ns), nominal supply (r) | 5 to 25 | 14.30 | 21.39 | 10.17 | met |
| period (ns) at 1.08 / 1.32 V | 5 to 25 | 15.81 / not measured | 21.40 / 16.87 | 11.15 / 10.07 | see text |
| startup (us), EN step / 10 us supply ramp | 10 | 0.31 / 6.52 | 0.55 / 7.62 | 1.42 / 5.63 | met |
| launch_skew (ns), project row (r) | 0.1 | 0.211 | 0.199 | 0.194 | pending |
| nominal_no_collapse, project row (r) | 0 | 0 (38 laps) | 0 (25 laps) | 1 (after 22 laps) | pending |
| nominal_halt: challenges halted without mismatch | 4 | 4, at 46.3 uW | | | met |
| footer_share, own footer, 2 x 60 draws | 0.8 | 0.853, 0.845 | (0.649, 0.715) | (0.763, 0.813) | met |
| footer_share_both, own and previous footer | 0.8 | 0.871, 0.865 | 0.879, 0.894 | 0.775, 0.810 | pending |
| tg_share, beyond both footers | | (-0.004, -0.002) | (-0.001, -0.001) | (-0.002, -0.003) | printed |
| sign changes against tt, 30 pairs a sample | | | (5, 2) | (2, 1) | printed |
| logic_reset: unknown outputs in Icarus | 0 | 0 | | | met |
| fault_circuit_transistor caught by startup | | | 10.53 us at ss_cold | | met |

Figures in parentheses are printed but not judged. The puf bench also prints
the SMP to RST delay (at least 0.76 ns, at ff_hot), the narrowest LAPCLK pulse
(0.60 ns at ff_hot, against the flip-flop's minimum pulse width) and the
footer's mismatch draw, which is the same at the corner and in its golden run
for every seed. The power of the puf bench leaves out the counter's internal
switching, which runs in Icarus; the gates bench, with the counter as
transistors, includes it. The model rows (bit error rate, discard,
uniqueness, uniformity, agreement), the logic's bench around the model and the
flow's rows are not built yet and stand in `signoff/pending`.

## 4 CPU time

The CI of commit 9590138 printed the following lines.

    ci_minutes = 49
    ci_cpu_minutes = 278

That is over the aim of 150 CPU minutes and the ceiling of 200, and the ring
bench of commit 3e13387 takes 6 to 10 CPU minutes a run where it took about 2.
The item stands in `signoff/pending`. The table gives the CPU time of one puf
seed (4 challenges, seed 1), timed by running benches/puf.py on the working
tree that became commit 9590138, with each lever added in turn. The machine
was shared, so the figures vary by about 10%.

| Variant | tt CPU s | ss_cold CPU s |
|---|---|---|
| Counter as standard cells (before) | 1515, and one run repeated | 2589, and three runs repeated |
| Counter co-simulated in Icarus | 369 | not timed alone |
| With option klu | 369 | not timed |
| With the default trtol | 325 | not timed |
| Started from an operating point (dropped, gmin stepping in every run) | 485 | not timed |
| Largest step 20 ns (kept) | 312 | 541, one run repeated |

The saved nodes were already limited to the probes, so that lever was not
timed. In the CI run of commit 9590138 a seed took 403 to 635 CPU s at tt and
428 to 862 s at ss_cold.

## 5 Use

The project needs the `signoff` command, which is the project's sign-off: only
a run whose last line is `SIGNOFF PASS` is signed off. It also needs ngspice,
Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2 PDK
under `$PDK_ROOT` (default `/opt/pdk`).

The whole macro at the typical corner, from a new clone (4 mismatch seeds of 4
challenges, each challenge its own ngspice run with the counter co-simulated in
Icarus):

    make netlist && signoff sim signoff/ocpuf.toml puf --corner tt

The tests (measurement code, netlist converter, logic testbench on the RTL and
the gates):

    make test

`.ci/run` installs what it needs, runs the tests and then `signoff run` on each
configuration in `signoff/`, and prints its wall and CPU minutes. The crossing
runs, outside CI, are made by `make crossings` and written to
doc/crossings.rst.

## 6 Layout of the project

| Path | Contents |
|---|---|
| spice/ | One block a file; delay_cell to ocpuf |
| rtl/ | lap_counter.sv |
| benches/ | startup deck; ring (also free_run), puf (also nominal and gates), stage and logic command benches, and the ring circuit they share |
| measure/ | Measurement code that turns waveforms into figures |
| scripts/ | Synthesis script, gate-netlist to SPICE converter, figure generator, crossing runs |
| crossings/ | Configuration of the crossing corners, outside CI |
| signoff/ | Configuration, locked limits and the pending list |
| tests/ | pytest tests, Icarus testbench, cases |
| doc/ | Datasheet, design review, design failures, figures |
