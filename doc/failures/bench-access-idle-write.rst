Access timed with the write port idle
=====================================

The access bench held WE low, so every clock-to-RDATA figure came from a
cycle that the product never runs. With row 0 written with the inverse of
its word at the timed edge, every WBL and every cell of that row flipping,
access at ss and -40 C took 4.957 ns against 4.474 ns with the write port
idle (both on the extracted array, ``signoff sim`` of ``access`` at ss and
-40 C, nominal mismatch, runs A1 and A0 of ``doc/run_log.rst``, section 1).

Cause
-----

The write's drivers, decoder and pulse draw VDDV down while RWL, the read
inverters and the receivers, all on VDDV, are moving. The read clock to
RWL took 1.869 ns against 1.809 ns, RWL to the receiver trip 1.613 ns
against 1.419 ns and the trip to RDATA 1.475 ns against 1.246 ns, so the
read of one lost 0.48 ns, most of it on the slow top of the weak high.

Fix
---

The access bench writes row 0 in the cycles of both of its reads, 0x5555
at the untimed edge to set the bit lines and 0xAAAA at the timed edge, and
counts the bits of row 0 that miss 0xAAAA at its end. A count other than
zero fails the run. The locked access rows are judged on this bench at
every corner and both temperature ends.
