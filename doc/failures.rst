=======================
OCPUF design failures
=======================

Each entry gives what failed, its cause and the fix. Entries are in the order
in which they were met.

1 Floating injector gates
=========================

The first ring runs showed a launch skew of 2.3 ns. phase_gen declared RSTB
as a port but never drove it, so the PMOS injectors on n0, n2, n5 and n7 had
floating gates. An inverter from RST now drives RSTB.

2 Release paths of unequal depth
================================

With only stage 4's path through a starved cell, the launch skew moved from
+0.09 ns at 1.08 V to -0.24 ns at 1.32 V, because three plain inverters sat in
the late path alone. Both releases now pass through one starved cell and two
inverters, and only the load of stage 4's cell differs. The spread over supply
at typical fell to 0.06 ns. The skew is steep in that load (about 0.14 ns for
0.1 um of the capacitor's side), and at ss_cold it is still 0.52 ns, because
tr grows there and (tf - tr)/2 no longer scales with tf. The row stays open.

3 SMP to RST below 0.5 ns
==========================

The counter clear followed SMP by 0.36 ns at typical, because the starved
cell in the clear path drove only an inverter. A 13.5 fF cap_cmim on its
output holds the gap at 1.3 ns at typical and 0.9 ns at ff_hot.

4 Slow rise of the delay cell
==============================

The plan's budget of tr under 0.4 ns is missed: tr is about 1.0 ns at
typical. The rise follows the starved fall of the previous node, so the PMOS
turns on only as its input crosses VDD - |Vtp|. A wider PMOS raised the node
load more than it shortened tr (1.5 um gave 0.85 ns and a 2.8 ns tf). The
budget is left open, since the lap (13.3 ns) and the skew cancel it.

5 Transmission-gate dead zone at ss_cold
========================================

At ss, -40 C and 1.08 V a three-gate path measures 7.7 kOhm near ground and
16.9 kOhm near the supply, but 1.37 MOhm at mid-rail, where neither device of a
gate conducts. The plan's 20 kOhm budget is missed at mid-rail. The ring still
runs at ss_cold with a 20.3 ns period, and how much of its lap the dead zone
adds was not measured. No fix yet.

6 Footer share of the stage variance
====================================

The stage bench explains 18 to 46% of the variance of tf - tr with the
selected footer's threshold, against the plan's 80%. A regression over 60
draws gave the switch MN 12% and the previous stage's footer 12%, through the
input slope. A wider MN and a smaller footer would raise the share. Open.

7 Collapse of a ring without mismatch
=====================================

At ff_hot a ring without mismatch collapses after 17 laps at 1.32 V. The pulse
widths drift by -0.09 ns a lap, and the drift grows with the imbalance, so the
equal-pulse state is unstable and a 0.08 ns launch skew is enough. At tt and
ss_cold the nominal ring runs for the whole 500 ns. Open.

8 Simulator stops on the whole macro
====================================

Runs of the whole macro stopped with 'timestep too small' in 4 of 4 tries at
ngspice's default truncation tolerance, always while the ring ran and the
standard-cell counter was present. Without the counter, or with the phase
generator replaced by sources, the same deck ran. Gear integration with
trtol=1 stopped once in five full runs. The bench now runs each challenge on
its own and repeats a stopped run once with reltol=1e-4, and it prints the
number of repeats. The cause inside the simulator was not found.

9 Runt at the collapse counted twice
====================================

The first function run reported one error in 16 cycles: n0 rose a last time
and n1 fell to 0.59 V, just through VDD/2, while tap 0 reached 0.594 V and
did not count. The reference counted rises of n0 at VDD/2. It now counts falls
of n1, the stage that tap 0 replicates, and a fall that stops between 0.35 and
0.65 of VDD may count either way.

10 Bias (ctat_bias)
===================

The bias met its targets after the following changes.

- Without cascodes the L = 2 um NMOS in weak inversion gained about 35% of
  current per volt from DIBL, so the reference followed VDD. NMOS cascodes
  fixed it.
- With equal cascodes, the drain of the K = 4 device fell to about one Ut at
  ff and 125 C. The cascode of that branch is now four times wider.
- rsil alone left a footer held at 0.3 V 10 to 12% high at 125 C, because VBN
  falls with temperature. Matched rppd resistors in the sources of the
  reference PMOS pair cancel it, since the unresistored output PMOS then
  carries a ratio that falls with temperature.
- Start-up current injected into the NMOS core turned on the sense device
  first and made the ss, -40 C ramp take 9.1 us. The start-up device now pulls
  the PMOS gate instead.
- A 0.3/1 um start-up device leaked enough at ff and 125 C to add 3.6% to the
  current. It is now 0.15/8 um.
- 8/4 um reference PMOS slowed the loop to 1.6 us after EN at 125 C; 6/3 um
  fixed it.

11 Tap 0 misses the last lap at ss_cold
=======================================

In three of four seeds at ss_cold one cycle's COUNT is one lap short of the
ring. On the last lap n1 falls to 0.19 to 0.23 V, well below 0.35 of VDD, while
the LAPCLK pulse stays under VDD/2 or peaks at 0.55 V, which the counter's
flip-flops do not take. The replica in tap 0 drives its 37 fF cap_cmim
directly, while the selected ring cell drives its node through three
transmission gates, which are slowest at ss_cold, and the node's gate
capacitance is smaller there than the fixed capacitor. The planned fix is a
replica of the gate path and a gate load in each tap slice, and two more
inverters before LAPCLK. The taps were changed instead: every node now drives
one identical inverter, the sampled taps take two inverters from the node,
and LAPCLK branches from the first inverter of n1, so it follows the falls of
n1 that the reference counts and carries no mismatch draw of its own.

12 Footer share after the first re-sizing
=========================================

With one stage measured over 60 draws in chains of twelve stages, the first
cut's cell gave an own share of 0.75 at tt and 0.55 at ss_cold. Five sizings
were tried, with own and both-footer shares at tt and ss_cold as follows.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt own / both
     - ss_cold own / both
   * - 1
     - Footer 2.8/0.25 um
     - 0.80 / 0.80
     - 0.64 / 0.84
   * - 2
     - Footer 2/0.18 um
     - 0.87 / 0.87 (tf 2.67 ns, over budget)
     - 0.66 / 0.87
   * - 3
     - Footer 2.4/0.2 um, PMOS 0.6 um, gates 0.7 um
     - 0.80 / 0.82
     - 0.66 / 0.86
   * - 4
     - Footer 2.4/0.2 um, MN 0.5 um
     - 0.88 / 0.885 (tf 2.77 ns)
     - 0.655 / 0.89 (lap about 24 ns)
   * - 5
     - Attempt 4 with the bias output mirror at seven units
     - 0.853 / 0.871
     - 0.649 / 0.879

A smaller PMOS tied tr to the previous footer and was put back. The smaller
footer shares less charge with the output, so tf grew past its budget until
the bias current was raised by a seventh. Attempt 5 stands. At ff_hot both
footers together explain 0.775 and 0.810 in two samples, so that row stays
open. About 16% of the variance there follows no threshold draw.

13 A chain of stages lost its pulse
===================================

In chains of seventeen stages an 8 ns pulse died at ss_cold, and narrowed
pulses raised the sigma of tf - tr from 0.18 to 0.40 ns through charge left by
the previous edge. Chains of twelve stages and a 12 ns pulse fixed it, and the
bench names a chain whose edge never arrives.

14 Gate share by chance correlation
===================================

Regressed alone, the six gates of a path explained 11 to 13% of the variance
at ss_cold. With the footers' mismatch off they explain none, so the figure
came from chance correlation with the footer draws. tg_share is now the share
that the gates add beyond both footers.

15 Ring bench at the wrong bias
===============================

With EN high from the start, the operating point of ctat_bias landed on
different solutions with the netlist text (VBN 0.358, 0.429 or 0.438 V at
tt). The first cut's ring figures were taken at 0.358 V, while the bias
settles to 0.429 V from EN, and at the settled bias the old late release gave
a skew of -0.205 ns at tt. EN now rises at the start of the ring bench and
the ring is released 3 us later, after the bias has settled.

16 Late release timed by a MIM capacitor
========================================

The stage 4 release lags by a cap_cmim against a starved cell, so the passive
corner moves the skew (0.31 ns with ff devices and wcs passives). A release
from replicas of the ring was tried: a released falling node and a released
rising node, each through a select path into a ring-node load, and one
ring-like stage after each. Two averaging nodes released stage 0 at the mean
of R and R + tf and stage 4 at the mean of F and F + tr, so the lag was
F - R - (tf - tr)/2 from replica delays. The three attempts gave the skews
below (ns, ring bench at settled bias, scratch decks).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - MIM late release
     - -0.205
     - +0.164
     - not run
   * - Averaging nodes, first sizing
     - +0.26
     - +0.31
     - -0.13
   * - Averaging nodes with weaker footers
     - -0.004
     - +0.193
     - -0.19

In the first sizing an averaging node crossed mid-rail on one branch alone.
The replica delays predicted the skew within 0.02 ns, so the rest of the
error was in the averaging nodes. In the ring bench through the sign-off
command, five of the nine runs of the averaging release stopped with
'timestep too small' at node vdda within 100 ns of the release, with gear or
trapezoidal integration, trtol 1 or its default, and steps of 0.2 or 0.5 ns.
The MIM release ran at the same corner with the re-sized cell (0.194 ns at
ss_cold, no collapse), so it stays until the stops are understood, and the
launch_skew and nominal_no_collapse rows stay open.

17 Whole-macro runs stop on the time step
=========================================

With the lap counter as standard cells, 3 of 4 runs at ss_cold stopped with
'timestep too small' at node vdda and were repeated at reltol 1e-4. With the
counter co-simulated in Icarus, 1 in 4 still stops. The ring bench with the
averaging release (entry 16) stopped in the same way. The cause is not found, and the repeat
stays.

The ring bench without mismatch at tt was then run to 2.05 us with one
change at a time from reltol 1e-4 (a run each, ngspice 45). Every run at
reltol 1e-3 or 3e-4 stopped between 1.53 and 2.04 us, 30 to 530 ns after the
release, at node vdda: with gear or trapezoidal integration, trtol 1 or 7,
steps of at most 2 or 20 ns, the pin resistance at 2 ohm or 1 mohm, gmin
1e-10, itl4 100, cshunt 1e-17 or 1e-15 or gshunt 1e-12 in the netlist, and
with both MIM capacitors of phase_gen and the one of ctat_bias replaced by
ideal capacitors of the same value. With the supply pin tied straight to
the source, the run stopped at node clk, the next node fed through a
resistor. itl4 and the shunts left the run unchanged to the iteration, so
the step is not cut for want of Newton iterations. At reltol 1e-4 every run
went through (gear, trtol 1 or 7, steps of 2 or 20 ns). So the ring benches
keep reltol 1e-4, and the whole-macro benches keep their repeat at reltol
1e-4. Trapezoidal integration cut the CPU time of a whole-macro challenge
by a third at tt, but stopped in two of three runs of one challenge at
ss_cold (1 ohm and 1 mohm pins), and was not taken.

The stops of the whole-macro benches come at points that move with the
step sequence. The gates bench's run of seed 2 with challenge 6e2ab5 at
ss_cold stopped at 1.657 us at reltol 1e-3 after 245 CPU s, and its repeat at
reltol 1e-4 took 490 s; the same deck at reltol 8e-4 ran through in 189 s.
In the CI run of commit 798bbc8, 12 of the 80 puf runs, one of the four
nominal runs and one of the six gates runs stopped at reltol 1e-3; the stopped
tries alone took 25 CPU minutes. Of the 32 puf decks at tt and at ss_cold,
6 stopped at reltol 1e-3 and none at reltol 8e-4, which cost 2% more on the
26 that ran through at both. The whole-macro benches therefore take reltol
8e-4 first, then reltol 1e-3, and reltol 1e-4 only if both stop.

What the stop is was then read off the ring bench without mismatch at tt,
run to 2.05 us at reltol 1e-3 with ngspice's debug output on: before the
stop, ngspice warned ten times that node vdda is not a number. A Newton
iterate had turned into NaN, and ngspice starts every smaller step from the
last iterate, so each cut of the step by eight fails again until the step
reaches its floor. The node that the message names is the first free node of
the matrix (vdda, or clk when the supply pin was tied to its source), not
where the NaN arose. With the kit's three bias resistors replaced by ideal
ones of the same value, the runs still stopped, at reltol 1e-3, 8e-4 and
3e-4. A trap on invalid floating-point operations fired inside the kit's
compiled PSP model at the first time point and hundreds of thousands of
times in every run, so it could not single out the operation that starts a
stop. The repeat with other options stays.

In the whole-macro deck, trtol 1 and 7 gave the same steps to the iteration
(a puf challenge at tt, 2234 time points and 9367 iterations both). With the
co-simulated counter replaced by fixed outputs, trtol 7 took other steps and
stopped, so trtol is no lever there.

18 Counter power in the co-simulation
=====================================

With the counter in Icarus, VDDD no longer carries the counter's own
switching. On a halted challenge at tt the counter drew 2.2 uW as standard
cells and 0.25 uW in the co-simulation (25.2 against 23.3 uW in all). The
gates bench, with the counter as transistors, prints the whole power.

19 The CI's CPU time
====================

The CI run of commit 9590138 took 278 CPU minutes against an aim of 150 and
a ceiling of 200; with the ring bench started from zero at reltol 1e-4
(commit 3e13387) it would have taken about 340. The levers, in the order
they were tried:

- The counter co-simulated in Icarus, and the taps taken through inverters:
  one puf seed of four challenges at tt went from 1515 to 369 CPU s.
- Solver options, one run each of one challenge at tt and ss_cold:
  trapezoidal integration cut a run by a third but stopped in two of three
  runs at ss_cold; KLU cut it by a tenth (a fifth on the ring); reltol
  2e-3 by 7%; abstol 1e-10 with vntol 1e-5 by 5%; trtol, itl4 and gear
  orders above 2 left it unchanged to the iteration, and a longer first
  step changed it by under 2%. KLU was taken.
- The ring bench ran 550 ns after the release nine times, at three corners
  and two more supplies. The period and the launch skew need six laps, so
  the ring bench now stops 130 ns after the release, and the free run of
  500 ns runs once a corner, for nominal_no_collapse alone.
- The gates bench's second seed ran 14 laps at ss_cold, and its repeat at
  reltol 1e-4 took 1220 CPU s; a challenge of the same seed that collapses
  after 7 laps takes its place. A stopped whole-macro run is repeated at
  reltol 8e-4 before reltol 1e-4.
- The puf bench ran its four challenges side by side, so the CI put up to
  four times as many ngspice processes as cores on the machine. One
  challenge took 114 CPU s there, and 64 to 76 s as one of eight copies on
  eight cores. Each bench now runs one ngspice process at a time, and the
  CI runs as many benches as there are cores.
- The CI of commit 798bbc8, with the levers above, took 223 CPU minutes, 25
  of them in runs that stopped and were repeated. Taking reltol 8e-4 first
  (see "Whole-macro runs stop on the time step") brought the CI of commit eb2ab0c to 180: puf 93, gates 26,
  free_run 21, ring 13, stage 12, nominal 10.

What stays is the whole macro itself: a challenge costs 6 to 10 CPU s a
lap of the ring (about 250 time points of about five Newton iterations, each
evaluating some 850 PSP devices), plus about 15 s to read the deck and
settle the bias. The locked rows ask for 4 seeds of 4 challenges at three
corners and a golden rerun at tt of each seed away from typical: 80 runs of
the whole macro, 93 CPU minutes on their own. The aim of 150 is missed by
30 minutes and stays open. The next CI run, of commit bd2990e, repeated the
same runs with none stopped and took 203 CPU minutes, each run about a tenth
slower, so the ceiling of 200 is not kept with a margin either.

Two more levers followed:

- The gates bench's second sample, seed 2 with challenge 6e2ab5, stopped
  twice at ss_cold in the CI runs of commits eb2ab0c and bd2990e and took
  about 820 and 1010 CPU s there. Seed 3 with challenge 3b7f02 collapses
  after 4 to 5 laps at every corner and ran through at each, in 148 to 196
  CPU s (the gates bench at each corner, one corner a run): the six runs
  took 16 CPU minutes, against 31 in the CI run of commit bd2990e.
- The ring bench ran at the corner's own supply for the launch skew and at
  1.08 and 1.32 V for the period, nine runs. The free run at the corner's
  own supply takes the same steps through its first lap and gave the same
  launch skew at ss_cold and ff_hot in that CI run, so the launch_skew row
  reads the free run, and the ring bench runs six times. The free run at tt
  stops at 1.911 us at trtol 7 on every run, and its repeat at trtol 1 gives
  0.211 ns where the short run gave 0.221 ns.

The CI run of commit 177e441, with both levers, printed 247 CPU minutes, more
than before, because the machine ran slower: the same puf deck of seed 1 and
challenge a5c3e1 at tt took 39.8 s of analysis in the CI run of commit
bd2990e and 67.2 s in this one, with the same 2234 time points and 9367
Newton iterations. The puf bench alone took 149 CPU minutes there, the gates
bench 20 (31 at commit bd2990e) and the nominal bench 14. The locked rows'
80 whole-macro runs thus take 93 to 149 CPU minutes as the machine's speed
goes, so neither the aim of 150 nor the ceiling of 200 can be held on every
day without fewer whole-macro runs, which only the owner of the locked rows
can decide.

20 DRC errors in the first tiles
================================

The kit's ntap1 PCell at its default length of 0.3 um draws an nBuLay 0.78 um
wide, which fails NBL.a (1 um at least). The well ties of the tiles are
1.0 by 0.52 um, so that the nBuLay is 1 um in both directions. Two nBuLay
shapes of one net must also be 1.5 um apart (NBL.b), so a tile keeps its
well tie's nBuLay 0.75 um from its side edges.

The first DRC runs found notches: two M2.b errors at the out pin of tg_mux8,
and in select_driver two M2.b errors where a via's Metal2 end stuck out of
the c1 pin and one M1.b where a via pad met a jog of a NAND output. The
shapes were redrawn until DRC found nothing. In select_driver a via beside a
pin now points its Metal2 ends along the track.

The tiles did not abut cleanly in the ring stage. Flush on the tree's upper
VSSA rail, the delay cells' substrate ties put their pSD 0.27 um from the
tree's leaf gates (pSD.j asks for 0.30), so the cell row sits 0.04 um higher
and the two rails still overlap. The gap of 0.29 um between the ties' pSD of
the two tiles (pSD.b) is filled. In the mirrored stack the tree's out wire at
its lower edge would touch the mirror's, so the tree sits 0.24 um above the
stage's edge, and the select driver's substrate tie is run to the edge to
merge with its mirror's (Act.b, pSD.b).

21 Systematic dT of the drawn array
===================================

The balance row asks for at most 40 ps of systematic dT over all challenges,
from tf - tr of the 64 cells in the extracted array without mismatch. Each
figure below is the balance bench at tt (``signoff sim signoff/delay_array.toml
balance --corner tt``) at the commit named.

The bench itself first read 15 ps on the schematic, where there is no wire at
all. Falls at even nodes come from edge A and falls at odd nodes from edge B,
and a cell's delay depends on how long its output has rested. With edge B
half a lap behind edge A the schematic read 44 ps, and with it a further
(tf - tr) / 2 behind, 99 ps. Edge B is now placed (tf - tr) / 2 short of half
a lap, found from a first run, where every cell rests as long before each
edge as any other, and the schematic reads 3.2 ps (commit c36a5fa).

Three layouts were tried.

1. The first drawn array gave 352 ps (commit a9c1fe2 with the bench, edge B
   released 0.4 ns late). Odd stages read 100 ps more tf - tr than even ones.
   Stacked stages face each other: in buses across the VDDA rail, the trees'
   out wires across the bottom edge. The facing in buses of stages 6 and 2
   carry n5 and n1, which switch together in opposite directions, and their
   1.44 fF of coupling counts twice in both.
2. A VSSA line on Metal2 between the facing out wires, with the trees raised
   to 0.36 um off the edge to make room, and a VDDA line on Metal3 over the
   rail between the in buses, gave 119 ps (commit c36a5fa). Coupling between
   n1 and n5 fell only to 0.40 fF: most of it came from the Metal4 track of
   each node, which crosses the load cells of the other.
3. The tracks moved to Metal5 over a VSSA strip on Metal4, open only at the
   via stacks, and lines of their own layer went between the facing in pins
   (Metal2) and out stubs (Metal3). n1 to n5 fell to 0.15 fF and the figure
   to 71 ps (commit b33669c), with the node load up from 13.8 to 19.2 fF.

The 71 ps split in two parts, found by grounding couplings in copies of the
extracted netlist. The 0.15 fF left between n1 and n5, mostly between the
facing cells themselves, accounts for 31 ps of odd-over-even tf - tr; with
every coupling between nodes grounded the figure is 44 ps. The other part is
a pattern over the cell positions, common to all stages and 10 ps from end
to end: the cells at the row's ends lack a neighbour that switches with
them, and the paths of the tree see different concurrently driven branches
beside them. Each stage can pick its highest or lowest cell, so the pattern
alone adds about four times its span. Both need a layout change of the cell
row and the tree (a gap between facing rows, dummy cells that switch at the
row's ends, and tree paths with the same neighbours), which is not drawn
yet. With the bias's mirror at ten units (Ring period on the
extracted array) the same layout gives 47.5 ps at tt, 56.9 at ss_cold and
48.7 at ff_hot (CI run of commit 1b235d4). The row stays open.

A fourth layout takes the pattern over the cell positions apart. It was
measured in copies of the extracted netlist (tree PMOS at 1.5 um, balance
bench at tt), where groups of couplings were split into two capacitances to
VSSA. The base read 49.8 ps at tt. With every coupling grounded it read
20.0 ps, and the pattern that remained followed the total capacitance of each
path from cell output to root, about 27 ps of tf - tr per fF. Three causes
were found, and each is removed in the layout.

1. Select lines bounce with the tree nodes beside them. Grounding the
   couplings of the select lines alone took 2 ps off the positions in a way
   that the select bits set: 1.0 ps by b2, 0.6 ps by b1 and 0.35 ps by bit 0,
   each with opposite signs for the two values of its bit. A bounce of one
   line of a pair moves the NMOS gate of the conducting switch for one value
   and the PMOS gate for the other. The tree's out wire ran beside b2n alone
   (1.53 fF against 0.30 fF on b2), and m beside b1 alone (1.14 fF against
   0.50 fF on b1n). The out track now runs between b2n and b2 (1.66 and 1.77
   fF), and b1 and b1n swap places over each root gate (0.78 and 0.85 fF on
   either m).
2. Unselected cells help their neighbour. Grounding the couplings between
   cell outputs moved the end positions 2.7 ps against the inner ones,
   because a neighbour that drives no tree load switches faster than the
   selected cell and pulls it along. Leaf inputs facing across the gap
   between two leaf pairs coupled 0.073 fF, and the end inputs had no such
   neighbour. Metal1 strips on VSSA now stand between the pairs and at both
   ends of the tree's leaf row.
3. Ground load was uneven. The Metal4 shields of the ring tracks lay over
   the outputs of cells 3 and 4 (0.08 fF more to VSSA), and the vbn trunk at
   the first cell seam loaded l0, o1 and m0 by 0.015 to 0.03 fF more than
   their mirrors. Plain Metal4 strips now cover cells 1, 2, 5 and 6, the vbn
   trunk runs in the routing gap beside the tree, and the in bus and the vbn
   line reach equally far past both end cells.

The table below gives the balance figure and the mean over the stages of
each position's tf - tr less its stage's mean, from signoff run and signoff
sim on the drawn array (the last three on the layout of commit 47014ae).

.. list-table::
   :header-rows: 1

   * - Layout, corner
     - Balance
     - Positions 0 to 7 (ps)
   * - base, tt
     - 49.8 ps
     - 2.64, 0.71, 0.30, 3.23, -2.13, -2.81, -3.37, 1.41
   * - out track between b2n and b2, tt
     - 42.8 ps
     - 1.69, -0.27, -0.66, 2.26, -1.03, -1.88, -2.42, 2.32
   * - all three causes, tt
     - 31.5 ps
     - -0.03, 0.55, -0.78, 0.83, -1.03, 0.42, -0.99, 1.02
   * - all three causes, ss_cold
     - 31.3 ps
     - 0.71, -0.47, 0.65, 0.07, 0.37, -0.27, -0.18, -0.87
   * - all three causes, ff_hot
     - 44.5 ps
     - -1.46, 1.59, -1.89, 1.96, -2.19, 1.61, -2.02, 2.40

The array passes DRC, LVS and extraction. Every ring node carries 20.42 to
20.48 fF of wiring, 1.25 fF more than before, of which 0.8 fF comes from the
plain Metal4 strips. The row is
still missed at ff_hot, where the pattern alternates with bit 0 in every
stage. The alternation comes from the couplings of the leaf select lines to
vbn. With only these 64 couplings grounded the figure is 30.2 ps at ff_hot
and 28.2 ps at tt, and the alternation is gone (0.85 ps from the highest
position to the lowest at ff_hot). Grounding the couplings of the select
lines to the tree nodes, the ring nodes, the footers or each other leaves it
in place. Each stage's sel0n takes 0.23 fF from vbn and sel1n 0.08 fF (0.17
and 0.03 fF before the vbn trunk moved beside the select wiring), and sel0p
0.07 fF against 0.12 fF on sel1p.

22 Ring period on the extracted array
=====================================

With the ring on the extracted delay array (the macro's configuration giving
delay_array its drawn layout), the free-running period at ss_cold and 1.08 V
rose from 21.39 ns on the schematic with wire estimates (CI run of commit
177e441) to 27.62 ns, against at most 25 (ring bench, ``signoff sim
signoff/ocpuf.toml ring --corner ss_cold``, with the changes of this entry
uncommitted; 19.94 ns at tt and 1.08 V against 15.82). Cause: every ring node
carries 19.2 fF of drawn wiring, its track as long as the return of n7 and
laid over a VSSA strip for balance, where the schematic had estimated 4 fF.

Fix: the bias's output mirror in ctat_bias went from seven units to nine
(23.80 ns at ss_cold and 1.08 V), then to ten, about 17 uA a footer at tt
(22.45 ns), which keeps a tenth of the range in hand. The stage bench,
which runs the schematic ring_stage, now places the extracted node wiring of
19.2 fF on each of its chain nodes.

23 Runt LAPCLK at a collapse on the extracted array
===================================================

The CI run of commit 316833c, the first with the extracted array, reported
one cycle in error at tt (seed 4, challenge 0): the last fall of n1 stopped
at 0.598 V, just at the first tap inverter's trip point, for about 1 ns, and
LAPCLK rose to 0.35 V and fell back, a runt on the counter's clock. The count
itself was right. Cause: one inverter and the clock driver after the first
inverter of n1 leave too little gain, so a band of dips some 5 to 8 mV wide
(dying falls held 0.05 to 1 ns at their lowest, swept in 1 mV steps at tt in
a deck of the tap paths alone) leaves LAPCLK at mid-rail; the changed loads
moved one collapse of the fixed seeds into it.

Fix: three inverters in place of one between the first inverter of n1 and the
clock driver, which narrows the band to 1 mV at most in the same sweep. A
six-transistor Schmitt trigger in place of the one inverter, tried in the
same sweep, left 2 mV at a 0.3 ns hold, and with two inverters after it still
1 mV at a 1 ns hold, so the plain inverters were kept.

24 Model chains slower than the drawn ring
==========================================

The first chains of the model bench were built from the schematic ring_stage
with the drawn node wiring lumped to ground on every node, as the stage bench
does. Their tf came out 2.43 to 2.81 ns against 2.25 ns in the extracted ring
at tt (model bench, ``signoff sim signoff/ocpuf.toml model --corner tt``,
before the bench's first commit), 8 to 24% slow, which would have moved every
delay, pass width and sensitivity of the model by as much. Cause: the
extracted wiring is distributed, and part of it couples to neighbouring
nodes that switch the other way, neither of which a lumped capacitor to
ground gives.

Fix: the model's chains are stage 3 cut from the extracted array, with its
devices and wiring, and capacitors to far stages' nets grounded. The chain
then comes within 0.5% of the array, and the remaining factor (1.005 for
falls and 1.004 for rises at tt) is fitted from eight runs of the array and
written into the parameter file.

25 Error rate at the passive crossing ss_cold_bcs
=================================================

The model bench gives an error rate of 3.3e-3 and 5.0e-3 at ss_cold_bcs over
two samples (3.0e6 accepted pairs each, one-sided 95% bounds, 32% discard),
against 1e-4, while tt gives 3.2e-5 and 4.4e-5 (``signoff sim`` of the model
bench at both corners, before the bench's first commit). Cause: the bcs
resistors raise the bias current, so a stage's tf - tr follows the switch
(19% of its variance) and the previous footer through the input slope (16%)
more than its own footer (55%, against 78% at tt), and the ring's dT at that
corner correlates with its tt value at only 0.965 in the model (0.979, 95%
interval 0.961 to 0.991, in the Monte Carlo draws). No fix yet: the delay
cell must be redesigned for a footer that dominates at that corner, and the
row stays in signoff/pending.

26 Consecutive cycles in one transient
======================================

A puf bench that holds a seed's challenges in consecutive cycles of one
transient, after a cycle at THRESH = 0 that must halt, printed one flip in
two seeds at ss_cold in its first runs (signoff sim), where the bench of one
challenge a run gives none with the same seeds. Cause: in the golden run at
tt of seed 1, which stopped twice on the time step and finished at reltol
1e-4, the last cycle's ring settled with n0 high and the sampler's taps 0
and 1 switched 3.7 ps apart. The co-simulated counter received both changes,
but RESP never rose and OVERFLOW glitched. With d_cosim's default delay, the
counter appears to pass an output straight on, and a second output change
in the same step clears the first, which fits the traced nodes. The
measurement caught the cycle as an error (golden_errors = 1), and it also
counted as a flip. The same seed with reltol 6e-4 as the second try had no
error and no flip. Cause, from d_cosim's source in ngspice: when two input
changes at different times fall in one analog step, d_cosim sends the
outputs once for each change, and the second send marks every output bit
that it did not move as unchanged. A bit that only the first change moved
is then cancelled, while d_cosim records it as sent, so it never arrives.
Tap 0 had raised RESP, and tap 1, 3.7 ps later, moved only OVERFLOW. A deck
of the counter alone behind the bench's bridges, with tap spreads of 1.5 to
60 ps, read a wrong RESP or COUNT in 10 of 14 cycles. Fix: the eight taps
pass a latch in the bench that opens 2 ns after SMP reaches the counter and
stays open while SMP is high, so they arrive as one change and a late tap
still passes at once. RESP and OVERFLOW settle 2 ns later than in silicon,
long before they are read. The same deck is then right in all 14 cycles,
and it stays among the puf bench's tests. d_cosim's delay stays at 1 ns,
because 10 ps made the Icarus shim stop on time reversal at tt and ss_cold.
A cycle in error is no longer also counted as a flip. With the latch, seeds
1 and 2 gave no error and no flip at tt and at ss_cold with their golden
runs (signoff sim of the puf bench, two samples a corner).

27 The linear model at ss_cold
==============================

In the CI run of commit b19410f the model bench gave an error rate of 4.0e-2
and 4.9e-2 at ss_cold (two samples, 20% discard), the worst of the corners
that had finished, while the transistor draws there correlate best with tt
(a ring's dT at 0.987, 95% interval 0.980 to 0.995). The sensitivities
explain only 53% and 74% of the variance of a stage's tf - tr in the 120
Monte Carlo draws at ss_cold, against 95% at tt and ss_cold_bcs, so the
residual that the model draws independently at the corner is large, and the
ring correlation it implies falls to 0.93 and 0.94. The error rate at ss_cold
is therefore set by the model's misfit, not by the design. Cause: the
sensitivities of the rise were taken too soon after the measured stage's
own fall. In the sensitivity chain the rise is the trailing edge of the
source pulse, which was 6.5 ns wide and reached the measured stage at
ss_cold (tf 3.12 ns) as 5.76 ns, 1.84 tf. At that gap the rise sits on the
steep part of the delay against the gap, so the chain gave tr = 2.155 ns
against 2.444 ns rested, and the own footer's threshold moved the rise by
-23 ns/V where a regression of the draws' tr on their printed terms gives
-1.8 to 0.6 ns/V. At tt and ss_cold_bcs the same pulse left 2.7 and 2.4 tf.
The fall was explained at 0.976 throughout. Fix: a 10 ns source pulse, as
in the draws, and a fit that fails when the measured stage's input lasts
under 2.5 tf or when the chain's nominal tf or tr lies more than 3% from the
delay table's rested value (12% at ss_cold before). The explained share at
ss_cold rose to 0.972 and 0.966, the model's ring correlation to 0.979 and
0.971, and the error rate fell to 3.1e-3 and 7.1e-3 at 22% discard (the
model bench run on the stored header and cells of that CI run). It still
misses its row. What the model leaves now comes mostly from drawing the
residual independently at tt and at the corner, as the model's rules ask:
in the draws, a stage's residuals correlate at 0.69 between tt and ss_cold.

28 Negative trailing delays at ff_hot
=====================================

In the CI run of commit 4048e00 the model bench stopped at ff_hot in both
samples, because the model refused a delay table whose first points were
negative (rise_ns at -0.23 ns for gaps up to 2.65 ns, with pass_high_ns at
2.54 ns). The figure is right. Near the narrowest high pulse that a stage
passes, its output falls only just through mid-rail, and the slow falling
input turns the PMOS on before it reaches mid-rail itself, so the output's
trailing crossing comes before the input's. The model now takes a negative
trailing delay. It only requires that an output edge follow the input's
previous edge and that the settled delay be positive, and it treats a
trailing edge that would reach a node before the edge ahead of it as a
collapse in that stage. Both have tests among the model's records tests.
The old model let such an edge pass the one ahead and then judged the
collapse with the edges' roles swapped, so jitter alone could turn a
response over. With the same tt parameters (seed 1, 3e6 accepted pairs) it
counted 52 flips at tt, a bound of 2.4e-5, where the corrected model counts
none (the parameters of signoff sim of the model bench at tt, commit
23dc533, run through the records of commit 4048e00 and of commit 23dc533).

29 Gap runs without a swallowed low pulse
=========================================

In the same run the fit stopped at ff_hot_wcs, because no low pulse at a
ring node died in the gap runs. There the stage swallows every high pulse
narrower than about 3.5 ns, and the narrowest low pulse that the first
source width left at node 1 (0.59 ns) still passed. Four narrower source
widths, 0.85 to 1.00 tf, were added. At ff_hot_wcs two of them leave low
pulses of 0.25 and 0.43 ns at node 1, which die in stage 2, and the two
narrowest die in the first stage (signoff sim of the model bench at
ff_hot_wcs, sample 1).

30 OVERFLOW followed the live THRESH
====================================

The logic bench's testbench around the model failed 14 checks, 7 a view,
all of one kind. The counter compared its held count with THRESH as it stood
on the pins, so OVERFLOW moved with THRESH while RESP was valid. A cycle that
collapsed after more than 16 laps at THRESH = 511 was rejected once THRESH
was set to 16 for the next cycle, where the waveform and the model's own
OVERFLOW both accept it. HALT, a flip-flop on LAPCLK that equals count >
THRESH while THRESH is held through the low phase, is now captured with the
count at SMP, and OVERFLOW is taken from the captured HALT. The counter went
from 143 to 124 standard cells after synthesis, and the bench then counted
no failure (benches/logic.py on the branch of the logic bench, and signoff
sim of the logic bench on commit 982e484).

31 The routed counter in the whole-macro benches
===============================================

The routed netlist that the flow writes against the kit's CDL ran on the
gates bench with no error at tt (two seeds, 19.7 CPU minutes against 13.9
with the synthesised gates). The puf bench then took the counter's input
loads from it, where every input pin drives one input buffer (0.74 um of
NMOS gate on LAPCLK and SMP against 7.4 um with the unbuffered gates). In the
CI run of commit 133d64a seed 1 stopped on the time step at 5.5003 us, 0.3
ns after CLK falls for the fourth challenge, at all four tolerances of the
bench, at tt and in the golden run of ff_hot, and so did signoff sim of the
puf bench at tt on commit 982e484. The benches went back to the synthesised
gates and their loads, converted by scripts/netlist_to_spice.py, and the flow
and its bench stand apart from them. The cause of the stop is not found.

32 The draws' shared bias
=========================

At the ff corners the linear model explained only 0.74 to 0.85 of the
variance of the draws' tf, and the rest went into the records as a residual
drawn independently at tt and at the corner (62 ps of tf at ff_hot_wcs,
15.7% of a ring's dT, in the CI run of commit 8ec7bf1). A least-squares fit of
tf at ff_hot_wcs on all 40 printed terms of those draws left 17% of the
variance; with the chain position added it left 0.5%. The leftover was a
pattern over the positions, the same in every chain (its means over chains 0
to 5 and 6 to 11 correlate at 0.82 and 0.96 in the two samples), of up to 80
ps, positive for the early edges and negative for those 13 to 20 ns after the
source.

Cause: the twelve chains of the draws run in step, so at each position 96
footers switch at once, against 8 or 16 in the ring, and their kick through
the footers' gate-drain capacitance moved VBN on the bias's own 1.9 pF. A
rerun of that draws deck with VBN saved showed it at 0.3368 V before the
pulse and up to 0.3437 V after it, 7 mV at 23 ns/V of tf. With 1 nF on VBN in
the same deck the fit on the terms left 2.8% of tf's variance, with only the
first measured stage still off its chain's pattern (-42 ps, its input being
the output of the stage that the source drives). The stage bench's six
chains share their bias the same way.

Fix: the draws and the stage bench hold VBN with 1 nF, and the draws measure
from the third stage of a chain of thirteen (ten stages as before). In
signoff sim of the model bench at ff_hot_wcs on the fix, the residual of tf
there fell to 14.1 and 16.8 ps in the two samples, its share of a ring's dT
to 1.1 and 1.5%, the model's correlation of a ring's dT with tt went from
0.897 and 0.890 to 0.979 and 0.974 (the draws' 0.991 and 0.994), and the
error rate from 9.8e-2 and 1.0e-1 to 2.0e-2 and 2.5e-2.

33 The error rate after the bench's correction
===============================================

With VBN held in the draws the model's error rate still misses at the
passive crossings and the ff corners: 9.8e-4 and 1.9e-3 at ss_cold_bcs
(32% discard) and 2.0e-2 and 2.5e-2 at ff_hot_wcs (14%), in signoff sim of
the model bench on commit 305f3ec. The records were run again on sample 1 of
those runs with one group of terms scaled at a time (scripts/model_whatif.py,
3e5 accepted pairs a case), which reads as the same cell with that device
drawn larger or smaller. The table gives the error rate.

========================  ===========  ==========
Case                      ss_cold_bcs  ff_hot_wcs
========================  ===========  ==========
as fitted                 1.0e-3       2.0e-2
switch sigma x0.5         2.9e-4       1.9e-2
PMOS sigmas x0.5          9.9e-4       1.2e-2
no residual               8.1e-5       9.4e-3
footer and switch only    1.6e-5       2.0e-4
footer and PMOS only      1.0e-5       6.2e-3
footer and residual only  5.9e-5       7.0e-3
footer only               1.0e-5       1.6e-5
THRESH 12, as fitted      6.5e-5       5.4e-3
THRESH 8, as fitted       1.0e-5       1.2e-4
========================  ===========  ==========

Cause: two terms of under 10% of a ring's variance set the rate. At
ss_cold_bcs it is the residual, 1.7% of a ring's dT but drawn independently
at tt and at the corner, and then the switch. A fit of the draws' tf on their
printed terms gains from the previous stage's gate tree (adjusted R2 from
0.974 to 0.981 with its leaf gates and to 0.985 with its root gates, against
no gain at tt or ff_hot_wcs), so part of that residual is the previous node's
rise through a tree that conducts poorly at mid-rail when cold, which the
model does not carry as a term. At ff_hot_wcs the PMOS's threshold and length
and the residual each cost about as much, and the threshold sits low: the
model accepts 86% of challenges there against 68% at ss_cold_bcs. By the
launch widths of OCPUF architecture, section 1, the narrower pulse starts at
(3tf + 5tr)/2 and dies near tf, so its margin follows tr, which is 0.58 ns
at ff_hot_wcs and 2.12 ns at ss_cold_bcs (tf 2.42 and 2.59 ns), while the
sigma of dT follows tf. No threshold, and so no footer area alone, places
the discard between 30 and 45% at both corners.

Fix: open. The levers are the switch's area, the tree's conduction at
mid-rail when cold, the PMOS's area and a launch margin that follows tf
rather than tr, each against the node load of eight cells a node. The
row stays pending (signoff/pending, ber).

34 The switch at ss_cold_bcs
============================

In the stage bench at ss_cold_bcs the own footer explains 0.40 and 0.62 of a
stage's variance of tf - tr and both footers 0.58 and 0.78, with the switch
taking 0.30 and 0.10 beyond them (VBN held, commit 305f3ec). Three sizings of
the switch were run on the schematic from that commit, each with the stage
bench at tt, ss_cold_bcs and ff_hot_wcs and the ring bench at ss_cold and
1.08 V (`signoff sim ... --schematic`). The PMOS stayed at 0.7/0.13 um. The
schematic ring lacks the drawn wiring, so its period is scaled to the 22.46
ns of the extracted array by the ratio to the unchanged cell (14.32 ns). The
table gives both samples.

=========================  ==============  ==============  ==============  ==============
Figure                     0.5/0.13 um     1. 1.0/0.13 um  2. 0.7/0.18 um  3. as 2, bias
                                                                           x1.2
=========================  ==============  ==============  ==============  ==============
footer_share_both, tt      0.840, 0.878    0.873, 0.887    0.881, 0.893    0.856, 0.883
footer_share_both, bcs     0.583, 0.781    0.734, 0.841    0.742, 0.845    0.598, 0.777
switch_share, bcs          0.302, 0.100    0.163, 0.044    0.157, 0.045    0.256, 0.082
skew_correlation, bcs      0.891, 0.949    0.933, 0.960    0.937, 0.968    0.907, 0.955
skew_correlation, wcs      0.932, 0.960    0.905, 0.952    0.908, 0.951    0.906, 0.947
period at ss_cold (ns)     22.46           28.3            25.7            23.3
=========================  ==============  ==============  ==============  ==============

Cause: the switch's effect on tf - tr stays at 4.5 to 5.4 ps per mV of its
threshold at ss_cold_bcs in every sizing, because it follows the slope of the
input's rise, while the footer's grows with the node load (21 to 25 ps per
mV in the second sizing) and falls with the bias current (18 ps per mV in
the third). The first two gain only by slowing the ring, past the period's
25 ns, and with the bias raised by two mirror units (twelve in place of ten
in ctat_bias) to bring the period back, the share returns to that of the
unchanged cell.

Fix: none of the three is drawn, and the cell keeps its 0.5/0.13 um switch.
The lever left at this corner is a faster rise of the cell's input, which is
the previous stage's PMOS driving the node through its gate tree.

35 The gate tree at ss_cold_bcs
===============================

The switch's sizings of the entry before gained only by slowing the ring,
and left the rise of the cell's input as the lever at ss_cold_bcs. That
rise is the previous cell's PMOS driving the node through three
transmission gates, which conduct poorly at mid-rail when cold (1.37 MOhm
at ss_cold with 0.5 um devices). Four sizings of the tree's gates were run
on the schematic of commit 91dc6ae with the stage bench (VBN held, both
samples given as their range).

=========================  ============  ============  ============  ============  ============
Figure                     N 0.5, P 0.5  N 0.5, P 1.0  N 1.0, P 1.0  N 0.5, P 1.5  N 0.5, P 2.0
=========================  ============  ============  ============  ============  ============
footer_share_both, bcs     0.58 to 0.78  0.78 to 0.87  0.81 to 0.87  0.83 to 0.88  0.85 to 0.89
switch_share, bcs          0.10 to 0.30  0.03 to 0.12  0.03 to 0.12  0.02 to 0.08  0.02 to 0.07
skew_correlation, bcs      0.89 to 0.95  0.96 to 0.97  0.95 to 0.98  0.97 to 0.98  0.98 to 0.98
footer_share, tt           0.80 to 0.84                              0.81 to 0.85  0.80 to 0.85
tf + tr at ss_cold (ns)    6.03 to 6.15  5.82 to 5.95                6.02 to 6.15  6.31
=========================  ============  ============  ============  ============  ============

A wider PMOS shortens tr at ss_cold_bcs from 2.3 to 2.7 ns (CI run of
commit 8e93c66) to 2.1 ns, so
the switch turns on earlier and its threshold moves the fall less. Its
junctions load the node, and tf grows with them, so the sum of tf and tr
that sets the lap stays flat up to 1.5 um and rises at 2.0 um, where one
chain of the stage bench at ss_cold no longer finished in the bench's time.
A wider NMOS gains nothing beside the wider PMOS, because the fall is set by
the footer.

Two sizings were drawn (layout/tg_mux8.py, the PMOS growing down from the
row's top edge and the well lowered to enclose it), and both passed DRC, LVS
and extraction in the array's own configuration. The model bench ran on
each extracted array (signoff sim of the model bench at the two worst
corners), and the ring bench at ss_cold gave the period at 1.08 V.

=========================  ======================  ======================  ======================
Figure                     P 0.5 (commit 305f3ec)  P 1.5 (commit f686558)  P 2.0, not committed
=========================  ======================  ======================  ======================
ber, ss_cold_bcs           9.8e-4, 1.9e-3          4.8e-5, 5.1e-5          1.4e-3, 2.3e-3
discard, ss_cold_bcs (%)   32                      24                      19
corr_ring_model, bcs       0.975                   0.989                   0.989
ber, ff_hot_wcs            2.0e-2, 2.5e-2          2.2e-2, 2.2e-2          3.8e-2, 4.0e-2
discard, ff_hot_wcs (%)    14                      20                      9
period at ss_cold (ns)     22.46                   21.89                   22.73
launch skew, ss_cold (ns)  -0.019                  -1.074                  -1.317
=========================  ======================  ======================  ======================

Cause: the tree's dead zone at mid-rail when cold set the switch's share,
and with it most of the miss at ss_cold_bcs. At 2.0 um the ring's
correlation is no better than at 1.5 um, but the threshold accepts more
challenges, so the accepted responses lie closer to the decision point. The
PMOS of the tree also releases edge B faster at n4, where the release pulls
the node up through the tree, so edge B starts early and the launch skew
grows at every corner.

Fix: the tree's PMOS is 1.5/0.13 um, the NMOS stays at 0.5/0.13 um. The
error rate at ss_cold_bcs meets 1e-4, while ff_hot_wcs is unchanged, where
the load PMOS and the residual set it. The launch is taken up in the entry
on the release after the tree.

36 The draws' narrowing pulse at ss_cold
========================================

With the wider tree, the model bench at ss_cold gave 2.8e-4 and 4.2e-3 on
its two samples (commit f686558). In the second, the draws' ring
correlation with tt was 0.927 against 0.984 in the first, and the residual
of the fall 64 ps against 31. One chain's pulse fell from 8.4 ns at its
third stage to 4.4 ns at its last measured one, since the stages' tf - tr
narrows or widens a chain's pulse and the narrowing feeds on itself as in
the ring's collapse. At 4.4 ns the last cell's input had rested 1.4 nominal
tf, where the sensitivities are taken beyond 2.5 tf, and its fall came out
0.50 ns short of the fit. That single draw carried most of the residual.

Fix: the draws' source is 4.5 nominal tf wide, and never under 10 ns
(model/decks.py, commit ca05622), which is 14.2 ns at ss_cold and leaves
every draw of both samples 9.9 ns or more. The model bench at ss_cold then
gave 2.4e-4 and 1.9e-4 (24% discard), with draws' correlations of 0.992 and
0.991 and a residual fall of 30 and 29 ps, and at ss_cold_bcs 4.5e-5 and
3.8e-5 (24%), where the widths were already wide.

The stage bench met the same trap at ss_cold once the balanced array's node
wiring (20.4 fF) slowed tf to 3.6 ns there. With its 12 ns source, one draw
of the second sample rose in 1.30 ns against 2.2 to 3.1 ns for the others,
1.49 ns off the regression, and the share of both footers fell to 0.715
(commit 12b6f66). With a 16 ns source, 4.5 tf at ss_cold, the two samples
give 0.890 and 0.905 (commit 50bb1a5).

38 A delay table ahead of its input
===================================

On the balanced array the model bench at ff_hot_wcs stopped in the model's
own check of its parameters: the table's rise delay was -0.744 ns at the
grid's smallest gap of 0.599 ns, so the output edge came before the input's
previous edge. The grid holds the smallest gap of either direction, and the
fall's is 0.60 ns, while the rise's narrowest passing pulse was at 3.67 ns,
where the stage shrinks the pulse by 0.74 ns. The table is flat below a
direction's smallest gap, and that flat value is not causal at 0.60 ns.

Fix: below a direction's smallest gap the table is held at least 20 ps
behind the input's previous edge (model/fit.py, commit 50bb1a5). A table
that is causal everywhere, as at every other corner of these runs, is
unchanged.

37 The release after the wider tree
===================================

With the tree's PMOS at 1.5 um the launch skew grew from 0.019 to 1.074 ns
at ss_cold (ring bench, commit f686558). In the first lap at ss_cold and
1.08 V the narrowest pulses were 10.85 and 10.87 ns with the 0.5 um tree,
and 9.93 and 11.01 ns with the wider one, so edge B started 0.54 ns early.
Edge B is launched when n4 is let go and its stage's cell pulls it up
through the tree, which the PMOS now does sooner, while edge A's fall at n0
goes through the unchanged NMOS. The late-release capacitor of phase_gen
was tried at three sizes with the free_run bench (signed launch skew in ns).

========================  ======  =======  ======  ===============
Late-release capacitor    tt      ss_cold  ff_hot  ff_hot collapsed
========================  ======  =======  ======  ===============
3.1 um sides, 14 fF       -0.944  -1.074   -0.649  yes
3.7 um sides, 20 fF       -0.445  -0.318   -0.277  yes
4.1 um sides, 24 fF       -0.078  +0.237   +0.000  yes
========================  ======  =======  ======  ===============

The ss_cold figure of the first row is the ring bench's. The skew moves by
about 0.08 ns for 0.1 um of side at tt and 0.13 ns at ss_cold, so one
capacitor cannot centre both, and at 4.1 um the largest of the three is
0.237 ns against 0.362 before the tree (CI run of commit 8ec7bf1).

The capacitor went to 4.1 um sides first (commit 53634da). The ring without
mismatch now collapses within 500 ns at ff_hot with every size tried, even
with no launch skew, where it drifted by 0.043 ns a lap. The 0.5 um tree
ran through at ff_hot. Cause not found, and the nominal_no_collapse row
stays open with this corner added.

At 4.1 um the model's fraction of ones at tt missed its row on the second
sample, and the balanced array of "Systematic dT of the drawn array" did not move it. The table gives
both samples of the model bench at tt.

==================================  ==============  ==============
Late-release capacitor              Tree only       Balanced array
==================================  ==============  ==============
3.1 um sides, 14 fF                 0.543, 0.584
4.1 um sides, 24 fF                 0.515, 0.558    0.519, 0.560
4.3 um sides, 27 fF                                 0.512, 0.555
4.5 um sides, 30 fF                 0.503, 0.546    0.506, 0.549
==================================  ==============  ==============

A later edge B lowers the share of ones by about 0.03 for 10 fF, while the
balanced array's own offset (the even stages' tf - tr less the odd ones',
-21.5 ps at tt) and the sampling of 20 dies, about 0.03 on a sample's mean,
hold the two samples 0.04 apart. Fix: the capacitor has 4.5 um sides
(commit 32546a8), which meets the row with 0.001 to spare. The error rate
gains from it (1.4e-4 and 1.6e-4 at ss_cold, 3.2e-5 and 4.3e-5 at
ss_cold_bcs, against 1.6e-4 and 2.1e-4 and 4.2e-5 and 5.0e-5 at 4.1 um
before the balanced array). The first-lap pulses are no longer equal at
ss_cold, where the launch skew follows the capacitor most steeply, so the
launch_skew row stays open.
