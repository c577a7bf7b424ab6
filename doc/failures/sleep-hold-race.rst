SLEEP captured one edge early at ff
===================================

The first sign-off run of the macro read back 24 wrong bits in the wake
testbench at ff (schematic), all in the two rows written at the edge that
captures SLEEP high. At ff, READY fell
0.28 ns after the edge before that one, so the write was not performed.

Cause
-----

The sequencer's clock is CLK through the always-on OR gate, so its edge
arrives after CLK at the pin. SLEEP comes from a host flop on CLK, and at
ff that flop's clock-to-Q was shorter than the OR gate's delay, so SLEEP
changed before the sequencer's edge and was captured a cycle early. This
is a hold violation of the SLEEP pin.

Fix
---

SLEEP now reaches the sequencer through a kit delay gate
(sky130_fd_sc_hd__dlygate4sd3_1) on VDD. The header still turns on as
soon as the delayed SLEEP falls, which is well inside the 7.5 ns that
VDDV has to recover.
