Compact array held back by the march's CPU time
===============================================

A compact array was drawn and signed off alone, but it does not replace
the earlier array in the macro yet. Its commits, 18ae8a6 to a549ea6, hold
the cell, its benches, documents and runs, and were reverted before this
landing.

The compact bitcell is drawn like a standard cell from the kit's layers:
N1, NA and PR in two fingers each, N2 on its side with its source shared
with the mirrored row, and Q, QB and RD in li between the NMOS and PMOS
rows. It measures 4.69 by 4.96 um, and the array with its dummy ring and
tap columns 32.4 um2 a bit against 96.1 um2, about 55 um2 for a placed
array of sky130_fd_sc_hd flip-flops and about 38 um2 for the DFFRAM macro
of 512 bytes. Its own sign-off passed (run L5: clean in the kit's KLayout
deck and Magic's full rules, LVS match, RBL ceiling 1.036 V at ss, the
missing tap column caught; every figure from the extracted layout). In the
macro, access beside a write of another row was at most 4.098 ns (fnsp,
-40 C) against 4.243 ns, on the extracted array with the schematic
periphery, the write-one goal 0.091 V against 0.089 V on the schematic cell
with the compact array's extracted WBL wiring, and the hold margins of the
schematic cell unchanged (run C14). Active power on the extracted array
fell from 0.925 mW to 0.821 mW (run Y1). The earlier runs named here are
C12 and the others of README.md, section 4.

Cause
-----

The reverted commits also hold two earlier failures of this array, each
with its note: the cell first drawn at twice its size, because Magic's box
takes lambda, which the extraction's match caught
(``doc/failures/layout-compact-scale.rst``), and the fingers and couplings
below (``doc/failures/extracted-fingers.rst``).

Magic gives each finger of the compact cell as a transistor of its own,
and the compact cell couples the latch nodes of neighbouring cells through
li near its edge (0.15 fF) and the wordlines and VDDV to the latch nodes
under them (0.1 fF to 0.25 fF). The march's Newton iterations for each time
point rose two- to threefold, and by how much changed from corner to
corner with small changes of the netlist. With the fingers merged (run
C13) the marches at tt, ss, ff and snfp had run 63 minutes each when the
run was stopped, while fnsp ended in 826 s of CPU. With the couplings
between different cells' latch nodes also grounded (run C14), tt ended in
1,525 s and fnsp in 2,471 s, against about 945 s for a march of run C12,
and ss, ff and snfp had run more than 50 minutes. On the first 80 ns of
the march at tt and 27 C, C13's netlist took 14,470 iterations, 4,813 with
every coupling grounded and 4,861 on the earlier array. With the cold march
at ff and the faults after the marches, a whole run would come near or past
CI's 120 minutes, and a march near its own 90-minute time-out.

With ngspice's default solver, Sparse 1.3, in place of KLU, the first
80 ns of the march took 4,841 iterations on C13's netlist at tt and 4,818
on C14's at ss, against 14,470 and 6,422 with KLU and 4,925 for the
earlier array at ss with KLU (run Y7, each alone in a folder of its own).
The slow convergence therefore comes from KLU's solves on the compact
array's matrix, not from the circuit. Sparse 1.3 took 2.5 times KLU's CPU
for each iteration.

Fix
---

None yet. The compact array waits until the macro decks solve its
extraction in as few iterations as the earlier array's at every corner,
within CI's time, before it replaces the earlier array.
