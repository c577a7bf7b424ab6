Poly notch and metal1 spacing in the first array
================================================

The first DRC of the array found 648 poly spacing errors (poly.2) and 914
metal1 spacing errors (m1.2), two and about three of each per cell.

Cause
-----

The gate contact between the bands is moved sideways where a diffusion
riser passes, and its pad then sat 0.115 um under the wider endcap of the
PMOS gate, a notch narrower than 0.21 um. The vias onto the RWL and VDDV
lines are 0.32 um square, wider than the 0.23 um lines, so their landings
came within 0.10 um to 0.12 um of the VSS and VDD rails.

Fix
---

The poly of each gate contact now spans the pad, the riser and the PMOS
gate and reaches up to the PMOS endcap, so no notch is left. The VDDV line
is as wide as a via landing, and the RWL line and the last row under the
VDD rail keep 0.14 um from their rails with a landing in place.
