Write of zero lost at typical
=============================

The first whole-macro march at tt, 1.8 V, on the schematic and run outside
CI before the first commit of the cell sizes below, read back 372 wrong
bits in 64 cycles. In the waveforms a cell written to zero had Q at 0.11 V while WWL
was high, and Q returned to VDD once WWL fell.

Cause
-----

To push the write-one margin, QB's pull-up had been made 4 um long and the
Q-side pull-down 8 um long. Writing a zero needs QB to rise past the trip
of the QB-to-Q inverter, which sits high by design. The long pull-up could
give only a few microamperes into QB, which carried the 3.4 um2 gate of the
long pull-down, so QB needed well over the 4 ns of the write phase.

Fix
---

QB's pull-up was shortened to 0.35 um and the Q-side pull-down to 3 um,
which cuts the gate load on QB by more than half, and the lost write-one
margin was bought back with a low-Vt QB pull-down. In a one-cell transient of
the schematic with a 3 ns wordline pulse, run outside CI while sizing, QB
now crosses mid-supply 1.2 ns after WWL rises at sf and -40 C, the slowest
case for this path. The cell sizes were
chosen from DC sweeps of write-one margin at snfp and hold margin at ff,
together with that transient.
