Compact cell drawn at twice its size
====================================

The first array of the compact cell passed Magic's DRC, but its extraction
found every device at twice the width and length of the schematic (N1 at
10/0.3 against 5/0.15), and the match failed on every size.

Cause
-----

The cell is painted from the kit's layers with Magic's box command, which
takes plain numbers in lambda (10 nm for this kit), while the script gave
it coordinates in 5 nm units. The earlier script placed generated devices,
and Magic's own generator changed the grid before the first box was drawn,
which hid the difference. A cell at twice its size breaks no spacing rule,
so DRC could not catch it.

Fix
---

The script gives every coordinate to Magic in um (``1.085um``), which box
and getcell take on any grid, and the cell was checked again at its real
size in DRC and by the extraction's match before the array was drawn.
