Compact array's marches slowed by KLU's pivots
==============================================

The compact array was held back from one landing because the marches on
its extraction took far more CPU than on the earlier array. With the
fingers of each device merged (run C13) the marches at tt, ss, ff and snfp
had run 63 minutes each when the run was stopped, while fnsp ended in 826 s
of CPU. With the couplings between different cells' latch nodes also
grounded (run C14), tt ended in 1,525 s and fnsp in 2,471 s, against about
945 s for a march of run C12 on the earlier array, and ss, ff and snfp had
run more than 50 minutes. The commits of the compact array, 18ae8a6 to
a549ea6, were reverted and applied again once the cause was found. The
earlier failures of this array have their own notes: the cell first drawn
at twice its size (``doc/failures/layout-compact-scale.rst``) and the
fingers and couplings of its extraction
(``doc/failures/extracted-fingers.rst``).

Cause
-----

On the first 80 ns of the march at tt and 27 C, C13's netlist took 14,470
Newton iterations with KLU and 4,841 with Sparse 1.3, and at ss and -40 C
C14's netlist took 6,422 against 4,818, while the earlier array took 4,925
with KLU (run Y7, each alone in a folder of its own). The circuit was not
the cause; KLU's solves on the compact array's matrix were.

ngspice orders and pivots the matrix at the first time step and then only
refactors it with the same pivots, unless a pivot turns zero. KLU takes a
diagonal pivot when it is at least the pivot tolerance times the largest
entry of its column, and ngspice passes its relative pivot tolerance,
1e-3 by default, as that bound. A pivot accepted at one thousandth of its
column at the first step, with a step of a few picoseconds, can become far
too small later in the run, and the solves then carry an error that Newton
has to work off. The likely source, not traced entry by entry in the
matrix, is the latch nodes' columns, where the cells' transconductances
grow against diagonals that the capacitors dominate at the first step;
the least capacitance on a node of the simulated array is 0.95 fF on the
compact array against 1.27 fF on the earlier one. Sparse 1.3 is given the same tolerance but chose
pivots that held; why was not examined.

Fix
---

Every macro deck passes ``pivrel=0.1`` with ``klu``. On the first 80 ns
of the march, with the couplings of the extraction kept as they are, KLU
took 4,841 iterations at tt and 27 C and 4,173 at fnsp and 85 C with a
tolerance of 0.1 or 0.5, against 14,470 and 4,337 with the default, and
4,839 at ss and -40 C with 0.5, against 5,716 with the default: the counts
of Sparse 1.3 at ss and tt, in 123 s to 142 s of CPU against 262 s for
Sparse 1.3 at ss (run Y8). A tolerance of 1e-6 stopped with a time step
too small. The whole marches on the compact array then took 705 s at tt
and 27 C, 760 s at tt and -40 C, 608 s at ff and 85 C, 854 s at ff and
-40 C, and 677 s and 614 s at snfp at both ends, each with no error (run
Y8, ``signoff sim signoff/ammportfile.toml march --corner C``), against
about 945 s for a march on the earlier array in run C12. In the first
whole run on the compact array, run C15, the simulations took 12,266 s of
CPU against 16,125 s in run C12, and every access figure on the extracted
array was that of runs
Y3 and C14 to the printed digit, so the tolerance moved none.
