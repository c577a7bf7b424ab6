Write-one margin below zero at snfp
===================================

The first bitcell had a standard-Vt QB pull-down of 0.42 um and high-Vt
pull-ups of minimum length. In one-cell DC sweeps of the schematic at snfp,
1.5 V and -40 C, run outside CI while sizing, its write-one margin came out
between -0.65 V and -0.26 V over the sizes tried, so no WWL up to VDD could
write a one.

Cause
-----

A one written through one NMOS reaches only WWL less the access device's
body-affected threshold, about 0.7 V at snfp and -40 C. The Q-to-QB
inverter tripped at 0.72 V to 0.77 V there in the same sweeps, above what the access device
can deliver, and the long Q-side pull-down took a further share.

Fix
---

The Q-to-QB inverter was skewed low with a wide low-Vt pull-down (3 um)
against a weak high-Vt pull-up, the access device was made low-Vt and 2 um
wide, and the Q-side pull-down was lengthened to 3 um. The QB-to-Q
inverter keeps a standard-Vt pull-up, so it trips high and the hold
butterfly stays balanced. The schematic's margin at snfp is in the results
table of README.md.
