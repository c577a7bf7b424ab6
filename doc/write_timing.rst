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
of the second. ``ammportfile_meas/wtiming.py`` prints the figures below.

======================  ===================================================================================
Figure                  Definition
======================  ===================================================================================
wwl_pulse_ns            width of A's WWL at half of VDDV
vddv_droop_v            VDD less the lowest VDDV while A's WWL is above half of VDDV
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
wtiming_release_lead               at least 0.1 ns     ff at -40 C and 85 C    no WBL move while the old row is open
wtiming_release_lead_low_supply    at least 0.1 ns     ff at 1.5 V             as above
wtiming_start_margin               at least 0 ns       ss, snfp                no row selected on a moving address
wtiming_q_zero_peak                at most 0.2 V       ff                      under half of the 0.54 V cell trip
wtiming_wwl_glitch                 at most 0.1 V       every corner            well below the access device's threshold
=================================  ==================  ======================  =======================================

At snfp VDDV dips 36 mV as the pulse starts and 42 mV at its ending edge,
and stays within 10 mV of VDD in between. The write-one margin is searched
within a pulse of exactly 8.4 ns at snfp,
so the pulse row and the write-one bench must change together. The cell
trip is the Q level at which a stored zero flips with the access device
off. ``benches/celltrip.sp`` gives 0.54 V at ff in run W1, and 0.42 V at
fnsp, its lowest. It is printed at every corner as the stretch row
celltrip.

5. Caveats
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

6. Regression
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
