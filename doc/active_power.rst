============
Active power
============

1. Result
=========

Active power is measured by ``power`` at tt, 1.8 V and 27 C, with a write
and a read of different rows every cycle at 100 MHz and the checkerboard
and its inverse alternating, averaged over 20 cycles after five of warm-up.
The specification allows 0.4 mW. The schematic with estimated wire loads
gives 0.522 mW in run C1 of README.md, section 4, so the row stands in
``signoff/pending``.

2. Consumers
============

The supply was split by block in a copy of the macro top with a zero-volt
source in each block's supply, over five cycles (45 ns to 95 ns) of the
same traffic, after the second attempt below. The table gives the mean
power of each block.

================================  ==========
Block                             Power (uW)
================================  ==========
Write drivers and WBL             163
Data, WE and address flops        97
Latches on VDD                    62
Read decoder and its flops        46
Array read inverters and RBL      46
Read receivers                    47
Write decoder and WWL             43
Isolation stage and RDATA         35
Write phase gate and buffer       23
Clock buffers                     20
Always-on cells                   3
Total                             584
================================  ==========

The write bit lines dominate. Every WBL swings once a cycle in this
traffic, and each carries 16 access drains, their gate overlap and the
selected cell's storage node. Without the write drivers the rest alone
comes to 0.42 mW.

3. Attempts
===========

The attempts so far, with the run that gave each figure, are listed below.

==  ==========================================================  ==========  =====================================
No  Change                                                      Power (mW)  Run
==  ==========================================================  ==========  =====================================
1   First cut                                                   0.628       ``signoff sim ... power --corner tt``
2   Q pull-up 0.5 um long, bit-line contacts shared with the    0.584       split copy above, 45 ns to 95 ns
    mirrored row, high-Vt receiver pull-up
3   Write access device 2 um instead of 3.5 um                  0.522       run C1, ``power`` at tt
==  ==========================================================  ==========  =====================================

The second attempt cut the latch's fight on a write of zero and the
receiver's crowbar current while RBL sits at its weak high. The third cut
the WBL capacitance, and the write-one margin at snfp fell from 0.208 V to
0.170 V in a one-cell DC sweep of the schematic run outside CI, still far
above five sigma (run C1 gives a mean of 0.170 V and a sigma of 13 mV).

4. Next steps
=============

Further savings must come from the write bit lines. A write driver that
leaves WBL alone when the column's data does not change would not help
this traffic, which changes every bit each cycle. Shorter bit lines from
the drawn array and a smaller access device together with a lower trip on
the Q side are the candidates.

5. Cost of the write of one within the pulse
============================================

The write of one within the macro's own pulse needed a wider access
device again (NA 4 um) and a wider QB pull-down (N1 5 um), see
``doc/failures/write-one-within-pulse.rst``. Both add to the charge that
every write moves, and the longer write pulse adds a little, so active
power rose as listed below. A short Q pull-up (0.42/0.15) was tried with
them and taken back, because a written zero fights it until QB rises.

==  ==========================================================  ==========  =====================================
#   Cell and write phase                                        p_active    Run
==  ==========================================================  ==========  =====================================
3   NA 2 um, N1 3 um, P2 0.42/0.5, low-phase write              0.522       run C1, ``power`` at tt
4   NA 4 um, N1 5 um, P2 0.42/0.15, self-timed pulse            0.660       run C2, ``power`` at tt
5   NA 4 um, N1 5 um, P2 0.42/0.5, self-timed pulse             0.625       run C3, ``power`` at tt
==  ==========================================================  ==========  =====================================

The row was already unmet, and the write-one goal takes precedence. The
cell's write devices are now the largest single lever on active power, so
a change of write scheme (for example a write assist that lets NA shrink)
is the candidate for the next attempt.

6. With the extracted array
===========================

The drawn array replaces the estimated wire loads with its extracted
wiring and adds the junctions of the cells as drawn, and the read path was
widened for those loads (``doc/array_layout.rst``, section 6.2). Every
figure below is ``power`` at tt with the extracted array and the schematic
periphery.

==  ==========================================================  ==========  =====================================
#   Cell, read path and bench                                   p_active    Run
==  ==========================================================  ==========  =====================================
6   row 5 cell, first read path                                 0.826       run P1 of ``doc/array_layout.rst``
7   row 5 cell, resized read path                               0.875       run P3 of ``doc/array_layout.rst``
8   as row 7, header segments 6 um, dummy rows set              0.848       run I1 of ``doc/array_layout.rst``
==  ==========================================================  ==========  =====================================

The extracted bit lines and wordlines carry about twice the estimated
wiring (WBL 24.4 fF against 13 fF), so the write bit lines, which swing
fully on every bit of every write, take most of the increase. Row 8 is
lower than row 7 for reasons that were not isolated; the two runs differ in
the header, the dummy rows' state and the machine's load.
