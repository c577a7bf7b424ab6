Array devices wired at half their size
======================================

The first extraction of the drawn array found 3,240 transistors against
2,592 in the schematic, with lengths of 0 um to 2.9 um, and the write
access device of every cell had its source and drain joined.

Cause
-----

The layout script reads each generated device back from its .mag file to
find the gate and the diffusion contacts. Magic saves a cell on the 10 nm
grid when every coordinate fits it, and on the 5 nm grid otherwise, and
says which in a magscale line. The 0.42/3 and 0.42/0.5 devices were saved
on the 10 nm grid, so the script placed their wiring at half scale, where
poly and li landed on other devices.

Fix
---

The script reads the magscale line of each file and scales the
coordinates by it, so the wiring follows the device whichever grid Magic
chose.
