Next write on WBL 0.15 ns after the old wordline fell at ff
===========================================================

The first cut of the write phase that starts after the rising edge had no
delay buffer in its timer. Its ``wtiming`` bench, run through
``signoff sim`` outside CI on the schematic, gave a release lead of
0.149 ns at ff, 1.95 V and 85 C and 0.237 ns at ff and 1.5 V, against the
row's 0.1 ns. The data flops were not the cause: the drivers released WBL
well before new data left the flops, and the bit lines moved only when the
next write's drivers turned on.

Cause
-----

WWL falls slowly behind WPH. The row NAND pulls its output up through a
0.42 um PMOS into the gates of the 3 um and 1 um wordline driver, so WWL
crossed half supply 0.4 ns after WPH fell at ff and 0.9 ns after at ss.
At ff the timer fired only 0.5 ns after the edge, so the next write's
drivers came on barely after the old row's wordline was down.

Fix
---

A ``clkdlybuf4s25_1`` was put after the timer's XOR. It delays only the
start of the pulse, so the end at the rising edge is unchanged, and it
scales with the rest of the kit cells on VDDV. The lead at ff and the
width at snfp with it are given in ``doc/write_timing.rst``. A faster
wordline fall would need a wider PMOS in ``ammportfile_wldrv``, which the
read decoder shares, so it was left for the decoder's own review.
