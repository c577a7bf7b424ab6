Compact array's extraction slows the macro runs
===============================================

On the first extraction of the compact array, a march at tt took more than
41 minutes of CPU for each temperature where the earlier array had taken
about 17, and power at tt took 960 s against 548 s in run C12.

Cause
-----

The compact cell draws N1, NA and PR in two fingers each. Magic gives every
finger as a transistor of its own, so the macro simulated 3,564 array
transistors in place of 2,592, and the device load dominates a macro
run's time. The fingered netlist also converged poorly. On the first
40 ns of the march at tt and 27 C it took 2,402 Newton iterations, and
9,160 once the bit lines' couplings to the wordlines were grounded, against
2,320 for the same netlist with its fingers merged.

Fix
---

``scripts/reduce_coupling.py`` merges the fingers of each device, which
join the same nets with the same model and length, into the device of the
schematic, adding their widths and their junction areas and perimeters on
each net. Access at ss and fnsp, -40 C, moved by 3 ps and 9 ps (3.03636 ns
and 4.09836 ns), and an access run took 114 s to 129 s of CPU against 138 s
to 214 s with the fingers.

Couplings between neighbouring cells
------------------------------------

With the fingers merged, run C13 still stalled. Its marches at tt, ss, ff
and snfp had run 63 minutes each against the march's 90-minute time-out,
while the one at fnsp ended in 826 s, and the run was stopped. On the
first 80 ns of the march at tt and 27 C the compact array took 14,470
Newton iterations for 938 time points, against 4,861 for 810 on the
earlier array (run Y6). Grounding every coupling brought it back to 4,813,
and grounding only the 176 couplings between inner nets of different cells
to 5,170, while grounding the wordlines' couplings to the cells or VDDV's
did not help. The compact cell runs Q in li close to the cell's edge, so
the Q nodes of neighbouring cells couple by 0.15 fF.

Commit 0d537ec therefore moved to ground every coupling between two inner
nets that no transistor joins, 72 capacitors in the compact array, and the
same 80 ns took 5,159 iterations. That was not the cause, and the marches
of run C14 on that netlist were still two to three times slower than on
the earlier array. The cause was KLU's pivot tolerance, which kept pivots
that fit only the first time step (``doc/failures/compact-array-march-cpu.rst``).
With a tolerance of 0.1 the couplings stay in the netlist as extracted,
and ``scripts/reduce_coupling.py`` grounds only those under 0.1 fF again.
