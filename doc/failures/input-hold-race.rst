Write inputs captured one cycle early from host flops at ff
==========================================================

Every macro bench drove WE, WADDR and WDATA from sources 1 ns after the
edge, so none could see a hold race at the input pins. A held-out run with
every input launched by a sky130_fd_sc_hd__dfxtp_1 on CLK stored each word
with the rising bits of the next word at ff and 85 C, and at ff and -40 C
its outcome turned on the time step. The march with its inputs from host
flops on CLK (``benches/ammportfile_host_tb.spice``) read 56 wrong bits at
ff and 85 C on the macro without input delays (run IH1, extracted array).

Cause
-----

The write flops take CLK through a clkbuf_1 and a clkbuf_4 on VDDV into
22 clock pins, while a host dfxtp_1 on CLK changes its output 0.14 to
0.20 ns after the edge at ff. The input bench put the hold of every write
pin at +0.169 ns against CLK at ff and 85 C (run IB0, schematic), so the
flops took the next cycle's value. The read address flops take their
clock through one clkbuf_4, and the predecoder ahead of them did not cover
it: the hold of RADDR was +0.045 ns in the same run.

Fix
---

Each write input passes a ``clkdlybuf4s50_1`` on VDDV ahead of its flop,
and each read address input a ``clkdlybuf4s25_1`` ahead of the
predecoder. The clock buffers and the write phase gate are unchanged, so
the release lead of the write pulse is kept. The cells sit on VDDV with
the clock buffers, so they slow together when VDDV droops, and they draw
nothing in power-down. The cost is setup at ss, which rose to 0.36 ns on
the write pins and 0.65 ns on RADDR at ss and -40 C (run IB1). The hold
of the write pins is now -0.072 ns at ff and -40 C, their worst point.

With the delays the release lead of the write pulse is 0.265 ns at ff,
0.267 ns at ff and -40 C and 0.473 ns at ff and 1.5 V (run IW1, extracted
array), against 0.264 ns at ff before them.

The march at ff and -40 C with the delays and a largest step of 0.05 ns
did not finish within the bench's 60 minutes (run IH2), against 1,936 s
of CPU for run IH1 at 0.2 ns, so the march keeps its step of 0.2 ns. With
the delays it read no wrong bit at ff at 85 C or at -40 C (run MS1 of
``doc/run_log.rst``, 2,234 s and 3,101 s of CPU with four macro runs at once). The
race itself is judged by the input bench, whose step is 10 ps, and the
march shows the function with the host's flops. A host dfxtp_1 changes
its output at least 0.14 ns after CLK, and the pins may change from
0.072 ns before CLK, so the slack is about 0.2 ns, twice the march's
largest step.

The input bench judges the race by bisection of the data edge to 3.9 ps
with a largest time step of 10 ps. At ff before the fix, a largest step of
2 ps gave the same figures within 0.5 ps, and 25 ps moved them by up to
one step of the bisection (runs IB0, IB0S2 and IB0S25).

Runs
----

Each run is ``signoff sim signoff/ammportfile.toml BENCH --corner CORNER``
outside CI, on the branch of this fix.

.. list-table::
   :header-rows: 1

   * - Run
     - What it was
   * - IB0
     - ``inputs`` at ff before the delays, largest step 10 ps
   * - IB0S2, IB0S25
     - the same with a largest step of 2 ps and of 25 ps
   * - IB1
     - ``inputs`` at ss and ff, both temperature ends, with the delays
   * - IH1
     - ``march`` at ff and 85 C with inputs from host flops, before the
       delays, largest step 0.2 ns
   * - IW1
     - ``wtiming`` at ff, its three points, with the delays
   * - IH2
     - ``march`` at ff and -40 C with the delays, largest step 0.05 ns,
       stopped by the bench's time-out
