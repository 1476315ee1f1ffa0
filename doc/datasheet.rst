==================
OCPUF datasheet
==================

1 Operation
===========

While CLK is high the eight ring nodes are held at n0..n7 = 1,0,1,0,0,1,0,1,
which places two defects, at n0 and n4. Every delay cell is cut from its
select tree at the leaf level while EV is low, so each tree follows its held
node. When CLK falls the defect at n0 is released, and the defect at n4 about
(tf - tr)/2 later. The two edges then travel round the ring through the eight
cells that the challenge selects. Edge A falls at the even nodes and edge B at
the odd nodes, so both cross the same eight cells, and the difference of their
lap times is set by the footer mismatch of the selected cells. The pulse that
narrows dies, and the ring rests in one of its two alternating states. The
level of n0 is the response.

LAPCLK, taken from the first tap inverter of n1, counts the laps of edge B
on a 9-bit Gray counter. When CLK rises, SMP
latches the eight taps and the count, and the counter clear follows one
starved fall later. OVERFLOW is raised when the count exceeds THRESH or when two
adjacent latched taps are equal. Once the count exceeds THRESH, HALT puts the
ring back into reset for the rest of the cycle.

Figure 1 shows the first laps of a free-running ring without mismatch at
typical (ring bench at tt and 1.2 V, CI run of commit eb2ab0c, drawn by
scripts/plot_figures.py).

.. image:: figures/ring_first_laps.png

Figure 2 shows one evaluation of the whole macro at typical, with n0, n1,
LAPCLK and HALT (puf bench at tt, seed 3, challenge 6e2ab5, same run). This
challenge has not collapsed after 16 laps, so HALT ends its evaluation after
17.

.. image:: figures/puf_cycle.png

2 Blocks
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
     - Three levels of transmission gates (0.5/0.13 um each device), 14 in
       all, every path three gates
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
       inverter of n1 to LAPCLK; in a sweep at tt, only dying falls of n1
       whose lowest point lies within a band of 1 mV leave a runt on LAPCLK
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
     - 9-bit Gray counter and HALT on LAPCLK, capture on SMP, collapse test;
       143 standard cells

3 Timing
========

Each 1000 ns cycle has 500 ns of reset and 500 ns of evaluation. The figures
below are from the runs named in the README.

.. list-table::
   :header-rows: 1

   * - Interval
     - Value
   * - Challenge setup before CLK falls
     - 50 ns
   * - Bias settling after EN rises, or after a 10 us supply ramp
     - See the startup row
   * - SMP to RST at CLK rising
     - At least 0.5 ns (printed as smp_to_rst_ns by the puf bench)
   * - RESP, OVERFLOW and COUNT valid after CLK rises
     - 20 ns

4 Verification
==============

The transistor rows run the whole macro from its pins in ngspice, with the
kit's mismatch libraries and one seed a sample. Each challenge is its own run:
EN rises at 10 ns, CLK falls at 1.5 us and rises at 2 us, and the outputs are
read 250 ns later. The run starts from zero volts (uic) because the operating
point of the whole macro can stall at ss_cold. The references come from the
ring's waveform: the node levels at CLK rising against VDD/2, and the falls of
n1, which LAPCLK follows through the taps. A fall of n1 that
stops between 0.35 and 0.65 of VDD may count either way. At a corner other
than tt the same seed is run at tt for the golden responses.

In the puf and nominal benches the lap counter runs as a d_cosim of its
synthesised gate netlist in Icarus. LAPCLK and the other counter inputs are
loaded by kit transistors with the gate area of the counter's cells on each
net, and HALT returns through a transistor-level sg13g2_buf_1. Every LAPCLK
pulse in the evaluation that is narrower than the Liberty minimum pulse width
of the counter's flip-flop clock at the corner, or that turns between 0.2 and
0.8 of VDD, counts as an error of its cycle, and so does an output read between
0.2 and 0.8 of VDDD. The gates bench runs one challenge from each of two fixed
seeds that collapse at ss_cold with the counter as the kit's standard cells at
transistor level, at every corner. Note that the power figure of the puf bench
leaves out the counter's internal switching, about 2 uW on a halted cycle at
typical, which the gates bench includes.

5 Layout
========

The delay array is drawn on the kit's PCells by layout/delay_array.py
(`make layout`). A ring stage is one tile of 48.00 by 15.52 um that holds the
transmission-gate tree at the bottom, the eight delay cells in a row on the
tree's upper VSSA rail, and the select driver to the right, with the eight
select lines routed alike in the gap between them. Eight copies of the tile
are stacked in the order 0, 7, 1, 6, 2, 5, 3, 4 from the top, and stages 4 to
7 are mirrored. Every ring node, the return of n7 included, then runs across
exactly one stage on a Metal5 track, the falling half of the order on one
track and the rising half on another. A row of eight dummy delay cells, with
every terminal on its rail, closes each end of the column. The array measures
48.00 by 134.72 um (6467 um2).

Stacked stages face each other across both edges of a tile, and in the ring
nodes k and k + 4 switch together in opposite directions. The node wiring is
therefore shielded: a VSSA strip on Metal4 under each track, open only at the
via stacks, a VSSA line on Metal2 and one on Metal3 on the edge between the
trees' out wires, and a VDDA line on Metal2 and one on Metal3 over the rail
between the facing cell rows.

Figure 3 shows the array (scripts/plot_layout.py, commit b33669c).

.. image:: figures/delay_array.png

The wiring capacitance of each ring node, extracted by signoff from the array
of commit b33669c, is given below. Between facing nodes 0.15 fF is left
(n0 and n6, n1 and n5, n2 and n4) and 0.06 fF across the trees' edge.

.. list-table::
   :header-rows: 1

   * - Node
     - n0
     - n1
     - n2
     - n3
     - n4
     - n5
     - n6
     - n7
   * - Wiring (fF)
     - 19.23
     - 19.23
     - 19.23
     - 19.17
     - 19.23
     - 19.23
     - 19.23
     - 19.20

The array has its own sign-off configuration (signoff/delay_array.toml) with
DRC, LVS, extraction and the balance row. The balance bench runs the
extracted array without mismatch eight times, each with one cell position in
every stage, and reads tf - tr of every cell in the second lap. Edge B is
placed (tf - tr) / 2 short of half a lap behind edge A, found from a first
run, so that every cell rests as long before each edge as any other. The
largest systematic dT over all challenges takes the highest or the lowest
cell of every stage. Against 40 ps, it is 47.5 ps at tt, 56.9 at ss_cold
and 48.7 at ff_hot on the extracted array (CI run of commit 1b235d4), and
3.2 ps on the schematic with the earlier bias of seven mirror units (commit
c36a5fa). With that bias the extracted array gave 71 ps at tt (commit
b33669c): 31 ps of odd-over-even tf - tr from the coupling left between n1
and n5, and a pattern over the cell positions, 10 ps from end to end in
every stage. The sigma of dT from mismatch is 0.52 and 0.73 ns over two
samples of 60 draws at tt (stage bench, CI run of commit 1b235d4), so the
systematic part is under a tenth of it.
