Macro runs wrong at a 1 ns largest time step
============================================

With the self-timed write pulse in place, two macro runs gave wrong
results that a finer time step does not reproduce. The wake bench at fnsp
(schematic, first clean-clone CI run of this circuit) read row 3 back
unwritten after the write at the edge that captures SLEEP, 16 bits in two
reads. The march at snfp with one weak cell (run E2 of
``doc/long_runs.rst``) wrote row 4's word into row 12 through a WWL12 pulse
at a falling CLK edge.

Cause
-----

The march, wake, power and sleep decks let ngspice take steps of up to
1 ns. The write pulse now spans both clock edges and the falling edge
reopens the timer's latch, so a step that straddles a fast edge can
resolve a gate or a flop of the write path wrongly. A rerun of the same
decks with a largest step of 0.1 ns (wake, first 50 ns) and 0.2 ns (march,
whole run) wrote every word as planned, and the cell under the write had
its row's WWL high for the whole pulse.

Fix
---

The largest step is 0.2 ns in the march, power, sleep and wake decks. The
wake deck first took 0.1 ns. Its failure at fnsp turned out to come from
the bench's host flop, which powered up holding SLEEP high, and not from
the step (``doc/failures/bench-sleep-flop-start.rst``). With that flop
reset, the wake deck at 0.2 ns read every word back at all five corners
with the extracted array (run K3 of ``doc/array_layout.rst``, section 6.4),
and its wake times moved by at most 90 ps (1 %) from run I1 at 0.1 ns.

The march at snfp took 949 s of CPU time at 0.2 ns against 904 s at 1 ns,
because the circuit's own edges already bound most steps.
