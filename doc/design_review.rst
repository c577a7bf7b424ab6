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
     - The CPU time of each bench and the wall time of CI in README.md.
   * - DR-11
     - high
     - The sequencer of the d_cosim bench cannot be set asleep by .ic, so
       the sleep and wake benches ran with VDDV still charged, hiding the
       header's off current and its recovery.
     - As for DR-8. VDDV settles near 0.3 V at ff (0.29 V to 0.32 V over
       the averaging window of ``sleep`` in run C1 of README.md, on the
       schematic), where the header's off current meets the leakage of the
       VDDV domain, so ``sleep`` averages its current only after that.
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
       error at any corner (run Q1 of README.md, section 6). The four
       decoder faults and a write with WE low are caught on the plan model
       in tests/test_scoring.py and were not simulated.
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
===================================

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
       of section 3 dropped it.
   * - DR-16
     - high
     - The first circuit's sign-off spent about 12,500 s of CPU, which a
       two-core CI machine would run for over 100 minutes.
     - Cycles, reads and harness devices beyond the specification's
       pattern were cut, the march was shortened to 36 cycles (DR-12), the
       receiver fault reruns one access point, the extracted array's
       smallest couplings are grounded, and CI sets signoff's parallel
       runs from the cores and the memory. Not met: run C7 of
       ``README.md`` took 15,036 s with seven runs at once (12,816 s in
       run X1 with five), and the runs that the specification requires
       take about 8,300 s with the 36-cycle march, before the model's
       1,500 s (listed in ``signoff/pending``).
     - The simulation-time table of ``README.md``, made by
       ``scripts/sim_time.py`` from the logs of the sign-off run.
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
