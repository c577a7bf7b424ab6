Array supplies in separate pieces
=================================

LVS of the first clean-looking array found 1,064 nets in the layout
against 1,039 in the schematic. Every VDD rail and every VDDV line was a
net of its own, and only the labelled ones reached the ports.

Cause
-----

The rails run along the rows and the mirrored rows share them, but
nothing joined one row's rail to the next. VSS was joined only because the
shield between WBL and RBL lands on every VSS rail.

Fix
---

Every tap column carries a metal2 strap for VDD and one for VDDV, with a
via on each VDD rail and each VDDV line.
