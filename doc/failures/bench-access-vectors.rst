Access bench read one column twice
==================================

The first access run reported no rising RDATA on a read of one, and both
traces that the measurement read were identical.

Cause
-----

In ngspice the node voltage v(rdata0) is the vector rdata0. The deck
renamed the read-zero trace to rdata0 before it copied the read-one trace
from v(rdata0), so it copied the renamed trace.

Fix
---

Both traces are copied to vectors of other names first and then renamed.
