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

The same start again in the wake bench
--------------------------------------

The wake bench at fnsp lost the write at the edge that captures SLEEP
(run C2 of ``doc/run_log.rst``, and again with the extracted array at a 0.2 ns
largest step). The wake bench's host flop is clocked from 15 ns on, so
the first edge after reset was also the host flop's first edge, and the
sequencer captured the one that the flop had powered up with. With the
clamp already on from reset, that one edge set the asleep flop, and SLEEP
fell again 1.2 ns later, within the co-simulated sequencer's own output
delay. Whether HDR_OFF then fell again depended on the order in which
ngspice handled the two digital events, which the time step decides. In
the failing runs HDR_OFF stayed high, the sequencer's clock stopped, and
READY never rose before the write. The earlier note blamed the time step
alone (``doc/failures/macro-time-step.rst``).

The host flop is now a reset flop (sky130_fd_sc_hd__dfrtp_1) on the
bench's RESET_N, so SLEEP is low from the start in every macro bench, as a
host must drive it. The sleep bench, which had relied on the powered-up
one to enter power-down at the first edge, now launches SLEEP at that edge
and empties VDDV after the header turns off at 45 ns.
