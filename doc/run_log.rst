===================
ammportfile run log
===================

1. Runs
=======

A whole run is ``.ci/run`` on a clean clone of one commit. It installs the
Python packages, builds the macro from source, runs the tests and
``signoff run`` on each configuration in ``signoff/``, and ends with the
CPU time of every simulation (``make sim-time``). The results of the last
whole run are given in README.md, section 2. The design review
(``doc/design_review.rst``) covers the plan, the first whole circuit, the
macro in its own cycle and the landed macro on the compact array.

The runs that the documents name are listed below. Each is ``.ci/run`` on
a clean clone unless its entry gives another command.

.. list-table::
   :header-rows: 1
   :widths: 8 10 60

   * - Run
     - Commit
     - What it was
   * - C1
     - f5b07eb
     - the first whole circuit on the schematic with estimated wire
       loads, every row met but active power
   * - M1
     - 4ed31ad
     - ``signoff run -j 2`` on a copy, to measure the CPU time of every
       bench
   * - C2
     - a65fa00
     - the self-timed write pulse, stopped by the wake bench at fnsp
       (``doc/failures/bench-sleep-flop-start.rst``)
   * - C3
     - 8c1d5c9
     - the write pulse at 0.2 ns steps, stopped by the write droop row
       (``doc/failures/header-droop.rst``)
   * - C4
     - cf57646
     - the extracted array in every macro bench
   * - C5
     - 8762eb8
     - C4 again with the documents of this edition, same verdicts
   * - C6
     - 0d577e7
     - ``.ci/run`` on a clean clone with no lock beside it, after the
       write-one bench took the present WBL wiring (run W6), same
       verdicts, 11,465 s of simulation CPU
   * - R1
     - f8f088e
     - ``signoff sim signoff/ammportfile.toml readhead --corner ss``,
       200 samples, not a clean clone: mean 0.368 V, sigma 11.4 mV
   * - X1
     - e0c3d92
     - ``signoff run --release`` on a clean clone: SIGNOFF FAIL, because
       active power is open and the access-width fault was aimed at a
       goal, which signoff does not accept; the array configuration
       SIGNOFF PASS
   * - C7
     - 6aed474
     - the model, the 36-cycle march and the planted access-width fault,
       the results of the previous edition: SIGNOFF OPEN on ammportfile
       with only pending rows failing, SIGNOFF PASS on array, 2,751 s of
       wall time, 15,036 s of simulation CPU
   * - C8
     - b82fa35
     - C7 again after documents and a tidied import in the model bench,
       the same figures in every row, 2,667 s of wall time, 14,600 s of
       simulation CPU
   * - C9
     - 5c2515a
     - C8 again after a test of the power split top and a stricter
       sample reader in the model bench, the same figures in every row,
       2,662 s of wall time, 14,536 s of simulation CPU
   * - C10
     - 844e830
     - ``.ci/run`` on a clean clone on 8 cores, seven runs at once;
       every run but the march at ff and -40 °C and the planted faults
       had ended when this edition closed, and its configuration still
       held two DC write-one rows whose bench had been dropped, which
       signoff fails (removed in 512eac8)
   * - A0
     - b1ba084
     - ``signoff sim signoff/ammportfile.toml access --corner ss --at
       temp=-40`` with the write port idle, as in C7: 4.474 ns
   * - A1
     - b57668f
     - A0 with row 0 written beside the timed read: 4.957 ns, read of
       one 1.869 ns clock to RWL, 1.613 ns RWL to the receiver trip,
       1.475 ns trip to RDATA
   * - A2
     - ed53b66
     - A1 on the mended read path: 3.213 ns, read of zero 2.618 ns
   * - K1
     - ed53b66
     - A2 on a copy with ``tests/faults/receiver_skew.patch`` applied:
       5.664 ns, caught by t_access_ss_cold
   * - W0, W1
     - b1ba084, d7524df
     - ``signoff sim ... wake --corner tt``, the read-back of every row
       (W0) against the latch check and one read after each wake (W1),
       side by side: the same wake figures, 1,648 s and 928 s of CPU
   * - P1
     - b1ba084
     - power at tt with each cycle's mean printed: 0.848 mW over 20
       cycles, 0.872 mW over the first 10, cycles 10 and 11 at 0.65 and
       0.60 mW where the traffic turns from the checkerboard to its
       inverse, so a 10-cycle window was not adopted
   * - S1
     - ed53b66
     - sleep at ff with more windows: 1.067 uA from 300 to 500 ns
       against 0.940 uA from 150 to 350 ns, VDDV still rising, so the
       window was not moved
   * - M2
     - e5b587c
     - ``signoff sim ... model --corner snfp`` on the mended read path:
       Vmin 1.440 V, access error 10.9 % at 1.6 V and 8.1 % at 1.45 V
   * - MS0, MS1
     - ed53b66, 9651bd2
     - the march at ff, from sources (MS0, 85 °C) and from host flops
       with the input delays (MS1, 85 °C and -40 °C), four macro runs at
       once: no wrong bit in any, 2,077 s, 2,234 s and 3,101 s of CPU,
       2,855 MiB and 3,196 MiB peak
   * - WT1
     - 9651bd2
     - wtiming at snfp and ss with the input delays: pulse 8.524 ns,
       droop 35.5 mV, start margin 1.448 ns at snfp and 2.007 ns at ss
   * - IB1, IB2
     - ad982ac, 9651bd2
     - ``signoff sim ... inputs`` at ss and ff (IB1) and at tt, snfp and
       fnsp (IB2), both temperature ends each, the input timing table of
       README.md, section 5
   * - T2A
     - 9651bd2
     - ``.ci/run`` on a clean clone pinned to two cores (taskset -c
       0,1), stopped by the default-goal test, which ran make under the
       outer make of ``make test`` and read its directory messages
       (fixed in 341ce19)
   * - T2C
     - 341ce19
     - T2A again, stopped after 24 minutes of wall time with its first
       two marches (tt and ss) at 1,334 s and 1,337 s of CPU each,
       unfinished, against 607 s and 677 s in run Q1, so a pinned run on
       this machine would take about 200 minutes (``signoff/pending``,
       ci_two_core_time)
   * - T2D
     - f5f7aba
     - ``.ci/run`` on a clean clone pinned to two cores with KLU in the
       macro decks, stopped after 110.6 minutes of wall time with every
       run of the specification's rows ended but the model at snfp and
       fnsp, 12,185 s of CPU in the runs that had ended; signoff prints
       its verdicts at the end, so none was printed (section 4.4)
   * - C11
     - 37aceb6
     - ``.ci/run`` on a clean clone on 8 cores, seven runs at once:
       SIGNOFF FAIL, because the model bench's whole-path deck did not
       find the load file of the bench harnesses
       (``doc/failures/bench-nested-include.rst``), so
       model_access_error, vmin_1ppm and vmin_1ppm_snfp gave no value
       and the access-width fault could catch nothing; signoff also
       reported p_active's out_of_reach as an error, since the locked
       records of runs P11 and P12 name no file; the other 37 items of
       the spec check passed, and the run stopped before the array's
       configuration after 56 minutes of wall time, 2,850 s of it on the
       macro's rows and 440 s on its faults
   * - C12
     - 5d0debd
     - ``.ci/run`` on a clean clone on 8 cores, seven runs at once,
       after the load file's fix: SIGNOFF OPEN on ammportfile with only
       p_active open (pending), every fault caught, SIGNOFF PASS on
       array, 3,573 s of wall time, 16,125 s of simulation CPU (section
       4.3)
   * - KL1
     - 8ddbf02
     - ``signoff sim`` of the march at tt and -40 °C and of access at ss
       and fnsp, both temperature ends, on a copy with ``.options klu``
       in the macro decks, two to six runs at once, beside the same runs
       with Sparse 1.3 (the march) and run C10 (access): no wrong bit,
       1,042 s of CPU against 2,464 s, and 141 s to 161 s for an access
       run against 248 s to 345 s in C10, every access figure the same
       to the printed digit (3.21522 ns at ss and 4.24306 ns at fnsp,
       -40 °C); ngspice's ``rusage all`` on a 2 ns slice of the march
       deck gave 28 ms against 81 ms a Newton iteration, the matrix
       factor and solve 1.6 s against 8.7 s in 230 iterations; the input
       bench at ss and -40 °C and the model's blocks deck at ss gave the
       same figures in 92 s against 98 s and 23 s against 32 s, and a
       read path sample 2.5 s against 2.1 s, so the read path and read
       time decks keep Sparse 1.3
   * - RT1
     - f5f7aba
     - run KL1's decks with a relative tolerance of 2e-3 (``.options
       reltol=2e-3``), a copy, four runs at once: the march at tt took
       630 s against 913 s in 17,145 Newton iterations against 25,118,
       but access moved by 11 ps to 23 ps (4.254 ns against 4.243 ns at
       fnsp and -40 °C) for no more than a fifth less CPU, and wtiming
       at ss ended with the second write pulse still high at the end of
       the deck, where every earlier run had found its fall, so the
       self-timed pulse moves with the tolerance and the tolerance was
       not adopted
   * - HS1
     - f5f7aba
     - ``signoff sim ... hold --corner ss``, 200 samples, on a copy with
       10 mV steps in each DC sweep instead of 5 mV: mean 0.47134 V and
       sigma 6.25 mV against 0.47135 V and 6.25 mV, no sample moved by
       more than 35 uV, 1.07 s of CPU a sample against 1.48 s to 1.51 s,
       adopted
   * - LD1
     - cca2a5f
     - the RDATA, READY and clock-pin loads moved into one subcircuit
       (``benches/ammportfile_loads.spice``) that both bench harnesses
       use, on a copy: access at ss and wake at ss gave the same figures
       to the printed digit as C10, and the march at tt the same output
       file, byte for byte, as the march at tt of run T2D
   * - L5
     - dcf419f
     - ``make layout`` and ``signoff run signoff/array.toml`` on the
       compact array: SIGNOFF PASS, clean in DRC (KLayout's deck and
       Magic's full rules) and LVS, RBL ceiling 1.036 V at ss, the
       missing tap column caught, 98 s of wall time
       (``doc/array_layout.rst``, section 5)
   * - Y1
     - dcf419f
     - ``signoff sim`` of access (ss, fnsp), write1 (snfp), readpath
       (ss), power (tt) and the march (tt) on copies, with each finger
       of the compact cell simulated as a device: access 3.040 ns and
       4.089 ns at -40 °C and 0.821 mW on the extracted compact array,
       write1 goal 0.091 V and read of one at ss 3.955 ns mean plus 4
       sigma on the schematic cell with the compact array's extracted
       wiring (``doc/array_layout.rst``, section 7.2)
   * - Y2, Y4
     - dcf419f, 417efe5
     - the march deck of Y1 at tt on four array netlists in folders of
       their own, the first 40 ns (Y2) and the whole deck at -40 °C
       (Y4), for the CPU time of the fingers and the couplings
       (``doc/array_layout.rst``, section 7.1)
   * - Y3
     - 417efe5
     - access at ss and fnsp with the fingers merged: 3.036 ns and 4.098
       ns at -40 °C
   * - Y5
     - 417efe5
     - the receiver and access-width faults applied to copies (the
       latter in its form of a1d22e7): 5.240 ns against
       t_access_ss_cold, and every write-one sample below 0 V
   * - C13
     - a1d22e7
     - ``.ci/run`` on a clean clone on 8 cores, seven runs at once,
       stopped after 66 minutes: its marches at tt, ss, ff and snfp had
       run 63 minutes each against the march's 90-minute time-out, while
       the one at fnsp ended in 826 s
       (``doc/failures/extracted-fingers.rst``); stopped before signoff
       wrote its report, so no verdict
   * - Y6
     - a1d22e7, 0d537ec
     - the first 80 ns of C13's march deck at tt and 27 °C on the
       earlier array and on variants of the compact array's netlist, in
       folders of their own: 4,861 Newton iterations on the earlier
       array, 14,470 on C13's netlist, 4,813 with every coupling
       grounded (``doc/array_layout.rst``, section 7.1)
   * - C14
     - 0d537ec
     - ``.ci/run`` on a clean clone on 8 cores, seven runs at once,
       stopped with its marches far over the earlier array's CPU time:
       tt 1,525 s and fnsp 2,471 s, ss, ff and snfp more than 50 minutes
       each; the commits of the compact array were then reverted before
       a landing (``doc/failures/compact-array-march-cpu.rst``)
   * - Y7
     - a1d22e7, 0d537ec
     - run Y6's decks at tt (C13's netlist) and at ss (C14's netlist)
       with Sparse 1.3 in place of KLU: 4,841 and 4,818 Newton
       iterations for the first 80 ns, against 14,470 and 6,422 with KLU
       and 4,925 on the earlier array at ss
       (``doc/failures/compact-array-march-cpu.rst``)
   * - Y8
     - 417a702, 6de0bda
     - the first 80 ns of the march deck that ``signoff sim`` wrote at
       ss and -40 °C, tt and 27 °C and fnsp and 85 °C, on the compact
       array with the couplings between latch nodes kept, by ngspice
       alone in folders of their own: with KLU's default pivot tolerance
       5,716, 14,470 and 4,337 Newton iterations; with a tolerance of
       0.5 4,839, 4,841 and 4,173, the counts of Sparse 1.3 at ss and
       tt; with 0.1 at tt and fnsp the same counts as 0.5; with 1e-6 at
       ss a time step too small; then ``signoff sim
       signoff/ammportfile.toml march --corner C`` at tt, ff and snfp
       with 0.1, on copies, five to six runs at once: no error, 608 s to
       854 s of CPU a march
       (``doc/failures/compact-array-march-cpu.rst``)
   * - C15
     - 6de0bda
     - ``.ci/run`` on a clean clone on 8 cores, seven runs at once, the
       first whole run on the compact array: SIGNOFF OPEN on ammportfile
       with only p_active open (pending), every fault caught, SIGNOFF
       PASS on array, 2,636 s of wall time, 12,266 s of simulation CPU
       (section 4.1); the results of README.md, section 2
   * - X2
     - 6de0bda
     - ``signoff run --release`` on signoff/ammportfile.toml and
       signoff/array.toml in the clean clone of run C15, seven runs at
       once on 8 cores: SIGNOFF FAIL on ammportfile, because p_active's
       out_of_reach is reported as an error (its locked records of runs
       P11 and P12 name no file), 40 of 41 rows passed and every fault
       caught, 2,148 s of wall time; SIGNOFF PASS on array, 50 s
   * - T2E
     - 355edb4
     - ``.ci/run`` on a clean clone pinned to two cores (taskset -c
       0,1), the same circuit and benches as C15 after documents and
       comments: passed, SIGNOFF OPEN on ammportfile with only p_active
       open, SIGNOFF PASS on array, every figure equal to C15's, 6,257 s
       (104.3 minutes) of wall time and 11,148 s of simulation CPU
       (section 4.2)
   * - C16
     - 97b6b8a
     - ``.ci/run`` with CI=true on a clean clone on 8 cores, seven runs
       at once, after the documents of T2E: the same verdicts as C15 and
       every value of ``values.csv`` equal to C15's, 2,790 s of wall
       time and 12,876 s of simulation CPU
   * - RZ0
     - 468e39b
     - ngspice by hand on the read path decks that ``signoff sim`` wrote
       at ss, snfp and fnsp, -40 °C, with the receiver changed in their
       cell netlist, and on a deck of single PMOS devices in every corner
       section of the kit (``doc/read_path.rst``, section 5)
   * - RZ1
     - 468e39b
     - ``signoff sim ... readpath --corner C --samples 200 -j 3`` at ss,
       snfp and fnsp at -40 °C in a copy of the tree whose receiver
       netlist held the 1.65/0.35 pull-up (``doc/read_path.rst``,
       section 5)
   * - RZ2
     - 90a7206
     - ``signoff sim ... access`` at every corner and both temperature
       ends on the new receiver: 3.068 ns at most (ss, -40 °C), 2.473 ns at
       fnsp and -40 °C
   * - MF1 to MF3
     - 90a7206
     - ``signoff sim ... model`` at fnsp and -40 °C, fnsp and ss, the
       model's comparison at fnsp and -40 °C (``doc/model.rst``)
   * - WD4 to WD25
     - 90a7206
     - the write timing bench with a read beside the write, and write1 at
       45 mV and 55 mV of droop (``doc/write_timing.rst``, section 5)
   * - WH1, WH2
     - f6b82ef
     - the write timing bench with header segments of 10 um at snfp
       (``signoff sim``), and of 12 um (a copy of the deck run by ngspice
       alone): 38.9 mV and 32.8 mV of droop
   * - OV1
     - 5590923
     - ``signoff sim ... hold --corner tt --samples 40 -j 1`` twice, with
       python3 through the version manager's shim and through the
       interpreter itself: 78.5 s and 62.7 s of CPU in all, of which the
       decks took 45.6 s, so the Python around each sample fell from
       0.82 s to 0.43 s
   * - SP1
     - f6b82ef
     - ``signoff sim ... hold --corner tt --samples 20 -j 1`` on a machine
       with nothing else running: 0.72 s of deck CPU a sample, against
       0.52 s in run T2E, so this session's machine charges about 40 %
       more CPU than that of T2E for the same deck
   * - MX1
     - c17be64
     - ``signoff sim ... march --corner tt -j 1`` with the earlier receiver
       in its cell netlist, beside three to five other macro runs: 1,016 s
       of CPU, against an average of 622 s a march in run T2E
   * - T2F
     - c17be64
     - ``.ci/run`` pinned to two cores, stopped after 38 minutes, when
       four marches had taken 796 s to 962 s of CPU each beside other
       work on the machine
   * - T2G
     - f6b82ef
     - ``.ci/run`` with CI=true on a clean clone pinned to two cores
       (taskset -c 0,1), beside run X3 on the other six cores for its
       first 101 minutes: red, for the receiver-skew fault as in X3,
       SIGNOFF PASS on array, 8,725 s (145.4 minutes) of wall time and
       16,162 s of simulation CPU, of which the benches that T2E also ran
       took 13,086 s against T2E's 8,607 s
   * - X3
     - f6b82ef
     - ``signoff run --release`` on signoff/array.toml (one run at a time)
       and signoff/ammportfile.toml (three at once) in a clean clone, on
       six cores beside run T2G: SIGNOFF PASS on array; SIGNOFF FAIL on
       ammportfile, 41 of 42 rows passed with only p_active open (out of
       reach), every goal met, and the receiver-skew fault not caught,
       because the skewed receiver read in 4.91 ns at ss and -40 °C with
       the wider header; 6,054 s of wall time; the results of README.md,
       section 2
   * - FC1
     - 09e6c2f
     - ``signoff sim signoff/ammportfile.toml readpath --corner ss
       --samples 200 -j 5`` in a copy of the tree with the receiver-skew
       patch applied: the new row readpath_read1_samples_ss missed in 192
       of 200 samples, from 4.60 ns up to reads unfinished within the 8 ns
       window, so the fault is caught there
   * - S1
     - ddc9f39
     - ``signoff sim signoff/ammportfile.toml sleep --corner ff`` with every
       cell and dummy holding zero and the extraction's fingers at their
       drawn width, on the cell with N1 at L 0.15: 5.92 uA, missed
       against 5 uA; 391 s of CPU and 2,993 MiB
   * - S3
     - ddc9f39
     - one-cell runs on copies of the bitcell netlist with N1 and NA at
       their finger widths and lengths: ``signoff sim ... write1 --corner
       snfp --samples 0`` and ``hold`` at every corner, and a deck run by
       ngspice alone at ff and 85 °C and at tt with VDDV at 0.2 V, one
       cell holding zero and one holding one. Fingers as drawn: 0.105 V of
       nominal write-one margin and 11.0 nA holding zero, against 0.140 V
       and 3.6 nA merged; N1 at L 0.18, 0.30 and 0.35 with NA in fingers
       of 2.5 um: 0.080 V (NA at 2 um), 0.133 V and 0.142 V, with 0.59 nA,
       0.18 nA and 0.19 nA holding zero
       (``doc/failures/sleep-cleared-fingers.rst``)
   * - S2
     - d25e357
     - ``signoff sim signoff/ammportfile.toml sleep --corner ff`` on the
       mended cell, every cell and dummy holding zero: 0.442 uA
   * - S4
     - d25e357
     - ``signoff sim`` of the mended cell, one bench at a time: write1 at
       snfp with 200 samples (mean 0.1406 V, sigma 0.0076 V, least
       0.124 V, write of zero at most 1.79 ns), hold with 200 samples at
       every corner (least mean 0.389 V at fnsp, sigma 0.005 V), access at
       ss (2.954 ns at -40 °C), wtiming at snfp (droop 40.7 mV, pulse
       8.498 ns), the model at snfp and ss (Vmin 1.426 V and 1.418 V,
       access error 1.6 % and 9.0 %) and the march at snfp (no errors)
   * - S5, S6
     - d25e357
     - ``signoff sim ... sleep --corner ff`` in copies of the tree whose
       sleep stimulus held other contents: row 0 and both dummy columns
       holding one and every other cell zero (S5), 1.538 uA, and every
       cell holding one (S6), 1.523 uA, with VDDV settled near 0.41 V
       against 0.14 V for the cleared array
   * - S7
     - d25e357
     - S2 and S6 again in copies of the tree whose top netlist put the
       array's VDD and the columns' VDD on supplies of their own: with
       every cell holding zero the array drew 0.042 uA and the write
       drivers and receivers 0.273 uA, and with every cell holding one
       0.682 uA and 0.747 uA, with RBL settled at 0.86 V against -0.04 V
       and WBL at 0.16 V against 0.05 V
   * - L6
     - d25e357
     - ``make layout`` and ``signoff run signoff/array.toml``: cell 5.09 x
       4.96 um, 34.9 um2 a bit, SIGNOFF PASS with a drawn extent of
       8,995.8 um2
   * - T2H
     - 376cde9
     - ``.ci/run`` with CI=true on a clean clone pinned to two cores
       (taskset -c 0,1), on a machine otherwise running only one-cell and
       single-bench work on its other cores: green, SIGNOFF OPEN on
       ammportfile (every row met but p_active, out of reach, every goal
       met, the four faults caught) and SIGNOFF PASS on array, 6,236 s
       (103.9 minutes) of wall time and 11,292 s of simulation CPU; the
       results of README.md, section 2
   * - T2I
     - 6f968c5
     - the same as T2H on the commit that renamed the finger counter and
       rewrote two comments: green, with the same verdicts and figures,
       6,890 s (114.8 minutes) of wall time and 12,607 s of simulation CPU

2. Run C15
==========

Run C15 is ``.ci/run`` on a clean clone of commit 6de0bda on 8 cores,
seven runs at once, the first whole run on the compact array
(``doc/array_layout.rst``, section 7), with KLU given a pivot tolerance of
0.1 in the macro decks. It ended SIGNOFF OPEN on ammportfile with only
p_active open (pending) and every fault caught, and SIGNOFF PASS on array.
Its figures are the results of README.md, section 2, and its simulation
time is given in section 4.1.

On the compact array access ranges from 1.26 ns at ff and -40 °C to
4.098 ns at fnsp and -40 °C, where the read of zero is the slower read,
against 1.33 ns and 4.243 ns on the earlier array (run C12), and the read
of one at ss and -40 °C takes 3.036 ns against 3.215 ns. Active power fell
from 0.925 mW (C12) to 0.823 mW, the model's error against the whole path
from 12.2 % to 9.8 %, and Vmin from 1.440 V to 1.422 V at snfp and from
1.434 V to 1.406 V at ss, still over the 1.4 V stretch
(``doc/model.rst``). The text of ``doc/model.rst`` still discusses the
fits of run V1, before the read path's mending. Its tables are those of
run C15.

3. Release run X2
=================

Run X2 is ``signoff run --release`` on each configuration in the clean
clone of run C15 (commit 6de0bda), after C15. The array's configuration
passed (SIGNOFF PASS). The macro's ended SIGNOFF FAIL. Under the release
bars every row passed but p_active, whose out_of_reach signoff reports as
an error because the locked records of runs P11 and P12 name no file, so
the row that the locked limits allow at a release still fails it. These
items therefore stand between the project and a release:

- p_active's locked record, which is not the project's to change
  (``signoff/pending``),
- the CI budgets of 9,000 s of simulation CPU and 100 minutes on two cores
  (section 4, and README.md, section 7),
- the write assist, which is not built (design review, DR-26 to DR-28),
- the write-one goal under the access-width fault, which signoff cannot
  judge (fault_write1_goal).

The stretch goals t_access_stretch and vmin_1ppm_stretch are missed and
gate nothing.

4. Simulation time
==================

Every macro and one-cell deck prints the CPU time and peak memory of its
own ngspice process, and ``make sim-time`` collects them into the tables
below. CI's budget and the table of the last run pinned to two cores,
run T2H, are given in README.md, section 7.

4.1 Run C15
-----------

Run C15 of section 2 passed (SIGNOFF OPEN on the macro, with p_active
alone open and pending, and SIGNOFF PASS on the array) in 2,636 s of wall
time, with 12,266 s of simulation CPU, listed below as ``make sim-time``
printed it. Against run C12 on the earlier array, the marches took 4,072 s
against 5,671 s, the wakes 1,355 s against 1,612 s and access 1,016 s
against 1,462 s. The hold, read path and input benches, which simulate no
array, took about a quarter less as well (687 s against 880 s for hold),
so part of the fall is the machine of this session and not the netlist.

=========  ===================  =======  ============  =================
Testbench  Fault                Runs     CPU time (s)  Peak memory (MiB)
=========  ===================  =======  ============  =================
access                          10       1016          2998
celltrip                        5        5             34
hold                            1000     687           34
inputs                          4        239           453
march                           6        4072          3204
model                           5        1614          2997
power                           1        476           2993
readhead                        1        1             128
readpath                        400      527           140
seq_cosim                       1        0             24
sleep                           1        463           2993
wake                            5        1355          2999
write1                          200      305           49
wtiming                         7        765           2997
model      access_width_vmin    1        358           2997
write1     access_width_write1  200      281           49
access     receiver_skew        1        102           3008
total                           1848     12266         3204
seq_bench                       command  not measured  not measured
seq_flow                        command  not measured  not measured
seq_reset                       command  not measured  not measured
seq_bench  seq_ready_late       command  not measured  not measured
=========  ===================  =======  ============  =================

On two cores these 12,266 s alone would take about 102 minutes.

4.2 Run T2E
-----------

Run T2E is ``.ci/run`` on a clean clone of commit 355edb4, the same
circuit and benches as C15, pinned to two cores (taskset -c 0,1), so two
runs at once. It passed with the same verdicts and every figure of
``values.csv`` equal to C15's, in 6,257 s (104.3 minutes) of wall time,
with 11,148 s of simulation CPU, listed below. That is
4.3 minutes over the 100 minutes that the last clean-clone run may take
pinned to two cores, and 16 minutes within CI's 120. The specification's
own rows (the march at the five corners, wake, access, power, sleep, the
model, hold and write one) took 8,114 s of it, the project's rows of the
previous edition (the march at ff and -40 °C, the read path, input and
write timing benches) 2,350 s, and the planted faults 684 s. The wall time
is about 11 minutes more than half the CPU, spent in the build, the tests,
the sequencer's flow and the array's checks, which the table does not
count, and wherever one run went alone. How it splits was not measured.

=========  ===================  =======  ============  =================
Testbench  Fault                Runs     CPU time (s)  Peak memory (MiB)
=========  ===================  =======  ============  =================
access                          10       902           2997
celltrip                        5        4             34
hold                            1000     515           34
inputs                          4        219           453
march                           6        3735          3203
model                           5        1632          2997
power                           1        430           2992
readhead                        1        2             128
readpath                        400      533           139
seq_cosim                       1        0             24
sleep                           1        404           2993
wake                            5        1223          2999
write1                          200      194           49
wtiming                         7        671           2996
model      access_width_vmin    1        338           2997
write1     access_width_write1  200      255           49
access     receiver_skew        1        91            3008
total                           1848     11148         3203
seq_bench                       command  not measured  not measured
seq_flow                        command  not measured  not measured
seq_reset                       command  not measured  not measured
seq_bench  seq_ready_late       command  not measured  not measured
=========  ===================  =======  ============  =================

Run T2G, ``.ci/run`` on a clean clone of commit f6b82ef pinned the same
way beside the release run X3 on the other six cores for its first 101
minutes, took 8,725 s (145.4 minutes) with 16,162 s of simulation CPU,
listed below, and ended red on the receiver-skew fault that commit 09e6c2f
retargets.

=========  ===================  =======  ============  =================
Testbench  Fault                Runs     CPU time (s)  Peak memory (MiB)
=========  ===================  =======  ============  =================
access                          10       1493          2997
celltrip                        5        5             34
hold                            1000     989           34
inputs                          4        305           453
march                           6        5312          3203
model                           6        2053          2997
power                           1        582           2992
readhead                        1        4             128
readpath                        600      1056          140
seq_cosim                       1        0             24
sleep                           1        606           2993
wake                            5        1725          2999
write1                          200      414           49
wtiming                         7        829           3000
model      access_width_vmin    1        383           2997
write1     access_width_write1  200      289           49
access     receiver_skew        1        115           3008
total                           2049     16162         3203
seq_bench                       command  not measured  not measured
seq_flow                        command  not measured  not measured
seq_reset                       command  not measured  not measured
seq_bench  seq_ready_late       command  not measured  not measured
=========  ===================  =======  ============  =================

Run T2H, ``.ci/run`` on a clean clone of commit 376cde9 pinned the same
way on an otherwise quiet machine, passed in 6,236 s (103.9 minutes) with
11,292 s of simulation CPU, listed in README.md, section 7. Its marches
took 462 s to 650 s of CPU each, against 800 s to 1,016 s in T2G and MX1,
so the charge of T2G came from the machine's load rather than the decks.

4.3 Run C12
-----------

Run C12 is ``.ci/run`` on a clean clone of commit 5d0debd on 8 cores,
seven runs at once, with KLU in the macro decks and 10 mV hold steps. It
passed (SIGNOFF OPEN on the macro, with p_active alone open and pending,
and SIGNOFF PASS on the array) in 3,573 s of wall time, with 16,125 s of
simulation CPU, listed below as ``make sim-time`` printed it.

=========  ===================  ====  ============  =================
Testbench  Fault                Runs  CPU time (s)  Peak memory (MiB)
=========  ===================  ====  ============  =================
access                          10    1462          2996
celltrip                        5     4             34
hold                            1000  880           34
inputs                          4     321           453
march                           6     5671          3203
model                           5     2076          2996
power                           1     548           2992
readhead                        1     3             128
readpath                        400   689           140
seq_cosim                       1     0             24
sleep                           1     533           2992
wake                            5     1612          2998
write1                          200   296           49
wtiming                         7     871           2996
model      access_width_vmin    1     566           2996
write1     access_width_write1  200   431           49
access     receiver_skew        1     162           3007
total                           1848  16125         3203
=========  ===================  ====  ============  =================

On two cores these 16,125 s alone would take about 135 minutes.

4.4 Run T2D
-----------

Run T2D is ``.ci/run`` on a clean clone of commit f5f7aba, the first with
KLU, pinned to two cores (taskset -c 0,1), so two runs at once. It was
stopped after 110.6 minutes of wall time, with the build and the tests
done in under 2 minutes and every run of the specification's rows but two
corners of the model ended. The runs that had ended are listed below with
the CPU time and peak memory that each deck printed.

========================================  ====  ============  =================
Testbench                                 Runs  CPU time (s)  Peak memory (MiB)
========================================  ====  ============  =================
march, every corner                       5     4,578         3,202
access, every corner at -40 °C and 85 °C  10    1,287         2,996
write1                                    200   396           49
hold, 5 mV steps                          1000  1,346         34
sleep, ff                                 1     690           2,997
power, tt                                 1     644           2,997
wake, every corner                        5     2,013         2,998
model, tt, ss and ff                      3     1,231         2,996
total                                           12,185
========================================  ====  ============  =================

These 12,185 s are the specification's own rows but two corners of the
model, and on two cores they take 102 minutes, over the 100 minutes that
the whole run may take. The rest of a run, by the CPU of the same benches
in T2D and C11 (two model corners, the march at ff and -40 °C, the read
path, input and write timing benches and the planted faults), is about
4,000 s more, so a whole pinned run on this machine would take about
135 minutes with KLU (C12's total on two cores), against about 200 minutes
without it (run T2C). The limit of 100 minutes on two cores therefore
stands in ``signoff/pending`` (ci_two_core_time), beside the 9,000 s
budget (ci_cpu_budget).

4.5 Runs C10 and C7
-------------------

Run C10 (commit 844e830, Sparse 1.3, eight cores, seven runs at once) had
spent 70 minutes on the specification's rows when the first of the
project's rows started, its five marches had taken 10,756 s and its ten
access runs 3,252 s, and the landing run of the same configuration did not
finish within CI's 7,200 s (``doc/failures/ci-over-time.rst``). Against
run C7 on the machine of the previous edition, the march took 10,756 s for
five corners against 4,264 s, access 3,252 s against 1,284 s and hold
1,385 s against 862 s, with seven runs at once in both. Run C7 of the
previous edition took 2,751 s and 15,036 s on 8 cores, and the review of
the previous edition ran ``.ci/run`` on a clean clone of the landed commit
5c2515a pinned to two cores in 102.8 minutes with 11,239 s of simulation
CPU, both on the machine of that edition.

5. Cuts of this edition
=======================

This edition cut the following runs, with what each saved where it was
measured.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Cut
     - Saving
   * - The wake reads one row after each wake and checks every latch at
       its end, instead of reading every row back (175 ns instead of 325
       ns)
     - 1,648 s to 928 s at tt, the same wake figures (runs W0 and W1)
   * - The DC write-one margin, 200 samples at snfp, is dropped
     - 205 s in C7
   * - The DC read headroom is printed at nominal mismatch instead of
       from 200 samples
     - 355 s in C7 to one run of about 2 s
   * - The model compares ss and snfp with the whole path at 1.45 V
       alone, not also at 1.6 V
     - two whole-path runs of about 330 s each (run M2), and one in the
       access-width fault's rerun
   * - The capital-path check runs the sequencer's own bench instead of
       a macro access run
     - one macro run outside the sign-off, about 2 minutes of wall time
       on two cores
   * - Every macro deck, the input bench and the model's blocks deck
       factor their matrix with KLU instead of Sparse 1.3
     - the march at tt and -40 °C 2,464 s to 1,042 s, an access run 248
       s to 446 s (C10) to 132 s to 161 s, the same figures to the
       printed digit (runs KL1, T2D)
   * - The hold bench's DC sweeps step 10 mV instead of 5 mV
     - 1.48 s to 1.07 s a sample, about 420 s over 1000 samples, the
       margins within 35 uV (run HS1)
   * - A relative tolerance of 2e-3 instead of 1e-3 (not adopted)
     - 31 % of the march's CPU, but the write timer moved and access by
       11 ps to 23 ps (run RT1)

The runs added are the read path bench (400 samples), the input bench
(four runs), the march at ff and -40 °C, the host flops of the march
(about 8 % more CPU, runs MS0 and MS1) and the write beside the timed read
in access (about 8 % more, runs A0 and A1). Averaging power over 10 cycles
instead of 20 would move it by 2.9 %, because the two cycles where the
traffic turns from the checkerboard to its inverse draw 0.60 to 0.65 mW
against 0.87 mW (run P1), and averaging the power-down current from 150 ns
instead of 300 ns would move it by 12 % while VDDV still rises (run S1),
so neither was cut.

The later edition, which added the read path rows at fnsp and -40 °C, the
model's comparison there and the read beside the write in the write timing
bench, cut no run. It took the Python that runs around every sample
instead, which the CPU table does not count because it is not ngspice's
own. The table below lists those changes.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Change
     - Saving
   * - python3 resolved once to the interpreter, past the version
       manager's shim, for every recipe of the Makefile
     - about 0.14 s of CPU at each start of Python, some 4,000 starts a
       sign-off (run OV1 with the next change measured 0.39 s a sample)
   * - Every deck's usage line runs python3 -S, and the hold and read
       path posts run python3 -S with a table reader, crossing and
       butterfly that need no numpy
     - about 0.25 s of CPU a sample, the same figures on 40 hold, 200
       read path, 12 access and 15 write timing runs
   * - The array's configuration runs beside the macro's
     - its checks, about 2.6 minutes on one core, no longer leave the
       other core idle
   * - Additions: 200 read path samples at fnsp and -40 °C, the model at
       fnsp and -40 °C, and the read beside the write in the write timing
       bench
     - about 380 s, 184 s and 3 to 8 % of the write timing runs' CPU
       (runs RZ1, MF1, WD21 and WD22)

6. The previous edition
=======================

6.1 Run C7
----------

The table below comes from run C7 of section 1 (``make sim-time`` on its
sign-off folder), with seven runs at once on 8 cores. The model bench runs
ngspice itself, so it prints the CPU time and peak memory of all its
simulations in its own log, and the table counts them.

=========  ===================  =======  ============  =================
Testbench  Fault                Runs     CPU time (s)  Peak memory (MiB)
=========  ===================  =======  ============  =================
access                          10       1284          2749
celltrip                        5        3             34
hold                            1000     862           34
march                           5        4264          2744
model                           5        1552          2749
power                           1        622           2744
readhead                        200      355           128
sleep                           1        624           2745
wake                            5        3472          2745
write1                          200      238           49
write1dc                        200      205           34
wtiming                         7        892           2747
model      access_width_vmin    1        334           2749
write1     access_width_write1  200      224           49
access     receiver_skew        1        104           2759
total                           1841     15036         2759
seq_bench                       command  not measured  not measured
seq_flow                        command  not measured  not measured
seq_reset                       command  not measured  not measured
seq_bench  seq_ready_late       command  not measured  not measured
=========  ===================  =======  ============  =================

The simulations of run C7 add up to 15,036 s of CPU time, over the 9,000 s
that a two-core CI machine allows, so the budget is not met and stands in
``signoff/pending``. The same runs in X1, five at once on a quieter
machine, took 12,816 s before the write-one fault was added, and the
36-cycle march alone took 3,146 s with two at once (run Q1), 3,383 s with
five (X1) and 4,264 s with seven (C7). The charge of a macro run therefore
rises by a quarter or more when seven share the machine, and a two-core
machine would charge less than C7 shows, but the runs that the
specification requires (the march and the wake at five corners, access at
ten points, power and sleep, about 8,300 s in Q1 and X1) leave no room for
the model and the other benches. The model bench takes about 1,500 s of
the total, a third of it in its five whole-path runs, which the
specification asks for. Its samples were set at the plan's 50 a supply and
its supplies at three, the fewest that fit three parameters.

A macro run is charged about 0.15 s to 0.23 s for each time point, about
half in evaluating the kit's device models and a third in factoring the
matrix, with close to five Newton iterations for each point (measured with
ngspice's ``rusage all`` on the access deck at tt and -40 °C, run T1,
ngspice by hand on the deck that signoff wrote). On the same deck a
relative tolerance of 2e-3 took 13 % fewer iterations (run T2) and gear
integration 13 % more (run T4), and neither was adopted, since the looser
tolerance would still leave the total over 9,000 s and would need every
figure shown again within its noise.

6.2 Cuts of the previous edition
--------------------------------

The previous edition made the cuts below, each with what it saved. The
march lost its row-unique pass (64 to 48 cycles), the wake reads every row
back once, 15 of 17 RDATA capture flops became their D-pin capacitance,
and the receiver fault reruns one access point. Run M1
(``signoff run -j 2`` on a copy of commit 4ed31ad) took 7,498 s after
those cuts, against 12,500 s for run C1 before them, though the two runs also differ in how
many decks ran at once. Grounding the extracted array's couplings under
0.1 fF kept a macro run at the schematic's cost (305 s to 108 s for one
access run). The read headroom bench finds the receiver trip with a coarse
and a fine sweep (3.0 s to 1.6 s a sample from run I1 of
``doc/array_layout.rst`` to run C4, the same headroom within 6 µV), the
wake deck takes 0.2 ns steps once its host flop was reset (3,192 s to
2,964 s over five corners), and the write timing bench no longer runs the
ff corner twice (8 runs to 7). The march was then cut from 48 to 36 cycles
(run Q1, section 6.3). With seven runs at once it took 4,264 s in C7
against 4,579 s for 48 cycles in C4, so under that load it saved far less
than its quarter of the cycles. Signoff's own work around each run is not
counted, about 0.4 s for each one-cell run.

6.3 The 36-cycle march
----------------------

The 36-cycle march writes the checkerboard in rows 0 to 15 and then the
inverse in a shuffled row order, and reads each word back 4 cycles after
its write instead of 15. The row order came from a search of the plan
model of ``ammportfile_meas/pattern.py``, run once outside CI. On that
model it still catches a write decoder that drops any one of the four
address bits (DR-12 of ``doc/design_review.rst``, tests in
``tests/test_scoring.py``). Every written word is read back, which the
48-cycle march did not do for the checkerboard of its last pass in rows 1
to 15. The traffic of the power bench is unchanged.

Run Q1 is the command below for each of the five corners C on commit
04af4cb, two runs at a time, with the extracted array.

::

   signoff sim signoff/ammportfile.toml march --corner C -j 1 --out build/signoff/m36-C

Its results are listed below, with the CPU time and peak memory that each
deck printed (``scripts/sim_time.py``).

======  =============  ======  ============  =================
Corner  Errors (bits)  Cycles  CPU time (s)  Peak memory (MiB)
======  =============  ======  ============  =================
tt      0              36      607           2744
ss      0              36      677           2744
ff      0              36      621           2744
snfp    0              36      665           2744
fnsp    0              36      576           2744
total   0                      3146          2744
======  =============  ======  ============  =================

The five runs took 3,146 s of CPU with two decks at once, against 4,579 s
for the 48-cycle march in run C4 and 4,264 s for the same 36-cycle march
in run C7, both with seven at once. The charge of the same run therefore
depends on the machine's load by far more than the 10 % seen between C4
and C5.
