VDDV still rising while the power-down current is averaged
==========================================================

With the extracted array in the macro, the sleep bench at ff failed the
project's row sleep_vddv_drift: VDDV rose 64 mV (0.153 V to 0.216 V)
over the averaging window of 100 ns to 300 ns, against 50 mV (run I1 of
``doc/array_layout.rst``, section 6.4). On the schematic it rose 21 mV.

Cause
-----

After the bench device empties VDDV, the header's off current charges the
domain back up to the level where it meets the domain's leakage, and the
current drawn rises as VDDV settles, so an early window reads low. With
the extracted array the domain took longer to settle than on the
schematic. Which part of the drawn array slows it (the VDDV wiring, the
read inverters' diffusion as drawn, or the dummy ring's cells) was not
isolated. A run of the sleep deck to 1 us (run S1, on the netlist of run
I1) gave these averages.

==============  ==================  ================
Window          Mean current        VDDV at its end
==============  ==================  ================
100 to 300 ns   0.559 uA            0.216 V
400 to 600 ns   0.719 uA            0.232 V
600 to 800 ns   0.747 uA            0.234 V
800 to 1000 ns  0.767 uA            0.234 V
==============  ==================  ================

Fix
---

The sleep bench runs to 501 ns and averages from 300 ns to 500 ns. With the
host flop's reset of ``doc/failures/bench-sleep-flop-start.rst`` in the
same commit, the macro enters power-down through its full sequence, the
header turns off at 45 ns and VDDV is emptied from 47 ns to 52 ns. In run
S3 (``signoff sim`` of sleep at ff on commit 3c59f30) VDDV moved 1.5 mV
over the window, from 0.302 V to 0.304 V, and the power-down current came
to 1.07 uA with the sequencer's leakage. Run S1 entered power-down at the
first edge after reset from the powered-up SLEEP, so its settled level and
current are not those of the full sequence.

Run S4, the sleep deck of run C5 with extra measurements, shows that the
host flop's reset alone would not have mended the row. VDDV was 0.242 V at
100 ns, 0.296 V at 200 ns and 0.302 V at 300 ns, so the old window would
have seen 60 mV of drift, and its mean current was 0.82 uA against
0.98 uA from 300 ns to 500 ns.
