==============
Array layout
==============

1. Design
=========

The 16 x 16 array is drawn by ``layout/ammportfile_array.tcl``, which
``make layout`` runs in Magic to write ``build/layout/ammportfile_array.gds``.
The bitcell is drawn once, like a standard cell, from the kit's layers
(diffusion, poly, contacts, li, metal1 and metal2), and Magic derives the
implants and threshold layers from the device types. The script reads the
finger width, length and finger count (m) of every device from the
netlisted cell (``build/xschem/ammportfile_bitcell.spice``), derives the
heights of the rows from them, and stops if a device's model or finger
count is not the one that the layout draws.

The NMOS devices stand in one row over the VSS rail and the PMOS devices in
one row under the VDD rail. From the RBL edge, one NMOS diffusion holds the
read access device NRA, the read pull-down NR and N1 in two fingers of
2.5 um by 0.35 um around its QB contact, with RD and both VSS contacts shared. N2
(0.42 um by 3 um) stands on its side next to it. Its gate is a poly slab
over a vertical diffusion whose source contact on the VSS rail is shared
with the mirrored row, its drain lies in the gap above the NMOS row, and its
gate rises beside the drain to P2. The write access device NA follows in
two fingers of 2.5 um around the WBL contact, with Q at both ends. The PMOS
row holds PR in two fingers of 0.63 um around the VDDV contact, then P1 and
P2 around a shared VDD contact. P1 stands on the poly of N1's second finger
and drains into QB straight above N1's QB contact.

The gap between the rows carries the gate contacts and the latch's wiring.
WWL and RWL run there on metal1 with the contacts of NA's and NRA's gates
under them. Q runs in li from N1's gate contact to N2's drain, both ends of
NA and P2's drain, RD runs in li from the read inverter to NRA, and QB runs
in li from N1's and P1's drains to the read inverter's gates. QB reaches
the gates of N2 and P2 over the Q wiring on a short metal1 link. The gap is
as tall as N2's length requires, and VDDV runs on metal1 over the PMOS row.

Rows are mirrored, so neighbouring rows share the VSS and VDD rails, the
n-well, the substrate and N2's source. The bit-line contacts are not shared
with the mirrored row. The WBL contact lies between NA's two fingers, so
one contact serves both fingers of a cell, as a contact shared between two
rows of single-finger cells would, and the RBL contact ends NRA's diffusion
at the pair's inner edge. Sharing them across rows would take NA and NRA
turned on their sides like N2, with their 5 um and 2 um widths along the
row, which the cell's 5.09 um width does not hold beside N1. Columns are mirrored in pairs, so
RBL lies on the inner edge of each pair and WBL on the outer edge. Each
cell carries a VSS shield on metal2 between its WBL and its RBL, and a
second VSS shield runs between the two RBL tracks of each pair.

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
``scripts/gen_netlists.py`` exactly as drawn. It is flat: each cell is
expanded from the netlisted bitcell, and its inner nets are named as the
extraction names them (``xr15c0_q``, ``xr15c0_qb``, ``xr15c0_rd``).

The bitcell's schematic gives each device of two fingers as one finger
with m=2, at the drawn finger's width, and with the junction areas and
perimeters that Magic extracts for a finger. The one-cell benches
therefore see the model bins of the drawn fingers and load Q, QB and RD as
the array does.

The figure below shows the lower left corner of the array: the left tap
column, the left dummy column, a tap column, bit columns 0 and 1 and part
of column 2, with the lower dummy row and rows 0 and 1. ``make layout-png``
draws it.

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
WWL, RWL, VDDV             metal1   horizontal  0.23
QB link                    metal1   horizontal  0.23, inside the cell
Q, QB and RD               li       both        0.17, inside the cell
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

The sizes below come from run L6, ``make layout`` on commit d25e357, whose
cell draws N1 at a length of 0.35 um and NA in fingers of 2.5 um. The
compact cell of run L5 (commit dcf419f), with N1 at 0.15 um and NA in
fingers of 2 um, and the cell of the earlier array (run L4, commit
cf57646), which placed one generated device per slot, each in one finger,
are given for comparison. The array's area divided by its 256 bits is
compared with a flip-flop array of sky130_fd_sc_hd cells, which takes
about 55 um2 a bit when placed, and with the latch-based DFFRAM macro of
512 bytes on this kit, about 38 um2 a bit for the whole macro.

==============================  ===================  ===================  ===================
Quantity                        Earlier cell (L4)    Compact cell (L5)    Present cell (L6)
==============================  ===================  ===================  ===================
Cell                            6.94 x 10.25 um      4.69 x 4.96 um       5.09 x 4.96 um
Cell area                       71.1 um2             23.3 um2             25.2 um2
Array with dummies and taps     133.32 x 184.50 um   92.82 x 89.28 um     100.02 x 89.28 um
Area per bit                    96.1 um2             32.4 um2             34.9 um2
Flip-flop array, per bit        about 55 um2         about 55 um2         about 55 um2
DFFRAM, 512 bytes, per bit      about 38 um2         about 38 um2         about 38 um2
==============================  ===================  ===================  ===================

The present array takes 0.63 times the area of a flip-flop array and 0.92
times that of the DFFRAM macro, though that macro's figure includes its
periphery and this one does not. The cell's height is set by N2, whose
3 um length and drain stand between the NMOS row and the n-well, and its
width by the fingers of N1 and NA and N2's slab between them. The dummy
ring adds 27 % to the cell area (18 by 18 cells for 256 bits) and the
seven tap columns 8 % to the width, which leaves 34.9 um2 a bit. The area
figure that ``signoff run signoff/array.toml`` prints (8,995.8 um2, 35.1 um2
a bit, run L6) is the drawn extent, which includes the ends of the straps
and shields past the outer cells.

4. Extracted wiring
===================

The capacitances below are the sums of every capacitor that Magic extracts
on each line, couplings to the cells' inner nets included, averaged over
the 16 lines of each kind (``signoff extract signoff/array.toml``,
parasitics "c", on the arrays of runs L4 and L6). The junctions and gates of
the cells on a line are in the device models.

======  ========  =======  ==============================================
Line    L4        L6       Largest parts in L6
======  ========  =======  ==============================================
WBL     30.9 fF   23.5 fF  8.9 fF to VSS, 7.0 fF to the cells' inner nets,
                           3.1 fF to the neighbouring WBL where there is one
RBL     32.2 fF   21.3 fF  11.3 fF to VSS, mostly the shields, 4.1 fF to the
                           cells, 2.4 fF to the RBL of the mirrored column
WWL     23.7 fF   24.6 fF  9.4 fF to the RWL of its row, 6.0 fF to the
                           cells, 5.2 fF to VSS
RWL     30.2 fF   25.3 fF  9.4 fF to the WWL of its row, 7.3 fF to the
                           cells, 3.1 fF to VSS, 3.1 fF to VDDV
======  ========  =======  ==============================================

The bit lines are 89 um long against 185 um before. The wordlines keep
most of their wiring, because the cell is narrower by only a quarter and
WWL and RWL still run side by side on metal1. The write-one bench loads
WBL with the 23.5 fF, the read path and read headroom benches load RBL
with 21.35 fF and the read path bench loads RWL with the 25.3 fF, every
coupling taken to ground. The model's bench reads the same sums from the
extraction itself.

5. Verification
===============

``signoff/array.toml`` signs the array off alone at tt, ss (1.5 V,
-40 C, high resistance and capacitance) and ff (1.95 V, 85 C, low
resistance and capacitance). It requires zero DRC errors in the kit's
KLayout deck and in Magic's full rules, latch-up included, an LVS match
against the flat schematic, and one row on the extracted array.

The row is taken by ``benches/array_read.sp``, a DC read of column 0 in
which row 15 reads a one while the other 15 rows of the column hold zero,
with VDDV and RWL 30 mV below VDD. It prints the RBL ceiling, which must
clear the receiver trip by the 150 mV that the read budget keeps. The
receiver tripped at 0.597 V (tt), 0.685 V (ss) and 0.583 V (ff) on the
schematic of run C1, so the bound is 0.84 V.

The planted fault ``tests/faults/missing_tap_column.patch`` leaves out the
tap column between bit columns 7 and 8, and DRC must fail.

Run L5 is ``signoff run signoff/array.toml`` on commit dcf419f. It took
98 s of wall time and 182 s of CPU, and its results are below, with those of run L3 on the
earlier cell. Every figure comes from the extracted layout.

================================  ===============  ===============  ===============
Check                             Limit            L3, earlier      L5, compact
================================  ===============  ===============  ===============
DRC, KLayout and Magic full       0 errors         0                0
LVS                               match            2,592 devices    2,592 devices
RBL ceiling, tt                   at least 0.84 V  1.450 V          1.450 V
RBL ceiling, ss                   at least 0.84 V  1.036 V          1.036 V
RBL ceiling, ff                   at least 0.84 V  1.557 V          1.559 V
Missing tap column                DRC fails        caught           caught
================================  ===============  ===============  ===============

The cell was first drawn at twice its size, which DRC could not see and the
extraction's match caught (``doc/failures/layout-compact-scale.rst``).

6. The earlier array in the macro
=================================

This section records how the earlier array (runs L3 and L4) was put into
the macro benches, and the resizing that its loads asked for. Section 7
gives the compact array's figures.

6.1 Netlist
-----------

Every macro bench simulates the extracted array, through its layout key in
``signoff/ammportfile.toml``, and the columns and decoders carry no wire
estimate for the bit lines and wordlines. The benches set the latches by
``.ic`` on the flat names of section 1 (``xtb.xdut.xarray.xr15c0_q``),
which reach the schematic and the extracted array alike.

The two dummy cells of a column are alike in the netlist, and so are all
the cells of the dummy columns, so the match cannot tell them apart and
leaves their nets unnamed. The latch nodes of the two dummy rows therefore
carry labels in the layout's top cell (``xdbottomc3_q``, ``xdtopc3_qb``),
on a patch of metal1 over the cell's own trunk, and the extraction names
them as the schematic does. The access bench sets both dummy rows opposite
to the timed read. The cells of the dummy columns touch no real bit line
and stay unnamed.

Magic couples every line to every cell that it crosses, through 7,448
capacitors under 0.1 fF that hold 209 fF of the array's 4,606 fF. Those
couplings tie the bit lines, the wordlines and the cells into one block that
the sparse solver fills in. In runs D1 and D2, 20 ns of the access deck at
ss on the array of commit a434666, the extracted array and its schematic
took the same 1,120 iterations and 260 time points, but the extracted
matrix held 72,311 entries after fill-in against 19,779, and its
factorisation took 67 s against 9.4 s (125 s and 49 s of CPU in all).
``scripts/reduce_coupling.py`` therefore moves every coupling under 0.1 fF
to ground at both of its ends, which keeps the capacitance of every net,
and ``make layout`` writes the result from Magic's extraction. The sign-off
command simulates that netlist (its ``extracted`` key), after checking it
against the layout and against its own extraction's capacitance. On the
access deck at ss and -40 C, with the read inverter of run X4 below,
access moved by 1.5 ps (4.4496 ns in run X4 with every coupling, 4.4481 ns
in run X5 with the reduced netlist) while the CPU time of the run fell
from 305 s to 108 s.

6.2 Read access
---------------

The read path was resized for the drawn loads. The cell's read access
device went from 1 um to 2 um, the receiver's input device from 1 um to
1.5 um, and the pull-ups of its output NOR from 1.5 um to 2.5 um. The write
side of the cell and the wordline drivers are unchanged. Runs X4 and X5
also widened the read inverter (pull-up 2 um, pull-down 1.26 um), which
read only 26 ps faster at ss and -40 C than run X6 and cost 0.74 um of cell
height and 0.018 mW of active power, so it was left at 1.26 um and 0.84 um.
The receiver and NOR alone matter too: with them at their old sizes and
the wider access device, access at ss and -40 C was 5.03 ns.

Run X3 is the access bench at ss and -40 C with the extracted array of
commit a434666 and no wire estimates, before the resizing. Runs X6 to X9
are ``signoff sim signoff/ammportfile.toml access`` on commit 28a20d4, with
the netlist of section 6.1, at the four points of the specification's worst
corners. The table gives the worst case of each run and its stages. Every
figure comes from the extracted array with the schematic periphery.

=================  ============  ============  ============  ============  ============
Delay              X3 ss, -40 C  X6 ss, -40 C  X7 ss, 85 C   X8 snfp,      X9 snfp,
                                                             -40 C         85 C
=================  ============  ============  ============  ============  ============
Clock to RDATA     5.656 ns      4.474 ns      2.815 ns      3.489 ns      2.716 ns
Worst case         read of 1     read of 1     read of 1     read of 1     read of 0
Clock to RWL       1.647 ns      1.777 ns      1.420 ns      1.188 ns      1.079 ns
RWL to RBL         1.747 ns      1.438 ns      0.827 ns      0.684 ns      0.490 ns
RBL to receiver    0.775 ns      0.565 ns      0.290 ns      1.160 ns      0.823 ns
RBL to RDATA       2.262 ns      1.259 ns      0.568 ns      1.617 ns      1.146 ns
=================  ============  ============  ============  ============  ============

Access is at most 4.47 ns, at ss and -40 C, against the 5 ns of the
specification. Before the resizing, the read of one raised RBL only about
50 mV past the receiver trip within the cycle, so the receiver output fell
slowly and the output NOR waited for it. The wider access device lifts RBL
faster and further, and the wider receiver input and NOR pull-ups take the
output across sooner. The wider access devices add 16 gates to each RWL,
which costs 0.13 ns from the clock to RWL at ss and -40 C. The planted
receiver fault (``tests/faults/receiver_skew.patch``) still fails the
access row, at 5.75 ns at ss and -40 C (run F1).

Runs X1 and X2 of an earlier edition of this document, 6.46 ns at ss and
-40 C, kept the wire estimates on the columns and decoders while the
extracted array brought its own wiring, so their lines were loaded twice.

6.3 Other rows
--------------

The rows below were rerun on the resized cell and, for comparison, on the
array of commit a434666. Read headroom and write-one margin are one-cell
runs of the schematic with 200 mismatch samples at snfp. Active power and
the march are macro runs at tt with the extracted array. The hold margin is
a DC butterfly of the latch, which the read devices do not load, so it was
not rerun.

====================================  ==================  ==================
Row                                   Before (a434666)    After (28a20d4)
====================================  ==================  ==================
Read headroom, mean less 4 sigma      not rerun           0.439 V (run R2)
Write-one margin, mean less 5 sigma   0.0737 V (run W1)   0.0729 V (run W2)
Write of zero, slowest sample         1.726 ns (run W1)   1.750 ns (run W2)
Active power                          0.826 mW (run P1)   0.875 mW (run P3)
March errors, 64 cycles              not rerun           0 (run M2)
====================================  ==================  ==================

The read headroom of run R2 has a mean of 0.486 V and a sigma of 11.7 mV,
and run C1 of ``doc/run_log.rst`` gave 0.374 V on an earlier cell. The write-one
margin of run W2 has a mean of 0.121 V and a sigma of 9.7 mV. Active power
was already over the specification's 0.4 mW, and the wider read path adds
0.049 mW to it. Run P2, with the read inverter of run X4, gave 0.893 mW. Run M2 took 1,111 s of CPU, against 1,061 s for run M1, the same march on the cell of run X4.

6.4 Sign-off with the extracted array
-------------------------------------

The runs below put the extracted array into the whole sign-off. Run I1 is
``signoff run signoff/ammportfile.toml -j 7`` on commit 624e150, the first
with the dummy rows labelled. It failed on two things, which were mended
before run C4.

=====  ==================================================  ==================================================
Run    What was run                                        Result
=====  ==================================================  ==================================================
I1     the whole sign-off, commit 624e150                  wtiming gave no value, because its deck probed the
                                                           cells' hierarchical nodes; sleep_vddv_drift 64 mV
                                                           at ff against 50 mV; every other row as before,
                                                           access 4.475 ns at ss and -40 C
S1     the sleep deck of run I1 at ff, to 1 us             VDDV still rising through 300 ns
                                                           (``doc/failures/sleep-drift-extracted.rst``)
K2     wake at a 0.2 ns largest step, five corners         16 bits wrong at fnsp, from the host flop's
                                                           power-up (``doc/failures/bench-sleep-flop-start.rst``)
K3     wake at 0.2 ns with the host flop reset             no error at any corner, t_wake 11.10 ns at snfp
S3     sleep at ff, averaged from 300 ns to 500 ns         VDDV drift 1.5 mV, i_sleep 1.07 uA
=====  ==================================================  ==================================================

Runs K2, K3 and S3 are ``signoff sim`` on the working tree of commit
3c59f30. A sign-off of that commit with two runs at once was stopped after
its first two marches, which took 1,062 s (ss) and 1,014 s (tt) of CPU
time, more than with seven at once in run I1 (891 s and 836 s), so running
fewer at once did not lower the CPU time that a run is charged.

Run C4 of ``doc/run_log.rst`` is the clean-clone CI run of commit
cf57646, with both failures of run I1 mended. Every macro bench simulated
the extracted array, and every row of the specification that is built was
met but active power.

7. The compact array in the macro
=================================

7.1 Netlist
-----------

The compact cell draws N1, NA and PR in two fingers each, and Magic's
extraction gives every finger as a transistor of its own: 3,564 array
transistors in place of 2,592. The macro runs on that netlist were slow and
converged poorly (``doc/failures/extracted-fingers.rst``), so
``scripts/reduce_coupling.py`` counts the equal fingers of each device
into one instance with m at the drawn finger's width, with the junction
areas and perimeters shared out equally. A merge into one device of the
summed width would move the device into another of the kit's width bins,
whose off-current at ff differs several times
(``doc/failures/sleep-cleared-fingers.rst``). The script then grounds the
couplings under 0.1 fF, as before. In the runs below, a merged netlist is
one whose fingers were summed into one device.
The simulated netlist holds 2,592 transistors and 4,032 couplings between
nets other than VSS, against 2,620 couplings for the earlier array. The new
ones join the wordlines and VDDV to the latch nodes under them, because Q,
QB and RD run in li under WWL and RWL (0.1 fF to 0.25 fF each), and the Q
nodes of neighbouring cells, whose li runs close across the cell's edge
(0.15 fF each).

With the fingers merged the marches at tt, ss, ff and snfp still took two
to three times the Newton iterations of the earlier array (run C13,
stopped). Commit 0d537ec grounded the couplings between the cells' latch
nodes, which helped on one 80 ns slice but left the marches of run C14
slow. The cause was KLU's pivot tolerance
(``doc/failures/compact-array-march-cpu.rst``): with ``pivrel=0.1`` in
every macro deck the couplings stay as extracted and a march on the
compact array takes 608 s to 854 s of CPU (run Y8), against about 945 s on
the earlier array.

The runs below compared the netlists on the march deck, each alone in a
folder of its own with the deck and cells that ``signoff sim`` or the
sign-off wrote: the first 40 ns at tt and 27 C (run Y2), the whole 385 ns
at tt and -40 C (run Y4), and the first 80 ns at tt and 27 C from run C13's
own deck (run Y6), and the same 80 ns on the netlist that landed (run Y8).
A run of 40 ns or 80 ns includes about 35 s of setup.

=====  =====================================================  ==========  ==========  ============
Run    Array netlist                                          Simulated   CPU         Newton
                                                                                      iterations
=====  =====================================================  ==========  ==========  ============
Y2     earlier array                                          40 ns       116 s       2,399
Y2     compact, fingers as devices                            40 ns       129 s       2,402
Y2     compact, fingers as devices, every coupling of a bit   40 ns       403 s       9,160
       line to a wordline grounded
Y2     compact, fingers merged                                40 ns       105 s       2,320
Y4     earlier array                                          385 ns      1,003 s     not printed
Y4     compact, fingers merged                                385 ns      1,249 s     not printed
Y6     earlier array                                          80 ns       183 s       4,861
Y6     compact, fingers merged (run C13)                      80 ns       543 s       14,470
Y6     C13's netlist, every coupling grounded                 80 ns       186 s       4,813
Y6     C13's netlist, only couplings between different        80 ns       231 s       5,170
       cells' inner nets grounded (176)
Y6     C13's netlist, junction areas and perimeters left out  80 ns       299 s       8,363
Y6     compact, ``scripts/reduce_coupling.py`` of 0d537ec     80 ns       220 s       5,159
Y8     compact, couplings under 0.1 fF grounded, KLU's        80 ns       396 s       14,470
       default pivot tolerance
Y8     the same with ``pivrel=0.1``                           80 ns       142 s       4,841
=====  =====================================================  ==========  ==========  ============

The march at tt and -40 C (Y4) converged on the merged netlist of C13,
while the same deck at 27 C did not, so the cost turned on the corner
rather than on the netlist's size. Access at ss and fnsp, -40 C, moved by
3 ps and 9 ps when the fingers were merged (run Y3, 3.03636 ns and
4.09836 ns against 3.03981 ns and 4.08902 ns).

7.2 Checks before the sign-off
------------------------------

Each run below is ``signoff sim signoff/ammportfile.toml BENCH --corner
CORNER`` in a copy of the tree of its own. Runs Y1 took the commit of run
L5 with the fingers simulated as devices, two to seven runs at once, and
the run of access at fnsp and 85 C was first killed by the kernel when
seven macro runs at once outgrew the memory, then run again. Run Y3 took
commit 417efe5, with the fingers merged, and runs Y5 the same commit with
each fault's patch applied to a copy, the access-width patch in its form of
commit a1d22e7, whose context follows the bitcell's new junction line.

=====  ==============================  ===========================================================
Run    Bench and corner                Result
=====  ==============================  ===========================================================
Y1     access, ss and fnsp             3.040 ns at ss and 4.089 ns at fnsp, -40 C, against 3.215 ns
                                       and 4.243 ns in run C12
Y1     write1, snfp, 200 samples       mean 0.1391 V, sigma 9.56 mV, goal 0.0913 V, lowest sample
                                       0.1173 V, against 0.089 V and 0.114 V in run C12
Y1     readpath, ss, 200 samples       read of one, mean 3.379 ns, sigma 0.144 ns, mean plus 4 sigma
                                       3.955 ns, against 4.16 ns in run C12
Y1     power, tt                       0.821 mW in 1,051 s of CPU, against 0.925 mW and 548 s in
                                       run C12
Y1     march, tt                       stopped after 41 minutes of CPU at each temperature
Y3     access, ss and fnsp             3.036 ns and 4.098 ns at -40 C, 114 s to 129 s of CPU a run
Y5     receiver_skew fault, access     5.240 ns at ss and -40 C, caught by t_access_ss_cold
Y5     access_width fault, write1      every one of 200 samples below 0 V (lowest -0.116 V),
                                       caught by write1_margin_samples
=====  ==============================  ===========================================================

The skewed receiver is now caught with 0.24 ns to spare, against 0.67 ns
on the earlier array, because the shorter RBL reaches the skewed trip
sooner.

7.3 Sign-off
------------

Run C15 is the first whole sign-off on the compact array, with every macro
bench on its extraction and every row of the specification run again. The
table gives access beside a write of another row, at both temperature ends
of each corner, beside run C12 on the earlier array. Run C14, stopped on
its slow marches, had printed the same access figures to the digit.

=============================  ==========  ==========  ==========  ==========
Access, clock to RDATA         C12, -40 C  C12, 85 C   C15, -40 C  C15, 85 C
=============================  ==========  ==========  ==========  ==========
tt                             1.937 ns    1.943 ns    1.860 ns    1.853 ns
ss                             3.215 ns    2.437 ns    3.036 ns    2.324 ns
ff                             1.326 ns    1.423 ns    1.260 ns    1.351 ns
snfp                           3.216 ns    2.951 ns    3.100 ns    2.816 ns
fnsp                           4.243 ns    3.123 ns    4.098 ns    2.986 ns
=============================  ==========  ==========  ==========  ==========

On the schematic cell with the compact array's extracted WBL wiring, the
write-one margin at snfp over 200 samples has a mean of 0.1391 V and a
sigma of 9.56 mV in C15, so mean less 5 sigma is 0.091 V (0.089 V in C12),
its lowest sample is 0.1173 V and the slowest write of zero 1.557 ns
(1.675 ns). The hold margins of the schematic cell are those of C12 to the last
printed digit, because the DC butterfly does not see the junction areas,
and the lowest is 0.330 V at fnsp. The read of a one at ss and -40 C, from
the read path bench on schematic cells with the compact array's RBL and RWL
wiring, has a mean of 3.379 ns
and a sigma of 0.144 ns, so mean plus 4 sigma is 3.955 ns against 4.16 ns
in C12. On the extracted array with the schematic periphery, active power
at tt is 0.823 mW against 0.925 mW and the wake at snfp 11.10 ns as
before, and the model's Vmin 1.422 V at snfp and 1.406 V at ss
against 1.440 V and 1.434 V (``doc/model.rst``). Every march and wake ended
with no wrong bit, and every planted fault was caught; the skewed
receiver's read of a one on the extracted array took 5.240 ns at ss and
-40 C, over the 5 ns of
t_access_ss_cold, as in run Y5.
