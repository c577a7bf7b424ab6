Read headroom at the wrong corner
=================================

The project's read headroom rows were taken at snfp alone, because the
weak high of RBL, a threshold below VDDV, was expected to be lowest with
slow NMOS and cold. The model bench samples the headroom at every corner,
and its 50 samples at 1.5 V put ss lowest, with a mean of 0.368 V against
0.484 V at snfp. A ``readhead`` run of 200 samples at ss (run R1 of
``doc/run_log.rst``) gives a mean of 0.368 V and a sigma of 11.4 mV, so mean less
4 sigma is 0.322 V against the 0.438 V that the rows reported at snfp.

Cause
-----

The headroom is the ceiling less the receiver trip, and between these two
corners only the trip moves. The mean ceiling is 1.035 V at ss and
1.036 V at snfp, while the receiver's input inverter, whose pull-up is
slow at ss, trips at 0.667 V against 0.552 V. The corner was chosen from
the ceiling alone.

Fix
---

The rows read_headroom_mean and read_headroom_sigma, and so the goal of
mean less 4 sigma, are now taken at ss. The goal of 0.15 V is still met
with 0.17 V to spare, and the model bench keeps the headroom of every
corner in the bit-failure probability.
