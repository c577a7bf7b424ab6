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
and the read access device NRA. The gap carries the trunks of Q, QB and the
read node on metal1, which the diffusions reach in li. The wordlines run
under the NMOS band, and the VDDV line runs under the VDD rail.

Rows are mirrored, so neighbouring rows share the VSS and VDD rails, the
n-well and the substrate. Columns are mirrored in pairs, so WBL lies on the
outer edge of each pair and RBL on the inner edge. Each cell carries a VSS
shield on metal2 between its WBL and its RBL.

The array is set in a ring of dummy cells. Two dummy rows sit on the real
bit lines, so every bit line carries 18 cells, and a dummy column stands at
each side with bit lines of its own. Every dummy wordline and every dummy
column's bit line is tied to VSS through the shield. A tap column with a
p-tap on every VSS rail and an n-tap on every VDD rail stands beside every
pair of bit columns and beside each dummy column, and carries the VDD and
VDDV straps on metal2. The tap columns next to the dummy columns leave the
wordlines open, which separates the dummies' wordlines from the real ones.
The schematic of the array, ``spice/ammportfile_array.spice``, is typed out
by ``scripts/gen_netlists.py`` exactly as drawn.

The figure below shows the lower left corner of the array, with the left
dummy column, two tap columns, bit columns 0 and 1 and the lower dummy row.
``make layout-png`` draws it.

.. image:: array_layout.png

2. Layers and ports
===================

The lines of the array use these layers.

=========================  =======  ==========  ============================
Line                       Layer    Direction   Width (um)
=========================  =======  ==========  ============================
WBL, RBL, VSS shield       metal2   vertical    0.32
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

The sizes below come from the drawn layout at the bitcell sizes of commit
of this document. The array area divided by its 256 bits is compared with
a flip-flop array of sky130_fd_sc_hd cells, which takes about 55 um2 a bit
when placed.

==============================  =================
Quantity                        Value
==============================  =================
Cell                            9.00 x 7.99 um
Array with dummies and taps     171.90 x 143.82 um
Area per bit                    96.6 um2
Flip-flop array, per bit        about 55 um2
==============================  =================

The drawn array takes about 1.75 times the area of a flip-flop array. The
0.42/3 um QB-side pull-down N2 alone sets 3.6 um of the cell's width, and
the 3 um wide N1 sets the height of the NMOS band. Turning N2 on its side
and giving N1 two fingers are the first steps to a smaller cell.

4. Extracted wiring
===================

The capacitances below are the sums of the capacitors that Magic extracts
on each line (``signoff extract signoff/array.toml``, parasitics "c"), and
so hold the wiring alone. The junctions of the cells on a line are in the
device models. The schematic's estimates are given for comparison.

======  ==========  =========  ===============================================
Line    Estimate    Extracted  Largest parts
======  ==========  =========  ===============================================
WBL     13 fF       27.9 fF    13.3 fF to VDDV or 14.0 fF to VDD (strap beside it), 6.3 fF to VSS
RBL     13 fF       24.1 fF    10.4 fF to the RBL of the mirrored column, 6.2 fF to VSS
WWL     20 fF       29.8 fF    14.1 fF to the RWL of its row, 8.6 fF to VSS
RWL     20 fF       39.2 fF    22.3 fF to VSS, 14.1 fF to the WWL of its row
======  ==========  =========  ===============================================

Every line is loaded more than estimated. The coupling of 10.4 fF between
the two RBL of a mirrored pair means that a falling RBL pulls its
neighbour, which may sit at its weak high, so a shield between the pair's
RBL tracks is needed before the array is signed off in the macro.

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

The results of run L1 (``signoff run signoff/array.toml``) are given
below. Every figure comes from the extracted layout.

================================  ===============  ==========================
Check                             Limit            Result
================================  ===============  ==========================
DRC, KLayout and Magic full       0 errors         0
LVS                               match            match, 2,592 devices
RBL ceiling, tt                   at least 0.84 V  1.451 V
RBL ceiling, ss                   at least 0.84 V  1.005 V
RBL ceiling, ff                   at least 0.84 V  1.601 V
Missing tap column                DRC fails        caught (LU.3, 36 errors)
================================  ===============  ==========================
