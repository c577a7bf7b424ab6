Sign-off over CI's time limit
=============================

The landing run of the edition that put the macro in its own cycle did not
finish within CI's 7,200 s on eight cores. Run C10 of ``doc/run_log.rst``, the same
configuration on this machine, had spent 70 minutes on the specification's
rows before the first of the project's rows started, and its march at ff
and -40 °C, the longest run, then ran alone with the planted faults behind
it.

Cause
-----

Every macro deck ran with ngspice's default matrix solver, Sparse 1.3. With
ngspice's ``rusage all`` on a 2 ns slice of the march deck (run KL1), a
Newton iteration of the macro's 27,656 equations took 81 ms, of which the
matrix factor and solve took about a third; on this machine, with seven
runs at once, a march took 1,927 s to 2,321 s of CPU and an access run
248 s to 446 s (C10), about 2.5 times the figures of the machine that
measured run C7. The CPU time of each bench had been measured, but the
sum over seven slots, with the longest run started last, had not been set
against the 7,200 s on this machine before the stop.

Fix
---

The macro decks, the input bench and the model's blocks deck select KLU
(``.options klu``), which ngspice 45 carries but does not use by default.
The march at tt and -40 °C took 1,042 s of CPU against 2,464 s with Sparse
1.3, with no wrong bit, and access at ss and fnsp gave the same figures to
the printed digit in 141 s to 161 s a run (KL1). The small decks of one
cell or one column keep Sparse 1.3, on which a read path sample was no
slower. The whole-run figures with KLU are those of the clean-clone runs in
``doc/run_log.rst``, section 4.
