==============
Array layout
==============

1. Design
=========

The 16 x 16 array is drawn by ``layout/ammportfile_array.tcl``, which
``make layout`` runs in Magic to write ``build/layout/ammportfile_array.gds``.
The script draws the bitcell once from the kit's device generators, with
the width and length of every device read from the netlisted cell
(``build/xschem/ammportfile_bitcell.spice``), and places the devices and
their wiring from the generated geometry, so a change of size in the
schematic is drawn without an edit of the script. Every device is drawn
with one finger.

The cell is built like a standard cell. The NMOS devices stand in a band
over the VSS rail and the PMOS devices in a band under the VDD rail, and
the devices of one slot share their gate poly across the gap between the
bands. From left to right the slots hold the write access device NA, the
inverter N2 and P2, the inverter N1 and P1, the read inverter NR and PR,
and the read access device NRA. N2, 3 um long, is turned on its side, with
its gate brought up to P2 by a poly riser beside it. The gap carries the
trunks of Q, QB and the read node on metal1, which the diffusions reach in
li. The wordlines run under the NMOS band, and the VDDV line runs under the
VDD rail.

Rows are mirrored, so neighbouring rows share the VSS and VDD rails, the
n-well and the substrate. Columns are mirrored in pairs, so WBL lies on the
outer edge of each pair and RBL on the inner edge. Each cell carries a VSS
shield on metal2 between its WBL and its RBL, and a second VSS shield runs
between the two RBL tracks of each pair.

The array is set in a ring of dummy cells. Two dummy rows sit on the real
bit lines, so every bit line carries 18 cells, and a dummy column stands at
each side with bit lines of its own. Every dummy wordline and every dummy
column's bit line is tied to VSS through the shield. A tap column with a
p-tap on every VSS rail and an n-tap on every VDD rail stands after every
four bit columns and beside each dummy column, and carries the VDD and VDDV
straps on metal2. The script falls back to a tap column after every two bit
columns when the cell grows too wide for the 15 um latch-up distance. The
tap columns next to the dummy columns leave the wordlines open, which
separates the dummies' wordlines from the real ones. The schematic of the
array, ``spice/ammportfile_array.spice``, is typed out by
``scripts/gen_netlists.py`` exactly as drawn.

The figure below shows the lower left corner of the array, with the left
dummy column between two tap columns, bit columns 0 to 2 and the lower
dummy row. ``make layout-png`` draws it.

.. image:: array_layout.png

2. Layers and ports
===================

The lines of the array use these layers.

=========================  =======  ==========  ============================
Line                       Layer    Direction   Width (um)
=========================  =======  ==========  ============================
WBL, RBL, VSS shield       metal2   vertical    0.14, 0.32 at vias
Shield between paired RBL  metal2   vertical    0.14, 0.26 at vias
VDD and VDDV straps        metal2   vertical    0.32, in every tap column
VSS and VDD rails          metal1   horizontal  0.48, shared by two rows
WWL, RWL                   metal1   horizontal  0.23
VDDV                       metal1   horizontal  0.32
Q, QB and read node        metal1   horizontal  0.29, inside the cell
=========================  =======  ==========  ============================

Every port is labelled on metal in the top cell.

===============  =======  ===================================
Port             Layer    Label
===============  =======  ===================================
WBL0 to WBL15    metal2   on the column's track, lower dummy row
RBL0 to RBL15    metal2   on the column's track, lower dummy row
WWL0 to WWL15    metal1   at the left end of the row's line
RWL0 to RWL15    metal1   at the left end of the row's line
VDD              metal1   first VDD rail
VDDV             metal1   first VDDV line
VSS              metal1   first VSS rail
===============  =======  ===================================

3. Size
=======

The sizes below come from the drawn layout of run L1 (section 5). The
array area divided by its 256 bits is compared with a flip-flop array of
sky130_fd_sc_hd cells, which takes about 55 um2 a bit when placed.

==============================  ===================
Quantity                        Value
==============================  ===================
Cell                            6.94 x 8.57 um
Array with dummies and taps     133.32 x 154.26 um
Area per bit                    80.3 um2
Flip-flop array, per bit        about 55 um2
==============================  ===================

The drawn array takes about 1.5 times the area of a flip-flop array. The
dummy ring and the tap columns take 26 % of it. In the cell, the NMOS band
is as tall as N2 on its side (3.6 um), and the gap between the bands holds
three trunks of metal1. Two fingers for N1 and for NA, with N2 folded into
the gap, are the next steps to a smaller cell.

The script was also run with every width and length of the bitcell scaled
by 1.5 and by 0.5 (at least the kit's minimum), and with widths and lengths
scaled apart (1.5 and 0.7, 0.7 and 1.5). All four arrays were clean in DRC
and matched in LVS through ``signoff run --only drc,lvs``. The largest
gave 113.9 um2 a bit and the smallest 59.5 um2 a bit.

4. Extracted wiring
===================

The capacitances below are the sums of the capacitors that Magic extracts
on each line (``signoff extract signoff/array.toml`` on the commit of run
L1, parasitics "c"), and so hold the wiring alone. The
junctions of the cells on a line are in the device models. The schematic's
estimates are given for comparison.

======  ========  =========  ==================================================
Line    Estimate  Extracted  Largest parts
======  ========  =========  ==================================================
WBL     13 fF     24.4 fF    9.1 fF to the next WBL, or 9.9 fF to 10.3 fF to the strap of the next tap column, and 6.0 fF to 6.9 fF to VSS
RBL     13 fF     26.4 fF    19.1 fF to VSS, mostly the shields, and 1.0 fF to the RBL of the mirrored column
WWL     20 fF     23.2 fF    10.4 fF to the RWL of its row, 7.6 fF to VSS
RWL     20 fF     29.8 fF    17.4 fF to VSS, 10.4 fF to the WWL of its row
======  ========  =========  ==================================================

Every line is loaded more than estimated. Without the shield between the
paired RBL tracks, an earlier drawing of the array had 10.4 fF between
them, so a falling RBL pulled its neighbour at its weak high. The shield
trades that for load to VSS. The WWL and RWL of a row run side by side on
metal1, so a rising RWL lifts the WWL of its row, which its driver holds
low.

5. Verification
===============

``signoff/array.toml`` signs the array off alone at tt, ss (1.5 V,
-40 C, high resistance and capacitance) and ff (1.95 V, 85 C, low
resistance and capacitance). It requires zero DRC errors in the kit's
KLayout deck and in Magic's full rules, latch-up included, an LVS match
against the schematic and the bitcell, and one row on the extracted array.

The row is taken by ``benches/array_read.sp``, a DC read of column 0 in
which row 15 reads a one while the other 15 rows of the column hold zero,
with VDDV and RWL 30 mV below VDD. It prints the RBL ceiling, which must
clear the receiver trip by the 150 mV that the read budget keeps. The
receiver trips at 0.597 V (tt), 0.685 V (ss) and 0.583 V (ff) on the
schematic (``readhead`` at nominal mismatch), so the bound is 0.84 V.

The planted fault ``tests/faults/missing_tap_column.patch`` leaves out the
tap column between bit columns 7 and 8, and DRC must fail.

The results of run L1 are given below. Run L1 is ``signoff run
signoff/array.toml`` on commit 39600ca, alone on this machine with two
cores, and took 61 s of CPU (41 s of wall time, 1.65 GB at most). The
extracted wiring of the whole array (``ammportfile_array.wiring_fF``) is
4,205 fF. Every
figure comes from the extracted layout.

================================  ===============  ==============================
Check                             Limit            Result
================================  ===============  ==============================
DRC, KLayout and Magic full       0 errors         0
LVS                               match            match, 2,592 devices
RBL ceiling, tt                   at least 0.84 V  1.450 V
RBL ceiling, ss                   at least 0.84 V  1.005 V
RBL ceiling, ff                   at least 0.84 V  1.601 V
Missing tap column                DRC fails        caught (LU.2, 720 errors, LU.3, 432)
================================  ===============  ==============================

6. In the macro
===============

The macro benches still simulate the array's schematic, with the estimated
loads of section 4 placed on the ports of the columns and decoders. The
array's layout key cannot join ``signoff/ammportfile.toml`` yet, because the
benches set the latches by ``.ic`` on nets such as
``xtb.xdut.xarray.xr0c0.q``, and the sign-off command renames such a net for
the flat extracted netlist (to ``xr0c0_q``) only where the deck instantiates
the extracted cell itself. ngspice then stops with ".ic syntax error". The
item stands in ``signoff/pending``.

To see the drawn array's effect on the read path, the access deck that
``signoff sim`` prepared with the array's layout key was copied, its ``.ic``
names were changed by hand to the flat form, and ngspice was run on it
alone with the start-up file that ``signoff`` writes (runs X1 and X2).
Runs S1 and S2 are ``signoff sim signoff/ammportfile.toml access`` on the
schematic at the same points, with the estimated loads. All four are on
the commit of run L1. The table gives the worst case of each point and its
stages.

=======================  ============  ============  ============  ============
Delay                    tt, 85 C      tt, 85 C      ss, -40 C     ss, -40 C
                         schematic S1  extracted X1  schematic S2  extracted X2
=======================  ============  ============  ============  ============
Clock to RDATA, worst    1.444 ns      1.838 ns      4.587 ns      6.462 ns
Worst case               read of 0     read of 0     read of 1     read of 1
Clock to RWL             0.696 ns      0.795 ns      1.583 ns      1.835 ns
RWL to RBL               0.193 ns      0.403 ns      1.158 ns      2.207 ns
RBL to receiver          0.408 ns      0.489 ns      0.719 ns      0.772 ns
RBL to RDATA             0.555 ns      0.639 ns      1.846 ns      2.420 ns
=======================  ============  ============  ============  ============

With the drawn array the read of one at ss and -40 C takes 6.46 ns, so the
macro misses the specification's 5 ns access once the array is extracted.
Most of the loss is the cell's weak pull of RBL towards its ceiling, which
slows in proportion to the RBL load, and that load is twice the estimate.
The drawn array's loads must therefore be taken into the sizing of the
read path (read access device, receiver trip and RWL driver) before the
layout key joins the macro's list. Runs X1 and X2 took 304 s and 272 s of
CPU and 3.0 GB at most each, against 87 s and 98 s for runs S1 and S2.
