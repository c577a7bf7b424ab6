VDDV droop over its bound with a read beside the write
======================================================

The ``wtiming`` bench held the read port on one row, so no RBL, receiver or
RDATA switched while a written row's WWL was high, and it gave 36.2 mV of
droop at snfp (run WD8 of ``doc/write_timing.rst``). Once the read moves
between a row of ones and a row of zeros at every write edge, the same
circuit gives 50.2 mV at snfp (run WD15), against the 45 mV at which the
write-one margin is searched (row wtiming_droop). With RADDR changing 1 ns
after the edge, as a host flop launches it, the droop is 54.1 mV (run
WD20). All three runs simulate the extracted compact array with the
schematic periphery.

Cause
-----

At the edge that ends one write, the next cycle's read of a row of ones
raises all 16 RBL together from VDDV through the cells' read inverters,
1.1 ns to 1.5 ns after CLK at snfp. The written row's WWL falls slowest at
snfp, and crosses half of VDDV 1.24 ns after CLK, in the middle of that
charge, so VDDV dips 54.8 mV below VDD just after the write has ended and
50.2 mV while WWL is still above half. The read's flops and row drivers add
10 mV to the dip at the clock edge itself.

Fix
---

The header's 20 segments are 10 um wide in place of 6 um, and the bench
changes RADDR 1 ns after the edge, as a host flop launches it. The droop at
snfp is then 38.9 mV (run WH1, extracted compact array with the schematic
periphery), and the write-one margin is still searched at 45 mV, where its
goal is 0.091 V (run WD24). Segments of 8 um gave 45.7 mV (run WD23) and of
12 um 32.8 mV (run WH2), both in copies of the deck run by ngspice alone.
The wider header leaks about two thirds more in power-down, which the
power-down current row covers.

Searching the write-one margin at 55 mV, which covers both launches of
RADDR, was also checked. It gives a goal of 0.080 V (mean 0.1283 V, sigma
9.6 mV over 200 samples, run WD25) against 0.091 V at 45 mV (run WD24), but
it would have moved the droop row's bound with it, so it was not adopted.
Ending the write earlier would cut the pulse, which has about 0.1 ns of
margin at snfp, so no change of the write's timing was tried.
