Write of one too slow for the macro's pulse at snfp
===================================================

The first cell met the write-one goal only as a DC margin, with WWL held
high for as long as the cell needed. Judged within the macro's own WWL
pulse (4.7 ns at 50 % at snfp, 1.5 V, -40 C) and with VDDV 38 mV low, its
margin was 43 mV mean and 14.4 mV sigma, so mean less 5 sigma was -29 mV.

Cause
-----

A one written through NA lifts Q only a little above the trip of the
Q-to-QB inverter. QB then falls through N1 at a small gate overdrive, while
P1 (fast at snfp) holds it up and the gate of the long N2 and the read
inverter load it. The time to flip grows without bound as the overdrive
shrinks, so a cell with 170 mV of DC margin needed WWL within about 50 mV
of VDDV to flip inside 4.7 ns.

Attempts
--------

Each attempt below was a one-column transient of the schematic at snfp
(the deck of benches/write1.sp, run outside CI as sizing runs WS1 at nominal
mismatch and WS2 with 40 fixed seeds), with VDDV 38 mV low. The margin is
VDDV less the lowest WWL level that leaves the cell holding a one.

The first table changes one size at a time from the first cell, at nominal
mismatch (run WS1).

=====================================  ===============  ===============
Change from the first cell             4.7 ns (mV)      7 ns (mV)
=====================================  ===============  ===============
none                                   41.7             64.5
P1 length 0.35 to 0.5 um               38.2
N2 length 3 to 4 um                    38.2
N2 length 3 to 2 um                                     61.0
N2 length 3 to 1.5 um                                   55.8
P1 length 0.35 to 0.25 um                               64.5
P2 length 0.5 to 0.15 um                                73.3
N1 width 3 to 4 um                                      82.1
NA width 2 to 3 um                                      85.6
=====================================  ===============  ===============

A longer pulse alone gains slowly, and a weaker P1 or N2 gains nothing,
because both add gate load to the nodes that must move. A wider N1 pulls QB
down harder at the same overdrive, a wider NA lifts Q further past the
trip, and a short P2 finishes the flip once QB starts to fall. The second
table combines them (run WS1).

=====================================  ===============  ===============
NA, N1 width and P2 length (um)        4.7 ns (mV)      7 ns (mV)
=====================================  ===============  ===============
3, 4, 0.5                                               103.2
3, 4, 0.15                                              113.8
3, 5, 0.15                             99.7
4, 4, 0.15                             110.2            133.1
4, 5, 0.15                             120.8            143.7
=====================================  ===============  ===============

Fix
---

NA is 4 um and N1 5 um, and the write pulse opens once the write address
has settled and closes at the next edge (``doc/write_timing.rst``), 8.5 ns
at snfp. A short P2 was tried as well and taken back: with NA 4 um, N1 5 um
and P2 0.42/0.15 the margin was 145.3 mV mean and 10.4 mV sigma within 7 ns
(run WS2), but a written zero then fights P2 until QB rises, and active
power at tt rose from 0.52 mW to 0.66 mW in the first clean-clone CI run of
that cell. With P2 back at 0.42/0.5 the margin at nominal mismatch within
the 8.4 ns pulse and 45 mV of droop is 138.4 mV against 147.2 mV with the
short P2 (run WS1), and the write of zero takes 1.35 ns against 1.60 ns.

The side effects of the cell with the short P2, from run WS1 at nominal
mismatch, are listed below. The final cell's 200-sample figures are those
of the sign-off run in README.md.

=====================================  ===============  ===============
Figure                                 first cell       NA 4, N1 5, P2 0.15
=====================================  ===============  ===============
hold margin, fnsp, 1.5 V (V)           0.374            0.352
hold margin, ff, 1.5 V (V)             0.408            0.357
cell leakage holding zero, ff (nA)     12.4             5.7
write of zero at snfp (ns)             1.10             1.56
=====================================  ===============  ===============

The leakage was taken at 1.95 V and 85 C with WBL at mid-supply. The wider
N1 pulls a zero lower, so the cell leaks less than before even though its
low-Vt devices are wider. The write of zero is the time from WWL rising to
QB past mid-supply within the 4.7 ns pulse. The hold margin's Q-low lobe
shrinks with the lower trip, and stays far above the 0.15 V goal.
