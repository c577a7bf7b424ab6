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

None is made yet. The read path (read access device, receiver trip and RWL
driver) is to be sized against the extracted loads, and the bit-line
tracks already run at minimum width between their vias. The array's layout
key stays out of ``signoff/ammportfile.toml`` until then, and the item
stands in ``signoff/pending``.
