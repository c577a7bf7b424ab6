Read of zero too slow at fnsp and -40 C
=======================================

On the compact array the read path bench at fnsp and -40 C, 200 mismatch
samples, gave a mean of 4.50 ns and a sigma of 0.21 ns for clock to RDATA
in a read of zero, with a worst sample of 5.13 ns, so mean plus 4 sigma
was 5.34 ns against 5 ns. The access bench put the read of zero there at
4.098 ns nominal, the slowest access of the macro (run C15). No read path
row covered fnsp.

Cause
-----

RBL falls to VSS within 0.6 ns of RWL, but RXB is then raised by the
receiver's pull-up PI alone, a high-Vt 0.42/0.5 device that gives about
3.3 uA at fnsp and -40 C. RXB rose at about 0.4 V/ns and reached the
isolation NOR's trip near 0.8 V some 2 ns after RBL had fallen, and the
slow ramp let the mismatch of PI and of the NOR spread the time.

The same device hid the problem at ss. In the kit's models the ss bin of a
0.42/0.5 high-Vt PMOS gives 25 uA at -40 C, five times its tt figure and
seven times its figure at fnsp, while wider or shorter devices follow the
usual order of the corners (run RZ0). The read of zero at ss was therefore
fast by a model artefact, and the pull-up was sized on it.

Fix
---

PI is a high-Vt 1.65/0.35 device, whose bin follows the usual corner order
(16.1 uA at ss, 14.7 uA at fnsp and 21.0 uA at tt, -40 C). Being high-Vt it stays
nearly off at RBL's weak high, so the receiver's trip moves little and the
read of one slows by about 0.05 ns at ss. The read of zero then takes
2.63 ns mean and 0.063 ns sigma at fnsp and -40 C, and 3.09 ns and
0.096 ns at ss, where the true strength of the old device would have made
it the slowest read (run RZ1 of Read path, section 5). The read path rows
now cover fnsp at -40 C for both values.
