=========================
ammportfile design review
=========================

1. Findings
===========

The plan was reviewed before design by reviewers who had only the
specification and the plan, and later by a second reading of the plan.
Each finding below names the case that failed, its severity, the fix and
the test or run that covers it. A run named here is a bench of
``signoff/ammportfile.toml`` unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - The kit's section sf holds the fast NMOS and slow PMOS, so a corner
       named sf would run the write-one Monte Carlo at its easy corner.
     - Corners are named after their devices. snfp is section fs at 1.5 V
       and -40 C, fnsp is section sf at 1.5 V and 85 C.
     - ``tests/test_corners.py`` prints one NMOS and one PMOS current per
       section and checks their order against tt.
   * - DR-2
     - high
     - At snfp and -40 C a read of one lifts RBL only a threshold below
       VDDV, close to a plain receiver's trip, so with mismatch some cells
       never flip the receiver.
     - Low-Vt read access device and receiver input device, receiver trip
       set low, headroom of 150 mV at mean less 4 sigma.
     - ``readpath`` at ss and snfp, 200 samples, as the read time with
       mismatch (DR-21), which replaced the DC headroom rows of
       ``readhead`` (``doc/failures/read-headroom-corner.rst``), now a
       printed figure, ``model`` at every corner, and ``access`` at -40 C.
   * - DR-3
     - high
     - With WWL and WBL 30 mV below VDD and a write-one sigma near 55 mV,
       a margin budgeted at 250 mV left a cell unwritable at 5 sigma.
     - Margin measured with WWL and WBL at VDD less 30 mV. Low-Vt access
       device, low-Vt wide QB pull-down against a weak high-Vt pull-up,
       long Q-side pull-down.
     - ``write1`` at snfp, 200 samples (locked rows and goal, and the
       project's row write1_margin_samples on every sample, which the
       planted access-width fault fails). ``model`` samples the margin at
       three supplies at every corner. ``make march-worst`` (run E2 of ``doc/long_runs.rst``) runs the
       march at snfp with one cell as weak as the worst sample.
   * - DR-4
     - high
     - Read access at ss, 1.5 V and -40 C summed to about 5.4 ns from the
       kit's Liberty.
     - Read address predecoded ahead of its flops, its own clock buffer,
       isolation folded into the receiver output stage, low-Vt read path.
     - ``access`` prints the delay of each stage at every corner and both
       temperature ends.
   * - DR-5
     - high
     - With the header turned on only at the clock edge after SLEEP fell,
       wake to ready reached 20.4 ns at ss.
     - HDR_OFF is asleep AND SLEEP, so SLEEP falling turns the header on at
       once. CLAMP and READY release at the first edge that captures SLEEP
       low.
     - ``wake`` at every corner, with SLEEP launched by a kit flop on CLK
       and the sequencer's bridges given the Liberty clock-to-Q of the
       corner.
   * - DR-6
     - high
     - READY fell one edge after SLEEP was captured, so an access that the
       host saw as granted was dropped, and a WE captured while READY was
       low could still be performed at wake.
     - READY falls at the edge that captures SLEEP high. The sequencer's
       access flop holds READY as it was at each edge, and it gates both
       the write phase and RDATA.
     - ``wake`` writes at the SLEEP capture edge and reads the word back
       after wake, with WE held high and a garbage word while READY is
       low. ``seq_bench`` checks the RTL against a scoreboard host over
       SLEEP pulses of one to four cycles, reversal during wake and reset
       released with SLEEP high, and catches the planted fault
       ``tests/faults/seq_ready_late.patch``.
   * - DR-7
     - high
     - CLK runs in power-down, and three clocked always-on flops alone
       pass the 5 uA limit at ff, while d_cosim hides their current.
     - The sequencer's clock is held high in power-down by an always-on
       OR gate (transistor level), and the sequencer's leakage is taken
       from the kit's ff_100C_1v95 Liberty.
     - ``sleep`` at ff with CLK running, averaged over 20 cycles.
   * - DR-8
     - medium
     - VDDV stays near full through a short simulated sleep, so no bench
       tests recharge from a collapsed VDDV, and a natural decay at ff
       would take microseconds of simulation.
     - The benches enter power-down through the sequencer. Once the header
       is off, a bench device holds VDDV at 0 V until just before SLEEP
       falls in ``wake``, and empties it once in ``sleep``.
     - ``wake`` prints VDDV when SLEEP falls, held within 75 mV of 0 V by
       the project's rows wake_start_vddv and wake_late_start_vddv.
       ``make sleep-entry`` (run E1 of ``doc/long_runs.rst``) enters
       power-down from full activity at ff and runs 4 us.
   * - DR-9
     - medium
     - Clock and flops cost about 1.85 pJ per cycle at tt against 1.0 pJ
       budgeted.
     - Re-budgeted with the flops at 1.9 pJ.
     - ``power`` at tt, and the split by block in section 2 of
       ``doc/active_power.rst``. The model bench does not estimate block
       energies.
   * - DR-10
     - medium
     - Some 47 whole-macro transients and 13,000 samples would run well
       past the 30-minute aim of CI.
     - Each bench's CPU time is measured at tt before it joins CI.
     - The CPU time of each bench and the wall time of CI in README.md,
       section 7, and ``doc/run_log.rst``, section 4.
   * - DR-11
     - high
     - The sequencer of the d_cosim bench cannot be set asleep by .ic, so
       the sleep and wake benches ran with VDDV still charged, hiding the
       header's off current and its recovery.
     - As for DR-8. VDDV settles near 0.3 V at ff (0.29 V to 0.32 V over
       the averaging window of ``sleep`` in run C1 of
       ``doc/run_log.rst``, on the schematic), where the header's off
       current meets the leakage of the VDDV domain, so ``sleep`` averages
       its current only after that.
     - ``sleep`` with the project's row sleep_vddv_drift, and ``wake`` with
       wake_start_vddv and wake_late_start_vddv.
   * - DR-12
     - high
     - A march that reads each row one cycle after writing it misses a
       write that also lands in another row, such as a decoder that drops
       WADDR[3].
     - Each word is read back 4 cycles after its write. The checkerboard
       is written in rows 0 to 15 over the inverse that the array starts
       with, and then the inverse in the row order 7, 11, 13, 2, 10, 0, 9,
       6, 12, 5, 15, 4, 3, 1, 14, 8. Rows 7, 11 and 13 differ from row 15
       in WADDR[3], WADDR[2] and WADDR[1] and are written before row 15 is
       read back, so a decoder that drops one of those bits spoils that
       read. A decoder that drops WADDR[0] writes each odd row over the
       even row below it before that row is read back. The upper three
       bits are caught by the one read of row 15, so the inverse pass must
       keep its first three rows. The last four cycles only read, with WE
       low, and three of them present the row read in the next cycle with
       the word that it does not hold.
     - ``march``: 36 cycles scored against a model of the array, with no
       error at any corner (run Q1 of ``doc/run_log.rst``, section 6.3).
       The four decoder faults and a write with WE low are caught on the
       plan model in tests/test_scoring.py and were not simulated.
   * - DR-13
     - high
     - No bench measured the weak-high read margin with mismatch, so a
       design that reads in every transient could still fail one cell in a
       few hundred.
     - As for DR-2. The model's failure probability includes it.
     - ``readpath`` (DR-21), and ``model``, whose bit-failure probability
       counts the read time of 50 samples at three supplies at every
       corner (rows vmin_1ppm and vmin_1ppm_stretch, DR-24).
   * - DR-14
     - high
     - Wake was simulated only with SLEEP at its earliest change, which
       gives VDDV the longest recovery.
     - The wake bench wakes twice, the second time with SLEEP falling
       late in its window, and holds WE high while READY is low.
     - ``wake``: errors count both wakes, and the project's row t_wake_late
       bounds the second.

DR-11 to DR-14 come from the second reading of the plan. Candidates that
could not be shown failing were a conflict between hold margin and
write-one margin across corners, a race between CLAMP and the write phase
gate at wake, and VDDV inrush.


2. Review of the first whole circuit
====================================

The first whole circuit was rerun outside CI, its netlists and benches
were read, and the revised plan for corners, mismatch and the drawn array
was read once more against them. The findings below come from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-15
     - high
     - The write-one margin was a DC sweep, which lets a write take
       forever. Within the macro's own 4.7 ns pulse and 38 mV of VDDV
       droop at snfp, mean less 5 sigma was about -29 mV.
     - The write pulse opens once the write address has settled and
       closes at the next edge (8.5 ns at snfp), and the cell writes a one
       faster (NA 4 um, N1 5 um). Attempts in
       ``doc/failures/write-one-within-pulse.rst``.
     - ``write1`` searches the WWL level within an 8.4 ns pulse with VDDV
       45 mV low, 200 samples at snfp (locked rows and goal). The rows
       wtiming_pulse and wtiming_droop hold the macro to that pulse and
       droop. The row write0_time bounds the write of zero in every
       sample. The DC margin was printed by ``write1dc`` until the CI cuts
       of ``doc/run_log.rst``, section 5, dropped it.
   * - DR-16
     - high
     - The first circuit's sign-off spent about 12,500 s of CPU, which a
       two-core CI machine would run for over 100 minutes.
     - Cycles, reads and harness devices beyond the specification's
       pattern were cut, the march was shortened to 36 cycles (DR-12), the
       receiver fault reruns one access point, the extracted array's
       smallest couplings are grounded, and CI sets signoff's parallel
       runs from the cores and the memory. Not met: run C7 of
       ``doc/run_log.rst`` took 15,036 s with seven runs at once
       (12,816 s in run X1 with five), and the runs that the
       specification requires take about 8,300 s with the 36-cycle
       march, before the model's 1,500 s (listed in ``signoff/pending``).
     - The simulation-time tables of ``README.md``, section 7, and
       ``doc/run_log.rst``, section 4, made by ``scripts/sim_time.py``
       from the logs of the sign-off run.
   * - DR-17
     - high
     - Replacing the bitcell by the drawn array in the sign-off list
       would leave write1, hold and readhead without a cell definition.
     - The bitcell stays listed with its schematic alone. The array
       joins the list with its layout key.
     - ``write1``, ``hold``, ``readhead`` and ``readpath`` in every
       sign-off run, beside the macro benches, which simulate the
       extracted array.
   * - DR-18
     - high
     - The data flops and the write phase gate shared one clock buffer,
       so at ff the next word could reach WBL 50 to 90 ps before the old
       WWL fell, and a pulse that starts after the edge could race the
       write address at ss.
     - The write flops take CLK one buffer later than the phase gate, and
       the pulse is opened by a toggle-flop replica of the address flops
       through a delay buffer.
     - ``wtiming``: rows wtiming_release_lead (ff at both temperature
       ends and at 1.5 V), wtiming_start_margin (ss, snfp),
       wtiming_q_zero_peak (ff) and wtiming_wwl_glitch (every corner).
   * - DR-19
     - medium
     - Taps at the row ends alone leave the middle of the array beyond
       the latch-up distance, and with mirrored rows a missing row of
       taps is not caught.
     - Tap columns at most every four bit columns.
     - ``signoff/array.toml``: Magic's full DRC, clean, and the planted
       fault that drops one tap column, caught.
   * - DR-20
     - medium
     - A drawn array with a dummy ring has more devices than a 16 x 16
       schematic, so LVS fails, and every bit line carries 18 cells.
     - The ring is typed into the array's schematic exactly as drawn,
       with its wordlines at VSS. The latch nodes of the two dummy rows
       carry labels in the layout, so the extraction names them as the
       schematic does.
     - LVS of ``signoff/array.toml``, ``readhead`` with 17 unselected
       cells, and ``access`` with both dummy rows set opposite to the
       timed read.



3. Review of the macro in its own cycle
=======================================

The landed macro was run outside CI in the conditions of its use: a read
beside a write of another row, mismatch on the read path, and inputs
launched by a kit flop on CLK. The revised plan was read against those
runs, and the findings below come from that review. DR-26 to DR-28 bear
on a write assist that is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-21
     - high
     - The read headroom rows took RBL from a DC operating point, a level
       that RBL never reaches within the cycle. At ss, 1.5 V and -40 C
       the read of one stood 80 mV above the receiver trip at 5 ns, and
       24 mismatch samples of the whole macro beside a write gave mean
       4.83 ns and sigma 0.24 ns, mean plus 4 sigma 5.80 ns.
     - Each read row gets two row drivers in parallel, the read flops
       become dfxtp_2 and the receiver's low-Vt input device grows from
       1.5 to 4.5 um, which speeds the read of one and halves its spread
       (``doc/read_path.rst``, ``doc/failures/read-one-mismatch.rst``).
       The DC headroom stays a printed figure.
     - ``readpath``, the read path with every device under mismatch, RBL
       starting opposite and VDDV 45 mV low, 200 samples at ss and snfp,
       -40 C, with project goals on mean plus 4 sigma of each read.
       ``readhead`` prints the DC headroom at nominal mismatch.
   * - DR-22
     - high
     - The write flops' clock arrives about 0.16 to 0.19 ns after CLK at
       ff, later than a host dfxtp_1 on CLK changes its output, so with
       every input launched by such a flop the rising bits of the next
       word were captured a cycle early at ff and 85 C.
     - Each write input passes a clkdlybuf4s50_1 on VDDV and each RADDR
       input a clkdlybuf4s25_1 before its flop, and the clock path and the
       release lead of DR-18 stay as they were. The hold of every input is
       -0.072 ns or less at ss and ff at both temperature ends, paid for
       with a setup of 0.65 ns at most (``doc/failures/input-hold-race.rst``).
     - ``inputs``, the input flops with their clock buffers and loads,
       setup and hold of WE, WADDR, WDATA and RADDR by bisection of the
       data edge at ss and ff at both temperature ends, as project rows.
       ``march`` launches every input from a dfxtp_1 on CLK, at every
       corner and at ff at -40 C too (row func_ff_cold). ``wtiming``
       rerun with the delays.
   * - DR-23
     - high
     - The access bench held WE low, so access was never timed in the
       product's normal cycle. A write of the inverse word into another
       row at the timed edge made access at ss and -40 C 0.43 to 0.48 ns
       slower.
     - The access bench writes row 0 beside both of its reads, flipping
       every WBL and every cell of the row at the timed edge, and fails
       when the write misses a bit
       (``doc/failures/bench-access-idle-write.rst``).
     - ``access`` at every corner and both temperature ends, the locked
       rows t_access and t_access_stretch and the row t_access_ss_cold.
   * - DR-24
     - high
     - The model's Vmin counted only the write-one, hold and DC read
       margins, so at the printed Vmin a nominal bit could not be read
       within the 10 ns cycle.
     - A bit fails when its write of one, its hold or its read of either
       value fails in the 100 MHz cycle. The read term fits RWL to RDATA
       of 50 mismatch samples a supply and fails the read where the model's
       clock-to-RWL and that time exceed the cycle. The DC headroom is no
       longer a failure term (``doc/model.rst``,
       ``doc/failures/model-vmin-without-read.rst``).
     - ``model`` at every corner, rows vmin_1ppm and vmin_1ppm_snfp.
   * - DR-25
     - medium
     - The model's whole-path check was made at a fitted supply at every
       corner but tt, where the alpha-power law is exact by construction.
     - The whole path is compared at a supply that was not fitted at
       every corner (1.8 V at tt, 1.85 V at ff, 1.6 V at fnsp) and at
       1.6 V and 1.45 V at ss and snfp. model_access_error is the worst
       of a corner's points, and the bench fails on a fitted or missing
       comparison supply (``doc/failures/model-fitted-comparison.rst``).
     - ``model`` at every corner, row model_access_error.
   * - DR-26
     - high
     - A write assist that raises the source of the Q-side pull-down of
       the written row, left raised until the write decoder falls, would
       pull a written zero above its trip once the access device turns
       off, at the end of every write and at power-down entry.
     - No assist is built. The macro writes a one with its present cell
       within the pulse (locked rows write1_margin_mean and
       write1_margin_sigma). An assist would need its line to fall
       before the access device turns off and to be clamped with the
       wordlines.
     - None while no assist is built. The row bench of the finding
       stands in ``signoff/pending`` with the assist.
   * - DR-27
     - medium
     - With that assist every cell of the row holding or written a zero
       would conduct from the raised line for the whole pulse, about
       10 uA a cell, so its level depends on the word and costs 1.3 to
       2 pJ a write at tt.
     - No assist is built. An assist would be judged with the row's
       whole word on its real driver, with its energy charged to active
       power.
     - None while no assist is built (``signoff/pending``).
   * - DR-28
     - medium
     - In the drawn array N2, N1 and NR share a VSS rail with the
       mirrored row, its p-taps and its shields, so a raised source on
       that rail would lift the neighbour's zeros and forward-bias the
       taps.
     - The compact array keeps the present cell and sizes. An assist, if
       built, gets its own line per row, apart from VSS, taps and shields,
       and a design review of its own before it is drawn.
     - None while no assist is built (``signoff/pending``).



4. Review of the landed macro on the compact array
==================================================

The landed macro on the compact array (commit 4fec632) was run again
outside CI and read, in the manner of the earlier sections. Its read path
bench was run at a corner that its rows do not cover, its access
waveforms and the VDDV of its march were read, and the revised plan for
the drawn periphery and the whole macro was read against the landed
netlists, layout script and flow files. The figures of DR-29 and DR-35
come from ``signoff sim`` on commit 4fec632. Those of DR-30 to DR-34 were
read or worked out from the project's tables and layout script, the kit's
Liberty and the flow's scripts, and none of them was simulated. DR-30 to DR-34 bear on the drawn
periphery, the placed control and the views of later work, and each is
covered when its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-29
     - high
     - The receiver's low-Vt input device NI was widened to 4.5 um for the
       read of one (DR-21), so on a read of zero the high-Vt 0.42/0.5
       pull-up PI alone raises RXB. In ``access`` at fnsp and -40 C on the
       extracted compact array RBL reaches zero within 0.6 ns of RWL, but
       RXB then rises as a ramp of about 3 ns into the gates of the output
       stage, so access is 4.10 ns at nominal mismatch, 2.11 ns of it from
       RBL to the receiver. The read path bench at the same point, which the
       readpath rows do not cover, gave for the read of zero a mean of
       4.50 ns, a sigma of 0.21 ns and a worst sample of 5.13 ns in 200,
       so mean plus 4 sigma is 5.34 ns, and for the read of one a mean of
       2.25 ns and a sigma of 0.04 ns (schematic read path with the
       compact array's extracted wiring).
     - The read path gets its rows at fnsp and -40 C for both values. The
       receiver's pull-up (PI) and the load on its output (RXB, which
       drives the keeper PK and the isolation NOR) are the lever, changed
       until the read of zero holds, with the read of one at ss and snfp
       as the other side of the trade. That read has about 1 ns to spare at mean
       plus 4 sigma (3.96 ns at ss in run C15, schematic read path).
       PI became a high-Vt 1.65/0.35 device, whose model bin follows the
       corner order, while the 0.42/0.5 bin is five times stronger at ss
       than at tt and had made the read of zero at ss look fast. Mean plus
       4 sigma is then 2.89 ns for the read of zero at fnsp and 4.00 ns for
       the read of one at ss (run RZ1, schematic read path), and access at
       fnsp and -40 C falls from 4.098 ns to 2.473 ns (run RZ2, extracted
       compact array).
     - ``readpath`` at ss, snfp and fnsp, -40 C, 200 samples each, with
       mean plus 4 sigma of both values within 5 ns. ``access`` at every
       corner.
   * - DR-30
     - high
     - This finding concerns the placed control. The kit's OpenROAD flow
       removes buffers ahead of timing-driven global placement
       (remove_buffers) unless they are kept, so a control block placed
       by it would lose the delay cells ahead of the write input flops,
       the delay gate on SLEEP, the write timer's delay cell and the
       buffer ahead of the write clock. Without the input delays the hold
       of the write pins returns to about +0.2 ns at ff, against 0.14 to
       0.20 ns of clock-to-Q in a host flop, which is the race of DR-22.
       Without the timer's cell the release lead falls to about 0.15 ns
       at ff. The flow's hold repair sees only the block's SDC, whose
       input delays are 2 ns as both minimum and maximum, so it finds
       nothing to mend, and the inputs bench, which types its own copy of
       the path, would still pass.
     - Every timing cell of the control is kept (dont_touch), the ports
       are not buffered, the clock buffers are placed as designed instead
       of being rebuilt by clock-tree synthesis, and the SDC's minimum
       input delay is the fastest clock-to-Q of a host flop, so that hold
       repair sees the host.
     - Covered when the control is placed: LVS of the whole macro against
       the schematic, cell by cell and count by count, and ``inputs``,
       the march at ff at both temperature ends and ``wtiming`` on the
       extraction of the routed block.
   * - DR-31
     - high
     - This finding concerns the Liberty view of later work. signoff's
       models checks simulate each table of a Liberty view again at its
       grid points and between them, and each setup and hold at its value
       and 30 % short, one bit of a bus at a time. For this macro that is
       about 400 whole-macro transients at three corners, near 37,000 s
       of CPU at about 90 s a run, against 11,148 s for the whole
       sign-off of run T2E and the about 1,900 s of CPU that T2E left
       within CI's 120 minutes on two cores.
     - The Liberty is built from the project's own characterisation, with
       its figures taken from runs that CI already makes (``access`` for
       clock to RDATA, ``inputs`` for setup and hold, ``sleep`` for
       leakage) and held to them in CI by the smallest check of the
       project's own. signoff's full models check of the Liberty is a
       long run outside CI, recorded with its verdict, and a row in
       ``signoff/pending`` gives its reason.
     - Covered when the Liberty is written: the long run recorded in
       ``doc/long_runs.rst`` with its verdict, and the project's own
       check in CI.
   * - DR-32
     - medium
     - This finding concerns the whole-macro extraction of the drawn
       periphery. A flat extraction names a net x1_n where the schematic
       has x1.n, and every macro bench sets or probes hierarchical names:
       the 512 latch nodes set by ``.ic`` in each stimulus file, the nodes
       of the dummy rows, the latch read-back of ``wake``, the write
       drivers' enables in ``wtiming``, the receiver outputs in
       ``access``, and the predecoder nodes of the start margin in
       ``wtiming``, which are gone once the predecoders are placed kit
       cells. On the extraction the latches would start unset and the
       read-back would read vectors that do not exist.
     - Stimulus and probe names are taken from the netlist that is
       simulated, every node that a bench sets or probes is labelled in
       the layout, and the start margin is measured at a node that
       survives placement.
     - Covered when the whole macro is extracted: a test that every
       ``.ic``, save and meas node of each macro deck exists in the
       netlist that signoff simulates, and the sign-off on the
       whole-macro extraction.
   * - DR-33
     - medium
     - This finding concerns the drawn row drivers. The real wordlines run
       only across bit columns 0 to 15, and on each side 7.09 um separate
       them from the array's edge. That space holds a tap column, a dummy
       column whose own WWL and RWL segments are tied to VSS on the same
       metal1 tracks, and a tap column with no wordline metal, whose VDD
       and VDDV straps are 0.14 um apart. Row drivers abutted at the edge
       would short all 32 wordlines to VSS, and tying the real lines to
       the dummy gates instead would let each dummy read inverter drive
       its RBL, which is tied to VSS, for the whole cycle.
     - The dummy column on a driver's side becomes a variant with its
       gates tied to VSS inside the cell and no wordline metal, so the
       real lines continue on metal1 to the edge, or that side has no
       dummy column.
     - Covered when the row strips are drawn: DRC and LVS of the
       assembled core, and ``march`` and ``access`` on its extraction.
   * - DR-34
     - medium
     - This finding concerns the placed control. In the schematic every
       kit cell of the control on VDDV has its VPB on VDD, but the kit's
       tap cell (tapvpwrvgnd_1) ties the n-well to VPWR and the flow's
       power grid joins VPB to the block's supply. In a block on VDDV the
       n-well would then sit on VDDV and LVS would fail on the body of
       every PMOS. Moving VPB to VDDV in the schematic instead would put
       about 1,000 um2 of n-well capacitance on VDDV and take the back
       bias off those PMOS, which moves the droop, the wake and the
       power-down current.
     - The n-wells stay on VDD as in the schematic, through a tap cell
       with its own well pin and a power-grid script of the project's
       that ties VPB to VDD and VPWR to VDDV. If VPB moves to VDDV in the
       schematic instead, every row that it moves is run again.
     - Covered when the control is placed: LVS of the whole macro, and
       ``wake``, ``sleep`` and ``wtiming`` on its extraction.
   * - DR-35
     - medium
     - The droop row wtiming_droop (36.3 mV at snfp in run C15, extracted
       compact array) is measured while the read port stays on row 7, so
       RWL, RBL, the receivers and RDATA are still while the written
       row's WWL is high. In the march's traffic, which reads another row
       in every cycle, VDDV fell 44.3 mV below VDD during its second
       write at snfp (extracted compact array), 0.7 mV inside the 45 mV at
       which ``write1`` searches the write-one margin. A read whose word
       differs from the last on every bit, beside a write that flips every
       bit, would draw more.
     - The droop is judged in ``wtiming`` with a read beside the write
       whose RBL, receivers and RDATA all switch in that cycle. If the
       droop passes 45 mV, the header or the write's timing is changed,
       or the write-one margin is searched at the droop measured.
       With rows of ones and zeros read beside both writes and RADDR
       launched with the write inputs, the droop was 54.1 mV at snfp, so
       the header's 20 segments went from 6 um to 10 um, which gives
       38.9 mV (runs WD20 and WH1, extracted compact array). The write-one
       margin is still searched at 45 mV, where its goal is 0.091 V (run
       WD24, schematic cell).
     - ``wtiming`` at snfp with that read beside the write, and the row
       wtiming_droop judged on it.
   * - DR-36
     - high
     - Merged fingers hid N1's leaky 2.5 um width bin, so a cleared array
       leaks 5.92 uA at ff.
     - N1 at L 0.35, NA fingers 2.5 um, fingers simulated as drawn.
     - ``sleep``, every cell holding zero (S1, S2).

Candidates that could not be shown failing were the bridge delays of the
d_cosim sequencer against a routed sequencer, IR drop along the VDDV
straps, which an extraction of capacitance alone cannot show, the whole
macro's area against the flip-flop array, the delay of RWL at its far
end, wire on WPH and the predecoded lines eroding the release lead,
latch-up distance in the row strips, and the shielding of RBL past the
write driver.
