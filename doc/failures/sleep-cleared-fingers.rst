Power-down current of a cleared array over the limit
====================================================

With every cell and every dummy holding zero, the sleep bench at ff,
1.95 V and 85 C gave 5.92 uA against 5 uA (run S1). The bench had stored
a checkerboard and given 1.076 uA (run X3), and no bench had stored a
cleared array.

Cause
-----

A cell holding zero has its low-Vt QB pull-down N1 off with the whole
supply across it. The cell draws N1 as two fingers of 2.5 um at L 0.15,
and every macro bench simulated the extraction with the fingers of each
device merged into one device of the summed width, 5 um. The kit's models
are binned by width, and their off-current per micron at ff and L 0.15 is
far from monotonic in it: a one-cell run at ff and 85 C gave 11.0 nA for a
cell holding zero with the fingers as drawn and 3.6 nA with N1 merged
(run S3). Half the cells of a checkerboard hold one, whose leakage runs
through the access device into a floating WBL and is small, so neither
the content nor the merge showed the drawn cell's leakage.

The merge also hid part of the write-one margin. With every finger at its
drawn width, the nominal margin at snfp fell from 0.140 V to 0.105 V (run
S3), because the 2 um fingers of NA and the 2.5 um fingers of N1 sit in
weaker bins than the merged 4 um and 5 um devices.

Fix
---

N1 is drawn at L 0.35, out of the short-channel roll-off of the low-Vt
device. A cell holding zero then leaks 0.2 nA at ff and 85 C, and the
lower threshold of the longer device trips the cell lower, so the write of
a one gains margin. NA is drawn in two fingers of 2.5 um, as tall as N1,
which keeps the cell's height. With NA at 2.5 um the nominal write-one
margin at snfp was 0.116 V at L 0.25, 0.133 V at L 0.30 and 0.142 V at
L 0.35 (0.080 V at L 0.18 with NA at 2 um), and L 0.35 was taken as the
shortest that keeps the margin of the merged cell (run S3). The cell is 0.4 um
wider, 5.09 by 4.96 um.

The schematic gives each device of two fingers as one finger with m=2 at
its drawn width, the layout script takes the finger count from it, and
``scripts/reduce_coupling.py`` counts the extraction's fingers in the same
way, so no bench merges a device into another width bin.
