Bit line share pulse too short to switch
========================================

The first control of the bit line share (run P11 of
``doc/active_power.rst``) took SH from an and2b_4 of wph_raw and a copy of
it delayed by a clkdlybuf4s15_1. In the power bench at tt no bit line moved
before the drivers turned on, and active power rose from 0.848 mW to
0.871 mW.

Cause
-----

The delay cell gave about 0.12 ns with its light load, and the inverted
input of the and2b_4 adds a stage to the path that ends the pulse. SH
peaked at 0.51 V at tt, 0.57 V at ff and 0.45 V at snfp in
``benches/share_ctl.sp`` with the switch gates as load, so the switches
never turned on. The and3b_4 that held the drivers off took its inverted
input through the same extra stage, so the drivers turned on 0.3 ns later
than before for nothing.

Fix
---

SH is the inverse of a nand2_1 of wph_raw and the inverted output of a
clkdlybuf4s50_1, driven by an inv_4, and WEN is an and3_4 of wph_raw, the
delayed copy and the nand's output. SH is then 0.38 ns wide at tt and
0.29 ns at ff, and the drivers turn on 0.17 ns after SH has fallen (run
P12).
