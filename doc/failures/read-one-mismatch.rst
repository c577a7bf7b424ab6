Read of one too slow under mismatch
===================================

The first run of the read path bench, 200 mismatch samples with VDDV
45 mV below VDD, gave a mean of 5.55 ns and a sigma of 0.39 ns for clock to
RDATA in a read of one at ss and -40 C, so mean plus 4 sigma was 7.12 ns
against 5 ns. At snfp it was 5.54 ns. The read of zero took 3.56 ns at most
by the same measure (run RP0 of Read path, section 3).

Cause
-----

RBL rises only to a weak high a threshold below RWL, and passes the
receiver trip with little overdrive. Every millivolt that RBL lacks at the
top costs time, so three things slowed the read of one. VDDV at the droop
limit lowers the weak high, and a single row driver brought RWL to the top
of VDDV late, since its two series PMOS of 3 um charge 16 access gates and
the wire. The receiver's 1.5 um input device put the trip close to the weak
high and pulled RXB down slowly, and its small area let the trip spread.
The flops and drivers before RWL took 2.1 ns of the 5 ns.

Fix
---

Each read row has two row drivers in parallel, the predecoded read flops
are dfxtp_2, and the receiver's input device is 4.5 um wide. The read of
one then takes 3.54 ns mean and 0.15 ns sigma at ss, so mean plus 4 sigma
is 4.16 ns, and 3.23 ns at snfp, while the read of zero takes 3.64 ns at
most by the same measure (run RP2 of Read path, section 3). The write
decoder and the bitcell are unchanged.
