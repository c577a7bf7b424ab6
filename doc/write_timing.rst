============
Write timing
============

1. Write pulse
==============

A write is performed in a pulse, WPH, that opens after the rising edge of
CLK once the captured write address has settled in the predecoders, and
closes at the next rising edge. WPH enables both write predecoders and the
tristate write drivers, so the selected WWL and the drivers follow it.

A timer of kit cells on VDDV opens the pulse. A toggle flop on the write
clock stands in for the write address flops, and a latch that is open while
CLK is low holds the toggle's value from before the edge. Their XOR rises
one flop delay after every edge and falls after CLK falls, and a delay
buffer follows it. The phase gate opens WPH when the timer fires in a cycle
with the captured WE and the sequencer's access flag high, and closes it
when CLK rises. CLK falling cannot close the pulse, because the timer falls
only after CLK has.

The write flops take WCLK, which is CLK through two buffers, while the
phase gate takes CLK itself. At the edge that ends a write, WPH falls
before new data and address leave the flops, so the drivers let go of WBL
and the predecoders are off while the address changes. WBL then floats
with the last word until the next pulse.

The nets of the write phase are listed below.

==============  =================================  =========================================================
Net             Cells (sky130_fd_sc_hd)            Function
==============  =================================  =========================================================
WCLK            clkbuf_1, clkbuf_4                 clock of the WE, WADDR and WDATA flops and the toggle
toggle_q        dfxbp_1                            replica of a write address flop, toggles every cycle
toggle_held     dlxtn_1                            toggle_q as it was before the edge
wstart          xor2_1, clkdlybuf4s25_1            timer, high from a flop delay after the edge until CLK falls
WPH             nand2b_1, and3_1, buf_4            (wstart or not CLK) and WE and access
==============  =================================  =========================================================

2. Results
==========

The figures below come from the schematic with estimated wire loads, in
run W1: ``signoff sim signoff/ammportfile.toml wtiming`` at each corner,
pinned with ``--at temp=T --at vdd=V``, on the circuit of commit e48ee98.
The pulse is that of the first write after READY rises, which is the
shortest, and the margins are the worse of two writes.

=========================  =====  =====  =====  =====  =====  =====  =====
Figure                     tt     ss     ff     ff     ff     snfp   fnsp
=========================  =====  =====  =====  =====  =====  =====  =====
Supply (V)                 1.8    1.5    1.95   1.95   1.5    1.5    1.5
Temperature (C)            27     -40    85     -40    85     -40    85
wwl_pulse_ns               9.24   8.10   9.37   9.37   8.87   8.60   8.85
vddv_droop_v (mV)          65     40     130    138    94     42     56
release_lead_ns            0.41   1.10   0.30   0.31   0.53   0.70   0.54
start_margin_ns            0.84   1.98   0.68   0.67   1.13   1.42   1.32
start_enable_margin_ns     0.45   1.11   0.34   0.33   0.57   0.76   0.71
q_zero_peak_v (mV)         0.09   0.02   0.43   0.11   0.24   0.05   0.09
wwl_glitch_v (mV)          14     6      18     12     13     9      10
=========================  =====  =====  =====  =====  =====  =====  =====

The first-circuit pulse, the low phase of CLK, was 4.7 ns wide at snfp
(design review, finding DR-15). VDDV droops most at ff, by 130 mV to
138 mV, well past the 30 mV that the header may drop while active. That
dip comes at the edge that ends the write, when the flops and the read path
switch while the old WWL is still falling, and in the same run VDDV was back
within 5 mV of VDD 2 ns after each edge.

The timer's delay is set by the release at ff. There the old row's WWL
falls 0.4 ns behind WPH, and the next pulse must not start before it has
(``doc/failures/release-lead-thin-at-ff.rst``). The timer's delay grows
faster than the wordline's towards the slow corners, so the start margin
there is larger than it needs to be.

3. Measurement
==============

``benches/wtiming.sp`` writes 0x5555 into row 0 (A) at the first access
and 0xAAAA into row 15 (B) in the next cycle, so every WBL flips between the
writes. Every address bit flips at the start of both writes and at the end
of the second.

A read runs beside the writes, as in the macro's own traffic. Row 7 holds
0xFFFF and row 8 0x0000, and the read moves from row 7 to row 8 at A's
edge, back to row 7 at B's edge and to row 8 at the edge that ends B, with
every RADDR bit flipping at each move. Every RBL and receiver switches in
both write cycles, and every RDATA in B's cycle as well, because RDATA is
held low before the first access. B's read raises all 16 RBL from VDDV,
which gives a deeper droop than the opposite order (run WD5 in section 5).

RADDR changes 1 ns after the edge before the one that takes it, as the
write inputs do, so the read predecoders switch beside the write address,
as they do when host flops on CLK drive both ports. The run lasts 48 ns,
because B's WWL falls 2 ns after the last edge at ss.

``ammportfile_meas/wtiming.py`` prints the figures below. It fails the run
when an RBL or RDATA has not switched between the edge that starts B's
cycle and the middle of B's pulse.

======================  ===================================================================================
Figure                  Definition
======================  ===================================================================================
wwl_pulse_ns            width of A's WWL at half of VDDV
vddv_droop_v            VDD less the lowest VDDV while A's or B's WWL is above half of VDDV
release_lead_ns         from the later of A's WWL falling through half and the drivers' enable switching, to
                        the first WBL of a flipping bit moving 10 % of VDD from its level at the edge
start_margin_ns         WWL rising through 10 % of VDD, less the time the last address node settles within
                        10 % of VDD of its final level, worse of A and B
start_enable_margin_ns  as start_margin_ns, with WPH rising through 10 % of VDD in place of WWL
q_zero_peak_v           highest Q of A's cells written to zero, from A's WWL falling to the edge after B's
                        pulse began
wwl_glitch_v            highest WWL of rows 1 to 14 from the first clock edge to the end of the run
======================  ===================================================================================

The address nodes are the predecoders' NAND3 inputs (wa0 to wa3 and their
inverses inside both predecoders), where the address meets the enable.
start_enable_margin_ns is the tighter of the two start figures, and it is
printed without a row.

4. Rows
=======

The project's rows on these figures are listed below.

=================================  ==================  ======================  =======================================
Row                                Limit               Corners                 Reason for the limit
=================================  ==================  ======================  =======================================
wtiming_pulse                      at least 8.4 ns     snfp                    8.60 ns in run W1 less a 0.2 ns guard
wtiming_droop                      at most 45 mV       snfp                    the write-one margin is searched there
wtiming_release_lead               at least 0.1 ns     ff at -40 C and 85 C    no WBL move while the old row is open
wtiming_release_lead_low_supply    at least 0.1 ns     ff at 1.5 V             as above
wtiming_start_margin               at least 0 ns       ss, snfp                no row selected on a moving address
wtiming_q_zero_peak                at most 0.2 V       ff                      under half of the 0.54 V cell trip
wtiming_wwl_glitch                 at most 0.1 V       every corner            well below the access device's threshold
=================================  ==================  ======================  =======================================

The write-one margin is searched within a pulse of exactly 8.4 ns and with
VDDV 45 mV below VDD at snfp, so the pulse and droop rows and the write-one
bench must change together. The cell trip is the Q level at which a stored
zero flips with the access device off. ``benches/celltrip.sp`` gives 0.54 V
at ff in run W1, and 0.42 V at fnsp, its lowest. It is printed at every
corner as the stretch row celltrip.

5. Droop with a read beside the write
=====================================

The table below compares the bench with the read port held on row 7 (runs
WD8, WD9 and WD11, and WD17 at ff) with the bench of section 3 (runs WD15,
WD16, WD18 and WD19). Each run is ``signoff sim signoff/ammportfile.toml
wtiming --corner C`` on the extracted compact array with the schematic
periphery. Runs WD5, WD17 and WD20 to WD22 are copies of the decks that
signoff wrote, changed where the text says and run by ngspice alone. Only
the rows of section 4 are judged, each at its own corners.

=========================  ==============  ==============  ==============  ==============
Figure                     snfp            tt              ss              ff, 85 C
=========================  ==============  ==============  ==============  ==============
vddv_droop_v (mV)          36.2 / 50.2     46.1 / 76.5     35.5 / 43.4     72.3 / 106.6
wwl_pulse_ns               8.477 / 8.503   9.159 / 9.156   8.021 / 7.974   9.338 / 9.309
release_lead_ns            0.622 / 0.639   0.300 / 0.354   0.954 / 1.004   0.254 / 0.272
start_margin_ns            1.460 / 1.473   0.869 / 0.899   2.001 / 2.049   0.693 / 0.732
start_enable_margin_ns     0.752 / 0.800   0.430 / 0.460   1.106 / 1.138   0.345 / 0.380
q_zero_peak_v (mV)         5.2 / 5.1       2.0 / 2.3       5.7 / 5.6       0.30 / 0.38
wwl_glitch_v (mV)          27.1 / 30.4     37.9 / 47.4     21.0 / 22.8     43.0 / 59.4
=========================  ==============  ==============  ==============  ==============

At ff the release lead is 0.306 ns at -40 C and 0.478 ns at 1.5 V with the
read beside the writes, against 0.291 ns and 0.460 ns without it.

The droop row is missed at snfp, by 5.2 mV. At the edge that ends A, B's
read selects the row of ones, and all 16 RBL rise together from VDDV
through the cells' read inverters, from 0.1 V to 0.6 V between 1.13 ns and
1.45 ns after CLK. A's WWL is still falling then, and crosses half of VDDV
1.24 ns after CLK. VDDV is lowest, 54.8 mV below VDD, 0.1 ns after that
crossing, and the row takes 50.2 mV at the crossing itself. The read's
flops and row drivers switching at the same edge deepen the dip at the
clock edge from 36.2 mV to 46.1 mV. The opposite order, ones read beside A
and zeros beside B, gives 47.4 mV (run WD5), because the row of ones is
then read at an edge where no earlier write is ending. The cause and the
fixes are given in ``doc/failures/droop-read-beside-write.rst``.

The read moves the other figures by tens of picoseconds. Its flops and row
drivers switch just after each edge and slow the write timer on VDDV, so
WPH rises up to 52 ps later at snfp. At ss and snfp, the corners of the
start margin, the write address settles within 16 ps of where it did, so
the start margin grows by 13 ps at snfp and 48 ps at ss, and the pulse at
ss narrows by 47 ps. The glitch
was already set by row 7's RWL rising when CLAMP falls, and row 8's RWL
rising at A's edge now couples more into its own WWL, 59.4 mV at ff.

With RADDR changing 5 ns after the edge, as in the runs of the table, the
read predecoders switch in the middle of a pulse. When it changes 1 ns
after the edge, as the write inputs do and as a host flop on CLK launches
it, the predecoders switch beside A's end and B's start, B's WWL starts
34 ps later, and the droop at snfp reaches 54.1 mV (run WD20). The bench
therefore changes RADDR 1 ns after the edge.

The header was widened to meet the row (``doc/failures/droop-read-beside-write.rst``).
With 20 segments of 10 um in place of 6 um, the bench of section 3 gives
38.9 mV at snfp, a pulse of 8.516 ns, a release lead of 0.626 ns and a
start margin of 1.452 ns (run WH1, ``signoff sim signoff/ammportfile.toml
wtiming --corner snfp``, extracted compact array with the schematic
periphery). Segments of 8 um gave 45.7 mV and of 12 um 32.8 mV (runs WD23
and WH2, copies of the deck run by ngspice alone).

The deck runs 48 ns against 47 ns and saves 32 more vectors. Two pairs of
runs at snfp, each pair started together, took 146 s and 149 s of CPU
against 143 s and 138 s for the deck with the read held (runs WD21 and
WD22), with 3.0 GB of peak memory in both.

6. Caveats
==========

The first write after READY rises waits for the sequencer's access flag as
well as the timer. At snfp the same circuit gave 8.66 ns for a write one
cycle later, in a run outside CI, against 8.60 ns for the first write. That
flag's delay comes from the Liberty figures in the sequencer's d_cosim
bridges, not from transistors, until the sequencer runs at transistor
level.

The four cells of the timer and the extra clock buffer are clocked every
cycle. In ``power`` at tt, run through ``signoff sim`` outside CI, active
power rose from 0.522 mW on commit 522d23b to 0.539 mW on this circuit.

The drivers release WBL ahead of the new data, but not by much on the PMOS
side. In a copy of ``wtiming`` with the data flops' outputs probed, run
outside CI at ff, 1.95 V and 85 C, WPH fell through half supply 0.25 ns
after the edge, the drivers' inverted enable rose 0.32 ns after it, and the
first data bit changed 0.40 ns after it. WBL did not move until the next
pulse. A later WCLK would widen that gap and narrow the pulse by as much.

CLK now also drives the phase gate, the timer's latch and the first write
clock buffer, and the heavier CLK net costs the read. In ``access`` at ss
and -40 C, run through ``signoff sim`` outside CI, clock to RDATA rose from
4.54 ns on commit 522d23b to 4.58 ns on this circuit, most of it in the
clock-to-RWL stage (1.58 ns against 1.62 ns).

7. Regression
=============

The march, wake, access, sleep and power benches were run again on this
circuit through ``signoff sim`` outside CI, with the results below.

==========  ===============  ==================================
Bench       Corner           Result
==========  ===============  ==================================
march       tt               0 errors in 64 cycles
march       ff               0 errors in 64 cycles
march       ss               0 errors in 64 cycles
wake        tt               0 errors, wake to ready 10.39 ns
access      ss, -40 C        4.58 ns
sleep       ff               1.74 uA
power       tt               0.539 mW
==========  ===============  ==================================
