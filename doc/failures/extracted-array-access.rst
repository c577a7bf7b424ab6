Read access over 5 ns with the extracted array
==============================================

With the drawn array in place of its schematic, the access bench gave
6.46 ns at ss and -40 C for a read of one, against 4.59 ns on the
schematic with the estimated loads. The runs are X2 and S2 of
``doc/array_layout.rst``, section 6.

Cause
-----

The read of one is the cell's weak pull of RBL up towards a threshold
below VDDV, so its time grows with the RBL load. The estimate was 13 fF of
wire on every RBL and 20 fF on every RWL. The drawn lines carry 26.4 fF
and 29.8 fF, and the dummy ring adds two cells to every bit line. RWL to
RBL went from 1.16 ns to 2.21 ns, and the RWL driver and the receiver lost
0.25 ns and 0.57 ns more.

Fix
---

Part of the loss was the bench's own. The wire estimates still stood on
the ports of the columns and decoders while the extracted array brought its
wiring, so every line was loaded twice. Without them the read of one took
5.66 ns (run X3 of ``doc/array_layout.rst``, section 6.2), with RBL
crossing the receiver trip by only a few tens of millivolts and the
receiver output falling slowly into the output NOR.

The read access device of the cell was widened from 1 um to 2 um, the
receiver input from 1 um to 1.5 um and the NOR pull-ups from 1.5 um to
2.5 um. Access with the extracted array is then at most 4.47 ns, at ss and
-40 C (runs X6 to X9 of the same section). The array's layout key is in
``signoff/ammportfile.toml``, and the wire estimates of the bit lines and
wordlines are gone.
