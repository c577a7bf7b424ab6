==========================
ammportfile long runs
==========================

1. Runs
=======

Two runs are too long for CI and are kept as make targets, with their
results recorded here. Both use the schematic with estimated wire loads.

=====  ====================  ==================================================
Run    Target                What it runs
=====  ====================  ==================================================
E1     make sleep-entry      ``benches/sleep_entry.sp`` at ff, 4 us
E2     make march-worst      ``march`` at snfp with one weak cell
=====  ====================  ==================================================

2. Power-down entry from full activity (E1)
===========================================

Four cycles of writes and reads of different rows are followed by SLEEP,
with CLK running and no bench device on VDDV, so VDDV decays from the full
supply through the leakage of its own domain. The run was made on commit
6413039 (the present cell with the first circuit's write phase, which plays
no part once the header is off). It took 1,904 s of CPU time and peaked at
2.55 GB.

The decay of VDDV after the header turns off (95 ns) is given below.

==========  ==========
Time        VDDV (V)
==========  ==========
100 ns      1.966
500 ns      0.717
1 us        0.662
2 us        0.611
3 us        0.583
4 us        0.565
==========  ==========

The power-down current over 3.8 to 4 us, with the sequencer's leakage from
the kit's Liberty added as in ``sleep``, is 0.79 uA against the 5 uA
limit, and VDDV moved 19 mV over the last microsecond (rows
sleep_entry_current and sleep_entry_settled of
``tests/long/ammportfile_long.toml``, both met). VDDV approaches from above
the level near 0.3 V that ``sleep`` reaches from below after its bench
device has emptied the domain, and the current on the way down stays
below the settled figure of ``sleep`` (1.73 uA in run M1), so the short
bench bounds the long entry.

3. March with the worst write-one cell (E2)
===========================================

A mismatch sample cannot be carried from the one-column write bench into
the macro, so its effect is carried instead. The write-one margin is
measured as a WWL level, so the worst of the 200 fixed-seed samples of
``write1`` at snfp (124.3 mV, against 147.2 mV for the cell at nominal
mismatch) is held as a 23 mV drop in the wordline of one cell (row 7,
column 5), which lowers that cell's margin by exactly 23 mV. The march
then writes that cell from zero to one in its checkerboard pass.

Run E2 was made on commit 607ce43 at snfp, once with the march deck's
first largest step of 1 ns (807 s of CPU time) and once with 0.2 ns (949 s),
each peaking at 2.74 GB. Both used the 48-cycle march. The present 36-cycle
march writes the weak cell from zero to one in cycle 7 and reads it back in
cycle 11, and ``make march-worst`` has not been run with it.

==================================  ==============  =========================
March deck                          Bit errors      Where
==================================  ==============  =========================
1 ns largest step                   16              two reads of other rows
0.2 ns largest step                 0
==================================  ==============  =========================

The weak cell itself was written and read back correctly in both runs.
The 16 errors of the first run are whole words in the reads of rows 5 and
12. A rerun of that deck to 310 ns with more nodes saved shows WWL12 rising
to 1.45 V when CLK falls in the write of row 4 (230 ns), which writes row
4's word into row 12, while WPH dips by 0.1 V. The same deck with a largest
step of 0.2 ns shows neither. The march deck now takes that step
(``doc/failures/macro-time-step.rst``), so the second row is the result of
run E2.
