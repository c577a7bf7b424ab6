Model Vmin below the supply of a read
=====================================

The model bench printed a supply for one failing bit in a million of
1.395 V at ss (run C7 of ``doc/run_log.rst``), which met the stretch goal of 1.4 V by
5 mV. At that supply the model's own access fit gives a read of one of
about 20 ns, so a nominal bit could not be read within the 10 ns cycle.

Cause
-----

The bit-failure probability counted only the write-one, hold and DC read
headroom margins. The DC headroom judges the level that RBL reaches with no
limit on time, while the read of one at ss and snfp slows without bound as
the supply nears the stop of its last stage (fitted at 1.385 V at ss and
1.336 V at snfp). Between 1.5 V and that stop the read misses the cycle
long before any DC margin fails.

Fix
---

A bit now fails when any of its operations fails in the cycle: the write
of a one within the pulse, the hold in power-down, and the read of a zero
and of a one with RDATA valid within 10 ns of the edge. The read terms come
from a read time deck with mismatch at each fitted supply
(``benches/model/readtime.sp``) and the model's clock-to-RWL, as described
in ``doc/model.rst``, section 1.3. The DC headroom is no longer a term of
the model and stays a row of its own bench.
