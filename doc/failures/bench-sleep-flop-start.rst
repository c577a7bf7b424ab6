READY one edge late in the macro benches
========================================

In the first march the READY output rose at the second clock edge instead
of the first after reset, so the first planned access was dropped and the
scoreboard counted its row as wrong.

Cause
-----

The benches start with uic, so the host flop that launches SLEEP powers up
in an arbitrary state. It held a one until its first clock edge, and the
sequencer captured that one at the same edge.

Fix
---

The benches hold RESET_N low through the first clock edge, so that the host
flop has captured its real value before the sequencer leaves reset. The
macro itself was not at fault, because SLEEP is a synchronous input that
the host must drive from reset.
