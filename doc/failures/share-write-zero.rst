Write of zero too slow behind the bit line share
================================================

With the share of run P12 of ``doc/active_power.rst`` the write drivers
turned on 0.28 ns after the new WWL crossed half supply at snfp. The
write-one bench, with its drivers moved to match, gave a write of zero of
2.38 ns in sample 112 of 200 at snfp, over the 2.35 ns row (write0_time).

Cause
-----

The share holds the drivers off for a delay cell's time after the write
phase opens, while WPH opens the decoders at once. At snfp the share and
the gate that waits for it took 1.2 ns, so the drivers came about 1.15 ns
later relative to WWL than without the share, and a cell being written to
zero waited that long for its bit line.

Fix
---

The share is set by a clkdlybuf4s25_1 and a dlymetal6s2s_1 in place of the
clkdlybuf4s50_1 (run P13). The drivers then turn on 0.03 ns after WWL at
snfp, and the write of zero takes at most 2.14 ns in 200 samples. The
share saves less (17 uW against 47 uW), and the attempt was not adopted.
