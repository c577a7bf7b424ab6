Receiver-skew fault no longer caught by access
==============================================

The release run X3 on commit f6b82ef ended SIGNOFF FAIL on the macro for
one reason: the planted receiver-skew fault, a receiver with a standard-Vt
1/0.15 pull-up and a standard-Vt 1.5 um input device, read in 4.91 ns at ss
and -40 C, within the 5 ns of the row t_access_ss_cold at which it was
aimed. In run C15 it had read in 5.240 ns there.

Cause
-----

The fault had been caught by 0.24 ns. The header's segments were widened
from 6 um to 10 um for the droop with a read beside the write, so VDDV
droops less during the timed read, and the skewed receiver's read of one
gained more than that margin. Nothing in the macro's own access bench
holds VDDV at the droop limit, so its figure follows the header.

Fix
---

The fault aims at a new row, readpath_read1_samples_ss, which holds every
one of the 200 read-of-one samples of the read path bench at ss and -40 C
within 5 ns. That bench holds VDDV at the 45 mV limit, so the row does not
move with the header. The correct receiver's slowest sample is 3.978 ns
(run X3), while the skewed receiver misses 5 ns in 192 of 200 samples
(run FC1). Some skewed samples never finish the read within the bench's
8 ns window, and the post script now prints such a read as the window,
or as the end of the run where that comes first, a lower bound, instead of
failing the sample, because signoff counts a fault
as caught only by a failed row and not by a run that gives no value. A
read that crosses the wrong way is still an error, and the window must be
at least 5 ns.
