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
``scripts/gen_netlists.py`` exactly as drawn. It is flat: each cell is
expanded from the netlisted bitcell, and its inner nets are named as the
extraction names them (``xr15c0_q``, ``xr15c0_qb``, ``xr15c0_rd``).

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

The sizes below come from the drawn layout of run L4, ``make layout`` on
commit cf57646, with the write devices of the cell that writes a one
within its pulse (NA 4 um, N1 5 um) and the read devices of section 6.2. The array area divided by its 256 bits is
compared with a flip-flop array of sky130_fd_sc_hd cells, which takes about
55 um2 a bit when placed.

==============================  ===================
Quantity                        Value
==============================  ===================
Cell                            6.94 x 10.25 um
Array with dummies and taps     133.32 x 184.50 um
Area per bit                    96.1 um2
Flip-flop array, per bit        about 55 um2
==============================  ===================

The drawn array takes about 1.75 times the area of a flip-flop array. The
read inverter pull-up (1.26 um) sets the height of the PMOS band, and the
NMOS band is as tall as N2 on its side (3.6 um). Two fingers for the wide
devices, with N2 folded into the gap between the bands, are the next steps
to a smaller cell.

The script was also run with every width and length of the bitcell scaled
by 1.5 and by 0.5 (at least the kit's minimum), and with widths and lengths
scaled apart (1.5 and 0.7, 0.7 and 1.5). All four arrays were clean in DRC
and matched in LVS through ``signoff run --only drc,lvs``. That was done on
an earlier cell, whose arrays gave 59.5 to 113.9 um2 a bit.

4. Extracted wiring
===================

The capacitances below are the sums of every capacitor that Magic extracts
on each line, couplings to the cells' inner nets included, averaged over
the 16 lines of each kind (``signoff extract signoff/array.toml`` on the
commit of run L3, parasitics "c"). The junctions and gates of the cells on
a line are in the device models. The array before the read devices were
widened (commit a434666) is given by the same sum for comparison, with the
estimates that the schematic carried before the macro took the drawn array.

======  ========  =======  =======  ==============================================
Line    Estimate  Before   After    Largest parts, after
======  ========  =======  =======  ==============================================
WBL     13 fF     30.5 fF  30.9 fF  8.0 fF to VSS, 6.3 fF to the next WBL, 8.0 fF to the straps of VDD and VDDV
RBL     13 fF     29.7 fF  32.2 fF  22.6 fF to VSS, mostly the shields, 1.6 fF to the RBL of the mirrored column
WWL     20 fF     23.0 fF  22.9 fF  9.9 fF to the RWL of its row, 7.7 fF to VSS
RWL     20 fF     28.7 fF  29.0 fF  16.8 fF to VSS, 9.9 fF to the WWL of its row
======  ========  =======  =======  ==============================================

The same sums on the drawn array of run L4 (section 3), whose cell is
wider for the write of one, are 30.9 fF (WBL), 32.2 fF (RBL), 23.7 fF (WWL)
and 30.2 fF (RWL). The write-one bench loads WBL with the 30.9 fF, every
coupling taken to ground.

Every line is loaded more than estimated, and the taller cell lengthens
the bit lines. Without the shield between the paired RBL tracks,
an earlier drawing of the array had 10.4 fF between them, so a falling RBL
pulled its neighbour at its weak high. The shield trades that for load to
VSS. The WWL and RWL of a row run side by side on metal1, so a rising RWL
lifts the WWL of its row, which its driver holds low.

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

The results of run L3 are given below. Run L3 is ``signoff run
signoff/array.toml`` on commit 28a20d4, on one core beside other work, and
took 64 s of CPU (1.65 GB at most). The extracted wiring of the whole
array (``ammportfile_array.wiring_fF``) is 4,606 fF. Every
figure comes from the extracted layout.

================================  ===============  ==============================
Check                             Limit            Result
================================  ===============  ==============================
DRC, KLayout and Magic full       0 errors         0
LVS                               match            match, 2,592 devices
RBL ceiling, tt                   at least 0.84 V  1.450 V
RBL ceiling, ss                   at least 0.84 V  1.036 V
RBL ceiling, ff                   at least 0.84 V  1.557 V
Missing tap column                DRC fails        caught
================================  ===============  ==============================

6. In the macro
===============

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
and run C1 of README.md gave 0.374 V on an earlier cell. The write-one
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

Run C4 of ``README.md`` is the clean-clone CI run of commit cf57646, with
both failures of run I1 mended. Every macro bench simulated the extracted
array, every row of the specification that is built was met but active
power, and its figures are those of the README's results.
