Extracted macro runs three times slower
=======================================

With the extracted array in place of its schematic, a macro transient took
about three times the CPU of the same run on the schematic (305 s against
about 100 s for access at ss), which would take the sign-off past its
budget of 9,000 s.

Cause
-----

The number of time points and iterations was the same. Magic couples every
line of the array to every cell it crosses, through about 7,000 capacitors
of a few aF each, and these tie the bit lines, the wordlines and the cells
into one block. The sparse solver's matrix grew from 19,779 to 72,311
entries after fill-in, and its factorisation took seven times as long
(runs D1 and D2 of ``doc/array_layout.rst``, section 6.1).

Fix
---

``scripts/reduce_coupling.py`` moves every coupling under 0.1 fF to ground
at both of its ends, and the macro benches simulate that netlist through
the array's ``extracted`` key. Access at ss and -40 C moved by 1.5 ps and
its run took 108 s of CPU.

The first attempt to bring the extracted array into the macro stopped on
".ic syntax error", because the benches reached the latches through the
array's instances (``xarray.xr15c0.q``), which the flat extraction does not
have. The array's schematic is now typed out flat with the extraction's
net names, so one ``.ic`` name serves both.
