============
Active power
============

1. Result
=========

Active power is measured by ``power`` at tt, 1.8 V and 27 C, with a write
and a read of different rows every cycle at 100 MHz and the checkerboard
and its inverse alternating, averaged over 20 cycles after five of warm-up.
The specification allows 0.4 mW. The schematic with estimated wire loads
gave 0.522 mW in run C1 of ``doc/run_log.rst``, section 1, the first extracted array
gave 0.848 mW in run C4 and 0.925 mW in run C12 once the input delay cells
and the read path's mending were added, and the compact array gave
0.823 mW in run C15 (0.821 mW in run Y1). The stronger receiver pull-up
and the wider header gave 0.835 mW in run X3, and the cell with N1 at
L 0.35 um and NA in fingers of 2.5 um gives 0.892 mW in run T2H, so the row
stands in ``signoff/pending``. Section 10
shows why the limit is out of reach for this cell and these bit lines, and
section 11 gives the compact array's figures.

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

7. Consumers with the extracted array
=====================================

The supply was split again on the extracted array, in a copy of the macro
top (``benches/power_split_top.spice``) with a zero-volt source in the
supply of each block, under the power traffic and over the same 20 cycles
as ``power`` (``benches/power_split.sp``). Each block's current is taken
at VDD, so the header's drop is charged to the blocks on VDDV. The table
gives the mean power of each block. The blocks add up to the macro's
0.847 mW, and the wells draw under 0.1 uW.

====================================================  ==========  ===========
Block                                                 Power (uW)  Energy (pJ)
====================================================  ==========  ===========
Write drivers and WBL (VDDV)                          272.8       2.73
Array read inverters and RBL (VDDV)                   106.5       1.07
Read receivers and half keepers (VDDV)                85.9        0.86
Latches (VDD)                                         84.3        0.84
Data flops, 16 dfxbp_1                                82.6        0.83
Read predecoders, their 8 flops and RWL               52.8        0.53
Write decoder and WWL                                 47.3        0.47
Write phase timer and gate                            39.3        0.39
Isolation NOR and RDATA (VDD)                         37.0        0.37
Clock buffers                                         21.6        0.22
WE and WADDR flops                                    14.1        0.14
Always-on cells                                       3.1         0.03
Total                                                 847.3       8.47
====================================================  ==========  ===========

The energy is per 10 ns cycle. The write takes 0.54 mW, the read 0.28 mW,
and the clock buffers and always-on cells the rest. Each write driver
draws 171 fJ a cycle, which is the charge of about 105 fF swung once every
two cycles. The figures come from run P10,
``signoff sim tests/long/ammportfile_power.toml power_split --corner tt -j 1
--out build/signoff/p10-split`` on commit 52f6a82, whose design is that of
run C4, with the extracted array and the schematic periphery (470 s of
CPU).

8. Candidate schemes
====================

Three changes of scheme were estimated before any was built, each from the
extracted loads. The column model ``benches/wbl_charge.sp`` writes two
neighbouring columns with opposite data every cycle. Each column has the
schematic driver and cell, the 30.9 fF of extracted WBL wiring (6.3 fF of
it between the two lines) and the drains of the other rows' access
devices. With the present driver it draws 165 fJ a column and cycle from
VDDV, against the 171 fJ measured in the macro, and the written cell draws
47 fJ from VDD. The figures below are run P14, ``signoff sim
tests/long/ammportfile_power.toml wbl_charge --corner tt -j 1`` with the
parameters named, on commit 06f036c. The model carries the 2 um switch of
section 9 itself.

The estimates are listed below, as changes of active power at tt.

=========================================  ============  ===============================================================
Scheme                                     Estimate      Source
=========================================  ============  ===============================================================
WBL share before the drivers turn on       -66 uW        column model, tshare = 0.35n, less 0.21 pJ for the switch gates
Kit pulsed latches for the 21 write flops  under -10 uW  Liberty internal energy of dfxtp_1 and dlxtp_1
NA 2 um instead of 4 um, with an assist    -62 uW        column model, wrows = 34, and 56 fF less on each WWL
=========================================  ============  ===============================================================

The share shorts every WBL to a common rail through a 2 um NMOS switch
before the drivers turn on, so the lines that fall hand charge to the lines
that rise. In the column model the drivers draw 121.7, 109.2 and 102.1 fJ
for shares of 0.2, 0.35 and 0.5 ns, and the cell 0.5 to 4.6 fJ more,
because it is written from the shared level. The 16 switch gates and the
rail's wire, about 66 fF, are charged once a cycle. When a word with as
many ones as zeros repeats the bits of the last one (``flip = 0``) the
share costs energy instead, 58 fJ a column and cycle, because every line is
pulled to the shared level and driven back.

The kit's latch saves little over its flop. At tt, 25 C and 1.80 V the
Liberty gives 0.0178 pJ and 0.0227 pJ for the rising and falling clock of
dfxtp_1 with no change at Q, and 0.0100 pJ and 0.0172 pJ for the gate of
dlxtp_1, while a change at Q costs about 0.019 pJ in both. A flop whose data
toggles then takes about 0.044 pJ a cycle and the latch 0.041 pJ, before the
pulse generator. The inputs also change 0.9 ns after CLK in the benches,
and a pulsed latch would have to close within that time at every corner,
which was not checked.

Halving the access device takes 27.7 fJ a column off the drivers in the
column model and about 56 fF of gate off each WWL (oxide and overlap of 16
devices, estimated). It needs a write assist to keep the write-one goal,
the array redrawn and the goal shown again by Monte Carlo, and it was not
built. The share was built, because it changes only the periphery.

9. Write bit line share
=======================

9.1 Design
----------

Each write driver contains a share switch (NSH, 2/0.15 NMOS) from its WBL
to the share rail WSH, which is common to the 16 columns and carries
10 fF of estimated wire, as does SH. SH is high for a delay cell's time
after the write phase opens, and the drivers' enable WEN rises only after
SH has fallen. WPH still opens the decoders as before, so the WWL pulse is
unchanged and the drivers turn on after the new WWL has started to rise.
WEN falls with wph_raw through two stages, as WPH does, so the drivers
still let go of WBL before new data leaves the flops. The phase gate is an
and3_2 instead of an and3_1 to carry the added load on wph_raw. The control
cells of the last attempt are listed below. The share was taken out again
after the attempts, so the design on this branch is that of run C4.

==========  ==================================  ================================================
Net         Cells (sky130_fd_sc_hd)             Function
==========  ==================================  ================================================
wph_late    clkdlybuf4s25_1, dlymetal6s2s_1     wph_raw delayed, sets the length of the share
share_n     inv_1, nand2_1                      low while wph_raw is high and wph_late is not
SH          inv_4                               gate of the 16 share switches
WEN         and3_4                              wph_raw, wph_late and share_n, enables the drivers
==========  ==================================  ================================================

9.2 Attempts
------------

Each attempt was measured with ``signoff sim signoff/ammportfile.toml power
--corner tt -j 1`` on the extracted array and the schematic periphery. The
control timing is from ``benches/share_ctl.sp`` (run P15, ``signoff sim
tests/long/ammportfile_power.toml share_ctl`` at tt, ff, snfp and ss), with
the switch gates and driver enables as loads, from wph_raw crossing half
supply. The deck holds the cells of P12 on commit 010912f and of P13 on
commit 820f54c, and P11's cells were put in a copy of it. The attempts are
listed below.

======  =======  ==========================================  ===========  =========  ========
Run     Commit   Share control                               SH at tt     WEN at tt  p_active
======  =======  ==========================================  ===========  =========  ========
C4      cf57646  none                                                                0.848 mW
P11     df41b0c  clkdlybuf4s15_1, and2b_4, and3b_4           0.51 V peak             0.871 mW
P12     010912f  clkdlybuf4s50_1, nand2_1, inv_4, and3_4     0.38 ns      0.78 ns    0.801 mW
P13     820f54c  clkdlybuf4s25_1 and dlymetal6s2s_1 in P12   0.19 ns      0.62 ns    0.831 mW
======  =======  ==========================================  ===========  =========  ========

In P11 SH never switched the switches (``doc/failures/share-pulse-runt.rst``),
and the extra cells and later drivers cost 23 uW. P12 saved 47 uW, about
three quarters of the estimate. At snfp its drivers turned on 0.28 ns after
the new WWL crossed half supply, against about 0.9 ns before it without the
share, and the write of zero in the write-one bench missed its row (9.3).
P13 shortens the share so that the drivers turn on with WWL at snfp.
P13 saved 17 uW. Its drivers turned on 0.03 ns after the new WWL at snfp,
and the share left the lines 0.56 V apart there, against 0.37 V in P12.

9.3 Verification
----------------

The rows that bear on the write were run again on both attempts that
lowered p_active. In the write-one bench the drivers now turn on after WWL
rises, with ``lag`` set 0.1 ns beyond the macro's own delay at snfp
(-0.3 ns for P12 on commit b165e59, -0.05 ns for P13 on commit 211e957).
SH is held low there, so WBL starts from zero, as when every bit of the
word is a one. The results are listed below beside those of runs C4 and W6.

=================================  ===============  =========  =========  =========
Row                                Limit            C4, W6     P12        P13
=================================  ===============  =========  =========  =========
write1 goal, mean less 5 sigma     at least 0 V     0.089 V    0.088 V    0.090 V
write1 mean, snfp                  printed          0.1359 V   0.1330 V   0.1347 V
write1 sigma, snfp                 printed          9.5 mV     9.0 mV     9.0 mV
write0_time, snfp                  at most 2.35 ns  1.68 ns    2.38 ns    2.14 ns
wtiming_pulse, snfp                at least 8.4 ns  8.46 ns    8.53 ns    8.52 ns
wtiming_droop, snfp                at most 45 mV    36.7 mV    39.4 mV    40.1 mV
wtiming_start_margin, snfp         at least 0 ns    1.44 ns    1.38 ns    1.38 ns
wtiming_release_lead, ff           at least 0.1 ns  0.264 ns   0.349 ns   0.337 ns
wtiming_release_lead_cold          at least 0.1 ns  not given  0.312 ns   0.308 ns
wtiming_release_lead_low_supply    at least 0.1 ns  not given  0.568 ns   0.570 ns
wtiming_q_zero_peak, ff            at most 0.2 V    3.7 mV     5.7 mV     6.3 mV
wtiming_wwl_glitch, ff             at most 0.1 V    34 mV      34 mV      34 mV
func_tt, march errors              0 bits           0          0          0
=================================  ===============  =========  =========  =========

Every run was ``signoff sim signoff/ammportfile.toml BENCH --corner CORNER
-j 1`` on the commit of its attempt, with an output folder of its own under
``build/signoff`` (for example ``p13-march-tt``). The write-one goal is the
mean less five sigma of the printed figures.
P12 missed the write of zero in sample 112 of 200. VDDV dipped 77 mV at ff
in both attempts and 72 mV in P11, whose share never switched, and that
figure has no row at ff. Each march took 48 cycles and about 900 s of CPU.

The following were not run again on either attempt: access, wake, sleep,
hold, readhead, write1dc, celltrip, power at corners other than tt, the
march at ss, ff, snfp and fnsp, the write timing at tt, ss and fnsp, the
corner crossings, the planted faults and CI. The project's results
therefore stayed those of run C4 (``doc/run_log.rst``, section 1).

9.4 Verdict
-----------

The share lowers active power by 47 uW in P12 and 17 uW in P13, which is
10 % and 4 % of the 0.45 mW that the limit needs removed. P12 missed the
write-zero row. P13 meets it with 0.21 ns to spare, where the bench gave
0.67 ns without the share, so it buys power with timing margin. The share
also costs about 0.9 pJ a cycle, or 93 uW, when a word with as many ones as
zeros repeats the bits of the last one (section 8), because a line that
keeps its level is pulled to the shared level and driven back. Neither attempt is adopted. A share on
only the columns whose data changes would remove that cost, at a gate per
column that compares DB with WBL, and would still need every row run again
at every corner.

10. Why 0.4 mW is out of reach
==============================

The specification fixes the cell and both bit lines. A written word
drives one single-ended WBL per bit to the full supply, the cell's latch
flips, one WWL and one RWL rise, and the read inverter drives RBL both ways
without precharge, to the full supply once the half keeper has restored
its weak high. Its traffic toggles every bit line and every data flop in
every cycle. The table gives the least energy that this traffic
moves in each part at the present sizes, which the write-one goal and the
access time set, against the 4 pJ a cycle that 0.4 mW allows at 100 MHz.
Wiring is the extracted sum of ``doc/array_layout.rst``, section 4, and
each line that toggles every cycle costs half of C times VDD squared
(1.62 V squared) a cycle.

====================================================  ===========  ==============================================
Part                                                  Energy (pJ)  Source
====================================================  ===========  ==============================================
WBL wiring, 16 lines, 30.9 fF and 6.3 fF more for     0.48         extracted wiring, halved by an ideal share
the neighbour moving the other way
Latch flips of the 16 written cells                   0.75         column model, 47 fJ a flip
WWL wiring, 23.7 fF, one rise                         0.08         extracted wiring
RWL wiring, 30.2 fF, one rise                         0.10         extracted wiring
RBL wiring, 16 lines, 32.2 fF, full swing             0.83         extracted wiring
RDATA loads, 16 outputs, 11.8 fF                      0.31         the benches' wire and flop pin
16 data flops toggling                                0.70         Liberty, 0.044 pJ each
13 other input flops clocked                          0.52         Liberty, clock alone, 0.040 pJ each
Sum                                                   3.77
====================================================  ===========  ==============================================

That leaves 0.23 pJ a cycle for every driver, decoder, receiver, clock
buffer and the write timer, for the junctions and gates of the 16 access
devices on each bit line and wordline, and for any write assist. The split
of section 7 measures 0.22 pJ in the clock buffers and 0.39 pJ in the write
timer alone, and the access devices' drains add 28 fJ a column on WBL for
every 2 um of their width in the column model. The read side (RBL, read
inverters, receivers, RDATA and the read decoder), the clock buffers and
the always-on cells take 3.07 pJ today, which leaves 0.93 pJ for the write
side, whose floor in the table is 2.0 pJ even with an ideal share. The
limit therefore needs both ports changed beyond what the specification's
cell allows, and no change of scheme in the periphery reaches it.

11. With the compact array
==========================

The compact array of ``doc/array_layout.rst`` (run L5) holds the same cell
and sizes in 32.4 um2 a bit, with bit lines half as long. Its extracted
wiring is 22.0 fF on WBL, 21.4 fF on RBL, 22.8 fF on WWL and 24.0 fF on RWL,
against 30.9 fF, 32.2 fF, 23.7 fF and 30.2 fF for the table of section 10.
Every figure below is ``power`` at tt on the extracted array with the
schematic periphery.

==========================================================  ==========  ==========================================
Array and netlist                                           p_active    Run
==========================================================  ==========  ==========================================
earlier array, present periphery                            0.925 mW    C12 of ``doc/run_log.rst``
compact array, each finger simulated as a device            0.821 mW    Y1 of ``doc/run_log.rst``
compact array, fingers merged, as signed off                0.823 mW    C15 of ``doc/run_log.rst``
receiver pull-up 1.65/0.35, header segments of 10 um        0.835 mW    X3 of ``doc/run_log.rst``
N1 at L 0.35, NA in fingers of 2.5 um, fingers as drawn     0.892 mW    T2H of ``doc/run_log.rst``
==========================================================  ==========  ==========================================

The compact array saves about 102 uW in run C15, 11 % of the total and 20 % of the
0.525 mW that the limit would need removed. With its wiring
the least energy of section 10 falls from 3.77 pJ to 3.31 pJ a cycle (WBL
0.33 pJ, RBL 0.56 pJ, WWL and RWL 0.07 pJ and 0.08 pJ, the other parts as
there), which leaves 0.69 pJ a cycle under the 4 pJ of the limit for every
driver, decoder, receiver, clock buffer and the write timer. The split of
section 7 puts 0.61 pJ in the clock buffers and the write timer alone, so
the row stays out of reach with the specification's cell.

The receiver's pull-up of 1.65/0.35 and the header's segments of 10 um
(``doc/read_path.rst``, section 5, and ``doc/write_timing.rst``) raised
active power by 12 uW, 1.5 %, in run X3. The split of section 7 was not
run again, so where the 12 uW go was not measured. The mended cell of
``doc/failures/sleep-cleared-fingers.rst`` raised it by another 57 uW, 6.8 %,
in run T2H. Its longer N1 gates load Q, its wider NA loads WWL and WBL, and
every finger is now simulated at its drawn width. That split was not run
either.

