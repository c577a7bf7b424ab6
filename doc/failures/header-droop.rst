Header drop over its bound at snfp
==================================

The first clean-clone CI run of the final write pulse (run C3 of ``doc/run_log.rst``)
measured 45.4 mV of VDDV droop at snfp during a write, against the 45 mV at
which the write-one margin is searched (row wtiming_droop).

Cause
-----

With the Q pull-up back at 0.42/0.5, the write draws its current in a
sharper dip at the clock edges, and 20 segments of 5 um left no room.

Fix
---

Each of the 20 high-Vt segments is 6 um wide. wtiming at snfp then gives
39.4 mV, and the power-down current at ff stays at 0.77 uA (run W5 of
README.md).
