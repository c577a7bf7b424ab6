Model compared at its own fit points
====================================

The model's access time was compared with the whole path at each corner's
own supply. The three alpha-power parameters of every stage are fitted
through 1.5 V, 1.725 V and 1.95 V, so at ss, snfp and fnsp (1.5 V) and ff
(1.95 V) the law was exact at the compared supply by construction, and
only tt tested it between its points. At fnsp the read of one's RWL-to-RBL
stage fitted Vt = 0.019 V and alpha = 3.82, which no device has, and the
comparison could not show it.

Cause
-----

The comparison point was chosen as the sign-off supply of the corner,
without regard to the supplies that the fit passes through.

Fix
---

The whole path is run at supplies that were not fitted, 1.8 V at tt,
1.85 V at ff and 1.6 V at ss, snfp and fnsp, and also at 1.45 V at ss and
snfp, where the read of one nears the stops of its fitted stages. The bench
fails if a corner has no comparison supply or if one of them is a fitted
supply, and the model_access_error row takes the worst error over the
points of each corner.
