======================================
ammportfile corner crossings
======================================

1. Runs
=======

Before the corners were counted as closed, the shortest bench of each
block was run once outside CI at the crossings of the specification's
ranges that the sign-off corners do not cover. The crossings are the
corners of ``tests/long/ammportfile_crossings.toml``, which adds them to the
sign-off configuration and is run with ``signoff sim``.

=================  =======  ==========  ===============  ===============
Crossing           Kit      Supply (V)  Temperature (C)  Passives
=================  =======  ==========  ===============  ===============
x_ss_cold          ss       1.95        -40              typical
x_ff_hot_low       ff       1.5         85               typical
x_ff_rc_high       ff       1.95        85               high
x_ss_rc_low        ss       1.5         -40              low
=================  =======  ==========  ===============  ===============

Slow and cold at 1.5 V is the ss corner of the sign-off run itself, so its
crossing is taken at the top of the supply range. Every figure below comes
from the schematic at nominal mismatch, at commit 4a7c061. Run XC1 holds
the one-cell benches (``--samples 0``) and run XC2 the macro benches at
the crossing's own temperature.

2. Results
==========

The blocks and the bench that stands for each are listed with the worst
figure over the four crossings and the row that bounds it.

=====================  ===========  ===================  ==========  =========
Block                  Bench        Figure               Worst       Row
=====================  ===========  ===================  ==========  =========
bitcell, write         write1       margin_v (V)         0.147       above 0
bitcell, write         write1       t_write0_ns          1.66        2.35
bitcell, hold          hold         snm_v (V)            0.335       0.15
bitcell, read          readhead     headroom_v (V)       0.323       0.15
bitcell, trip          celltrip     trip_v (V)           0.448       none
write driver           write1       as above
receiver               readhead     as above
row decoders, header   access       t_access_ns          4.63        5
write pulse            wtiming      wwl_pulse_ns         7.95        none
write pulse            wtiming      release_lead_ns      0.256       0.1
write pulse            wtiming      start_margin_ns      0.713       0
write pulse            wtiming      wwl_glitch_v (V)     0.025       0.1
header, power-down     sleep        i_sleep_ua (uA)      1.23        5
=====================  ===========  ===================  ==========  =========

The worst write-one margin, write of zero, read headroom and access are at
x_ss_rc_low, which matches the ss corner within 0.05 ns because the
passives of the macro are only its estimated wire loads. The lowest hold
margin and cell trip are at x_ff_hot_low, as at fnsp. The shortest write
pulse (7.95 ns, at x_ss_rc_low) lies between the ss corner and snfp. The
write-one search uses the snfp pulse (8.4 ns), where the write of a one is
slowest, and holds 0.147 V at nominal mismatch at x_ss_rc_low with the
same pulse. The release lead is smallest at x_ff_rc_high (0.256 ns), and
the power-down current is highest there (1.23 uA, with VDDV settled within
20 mV over the window).

No block stopped working and no row was missed at a crossing, so no case
was added as a row. The runs are short enough to repeat with
``signoff sim tests/long/ammportfile_crossings.toml BENCH --corner NAME``
after a change of a block.
