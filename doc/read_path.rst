=========
Read path
=========

1. Design
=========

The read is static. The rising edge of CLK reaches the predecoded read
flops through the read clock buffer, the captured row drives one RWL for
the whole cycle, and the selected cell's read inverter drives RBL through
its low-Vt read access device with no precharge. The receiver, a skewed
inverter with a half-keeper, turns RBL into RXB, and the isolation NOR on
VDD drives RDATA.

A read of zero pulls RBL to VSS through the access device and NR. A read
of one raises RBL only to a weak high, a body-affected threshold below
RWL, and the last part of that rise is slow. RBL passes the receiver trip
near the top of its rise, so the receiver's output falls with little
overdrive until the keeper takes over. The read of one is therefore slow at
ss, 1.5 V and -40 C, and its time spreads with the mismatch of the cell's
read devices and of the receiver. It is judged as a time with mismatch, and
the DC headroom of the weak high above the trip stays a printed figure.

The stages of the read path are listed below with the sizes that the read
path bench judges.

=================  ================================  ===============================================
Stage              Cells                             Sizes
=================  ================================  ===============================================
Read clock         clkbuf_4 on VDDV                  kit cell, eight flop clocks
Read flops         8 dfxtp_2 on VDDV                 one for each predecoded line
Row drivers        2 ammportfile_wldrv in parallel   each a NAND2 and a NOR2 driver with its clamp
Cell read port     PR, NR, NRA of the bitcell        1.26/0.15, 0.84/0.15, low-Vt 2/0.15
Receiver           PI, NI, PK of ammportfile_rx      high-Vt 1.65/0.35, low-Vt 4.5/0.15, 0.42/1
Isolation NOR      PO1, PO2, NO1, NO2                2.5/0.15 on VDD, 0.64/0.15
=================  ================================  ===============================================

2. Read path bench
==================

``benches/readpath.sp`` times clock to RDATA for a read of one and a read
of zero at one edge, each in its own column of 18 cells, with every device
under the kit's mismatch. Row 14 is read at the 1 ns edge and row 15 at
the 5 ns edge, which is timed. In each column the other 15 rows and both
dummy rows hold the opposite value, so RBL starts the timed read at the
other level, and RWL14 falls while RWL15 rises. The first cycle is short
because both bit lines start settled. The clock falls 5 ns after the timed
edge, as at 100 MHz.

VDDV is a source held 45 mV below VDD, the limit of the project's droop row
(wtiming_droop), for the whole read. A header with a load would set that
level through its own mismatch and only while the load draws, while the
write beside a read may leave VDDV anywhere up to that limit.

The bench simulates only what moves at the timed edge or loads it. It
contains these parts:

- the host clock buffer and the read clock buffer, with the clock pins
  left out as capacitors at their largest Liberty values,
- the two predecoded flops that change, with their D inputs from sources,
  because the predecoders settle a cycle ahead of the flops,
- both row drivers of rows 14 and 15, with RH3 held high and the NAND
  inputs of the other rows on RL2 and RL3 as one device pair each,
- the whole bitcells of rows 14 and 15 in both columns,
- the 16 other cells of each column as their read access devices alone,
  with the source held at the level that their read inverter gives,
- the other 14 read access gates of each read row as one device,
- the extracted wiring of RWL15 (30.2 fF) and of RBL0 and RBL1 (32.2 fF)
  from the drawn array,
- both receivers, and on each RDATA the D pin of a dfxtp_1 at its largest
  Liberty value (1.81 fF) and 10 fF of wire.

The post command ``python3 -m ammportfile_meas.readpath`` prints the
figures below. Each is taken at 50 % of the supply.

=================  =====================================================
Figure             Meaning
=================  =====================================================
t_read1_ns         CLK to RDATA rising, read of one
t_read0_ns         CLK to RDATA falling, read of zero
t_clk_rwl_ns       CLK to RWL15 rising
t_rwl_rdata1_ns    RWL15 to RDATA, read of one
t_rwl_rdata0_ns    RWL15 to RDATA, read of zero
=================  =====================================================

The parameters ``supply`` and ``droop`` of the deck set VDD and the drop of
VDDV below it. The project's rows take the mean and sigma of 200 samples of
each read at ss, snfp and fnsp, all at 1.5 V and -40 C, and a goal holds
mean plus 4 sigma of each within 5 ns. One corner is run while designing with
``signoff sim signoff/ammportfile.toml readpath --corner ss -j 2``.

The deck takes a maximum step of 50 ps. At nominal mismatch at ss, a
maximum step of 10 ps moved the read of one by 5 ps and the read of zero by
6 ps, against sigmas of 0.2 ns and 0.1 ns.

3. Attempts
===========

The attempts on the read of one are listed below. Each figure is the mean,
sigma and mean plus 4 sigma in ns of 200 samples, on the schematic with the
extracted wiring above, from the run folder named in the last column
(``build/signoff/``, one folder for each corner).

=======  ==============================================  ====================  ====================  ====================  ====================  ==========
Attempt  Change                                          ss, read of one       ss, read of zero      snfp, read of one     snfp, read of zero    Folders
=======  ==============================================  ====================  ====================  ====================  ====================  ==========
RP0      none, one row driver, dfxtp_1, NI of 1.5 um     5.547 / 0.392 / 7.12  3.247 / 0.079 / 3.56  4.226 / 0.329 / 5.54  3.118 / 0.089 / 3.48  rp_a0_*
RP1      two row drivers a read row, NI of 3 um          4.159 / 0.212 / 5.01  2.960 / 0.119 / 3.43  3.075 / 0.173 / 3.77  3.135 / 0.088 / 3.49  rp_a1_*
RP2      RP1 with dfxtp_2 read flops and NI of 4.5 um    3.543 / 0.154 / 4.16  2.778 / 0.110 / 3.22  2.683 / 0.136 / 3.23  3.216 / 0.105 / 3.64  rp_a2_*
=======  ==============================================  ====================  ====================  ====================  ====================  ==========

Each run is ``signoff sim signoff/ammportfile.toml readpath --corner C
--out build/signoff/rp_aN_C -j 2``. RP0 is the circuit of commit 0d2402c,
and RP2 that of commit 64923c3, which is adopted. The ss run of RP0 was
made with the first form of the deck, whose first cycle was 10 ns long and
whose transient ran to 19 ns. At nominal mismatch it gave the same figures
as the present deck within 1 ps.

The single changes were first tried at nominal mismatch at ss (run RN1,
ngspice by hand on the deck that signoff wrote, with the sizes changed in
its cell netlist). With one row driver, RWL reached the top of VDDV late, because two series
PMOS of 3 um charge 16 access gates and 30 fF of wire, and the weak high
of RBL follows RWL. Doubling the driver took
0.74 ns off the read of one, 0.22 ns of it before RWL's midpoint. The
receiver's wider input lowers its trip below the weak high and cuts the
spread of the trip, and 3 um took 0.59 ns off. The doubled drivers put
eight NAND inputs on each predecoded line, and dfxtp_2 flops took
0.28 ns off the clock-to-RWL delay at ss. A read access device of 3 um in
the bitcell would have taken 0.27 ns off, but it would have changed the
drawn array, and the read met the goal without it. The write decoder keeps
one driver a row, so the write pulse and its release are unchanged.

The CPU time and peak memory of each run are listed below, as printed by
each deck (``scripts/run_usage.py``), with two runs at once on a machine
shared with other work.

==========  ======  =======  ============  =================
Attempt     Corner  Samples  CPU time (s)  Peak memory (MiB)
==========  ======  =======  ============  =================
RP0         ss      200      464           125
RP0         snfp    200      393           125
RP1         ss      200      465           137
RP1         snfp    200      499           137
RP2         ss      200      411           140
RP2         snfp    200      364           140
==========  ======  =======  ============  =================

The adopted circuit costs 775 s for the 400 samples of the project's rows,
about 1.9 s a sample. A sample spends about a quarter of its time loading
the kit's models and cells, which every run pays, a third parsing and
expanding the netlist and the rest in the transient. ngspice's netlist expansion grows
faster than linearly with the number of kit devices (2.4 s for 200 devices
and 18.8 s for 800 in a bare test), so the bench keeps only the devices
that move at the timed edge or load it. A full decoder and 36 whole
bitcells took 20.7 s a sample. In the same session the read headroom
bench took 785 s for its 200 samples at ss, against 355 s in run C7 of
``doc/run_log.rst``, so the machine's load about doubled the charge, and the
read path bench may cost about 400 s on a quieter machine.

4. Whole macro
==============

The whole macro was run once on the adopted circuit, with the access
bench, the extracted array and the periphery as schematic (run RM1,
``signoff sim signoff/ammportfile.toml access --corner ss --out
build/signoff/access_ss -j 1`` on commit 64923c3). Its write port is idle.
The figures are listed below against 4.474 ns for the earlier circuit in
run C7 of ``doc/run_log.rst``.

=============  ==========  ==========  =============  ============  ===============
Temperature    t_access    Worse read  CLK to RWL     RWL to trip   Trip to RDATA
=============  ==========  ==========  =============  ============  ===============
-40 C          3.154 ns    one         1.476 ns       0.826 ns      0.852 ns
85 C           2.408 ns    zero        1.192 ns       0.482 ns      0.734 ns
=============  ==========  ==========  =============  ============  ===============

The two runs took 269 s and 224 s of CPU time, with a peak of 2,860 MiB.
The bench's nominal read of one at ss, 3.53 ns, lies 0.38 ns above the
macro's, because the bench holds VDDV 45 mV low for the whole read.

The receiver's lower trip also widens the DC read headroom. The read
headroom bench at ss gives a mean of 0.412 V and a sigma of 9.7 mV over
200 samples, so mean less 4 sigma is 0.373 V against 0.322 V before (run
RH2, ``signoff sim signoff/ammportfile.toml readhead --corner ss --out
build/signoff/rh_a2_ss -j 2`` on commit 4697be8, schematic cells with the
extracted wiring of RBL).

The planted receiver fault keeps a standard-Vt input device of 1.5 um. On
the read path bench at nominal mismatch at ss it slows the read of one to
6.35 ns, against 4.97 ns had it kept the adopted 4.5 um width (run RN1).
On the macro with the write of row 0 beside the timed read, access at ss
and -40 C takes 3.213 ns, and 5.664 ns with the receiver fault applied to
a copy, so the row t_access_ss_cold catches it (runs A2 and K1 of
``doc/run_log.rst``).

5. Read of zero at fnsp
=======================

A read of zero pulls RBL to VSS within about 0.6 ns of RWL, and the
receiver's pull-up PI must then raise RXB past the isolation NOR's trip
alone, because the input device is off and the keeper only holds RBL. PI
is high-Vt so that it stays nearly off at RBL's weak high. With fast NMOS
and slow PMOS (fnsp) at -40 C the pull-up is weakest against the rest of
the path, and there the read of zero became the slowest read of the macro
once the input device had been widened for the read of one
(``doc/failures/read-zero-fnsp.rst``).

The pull-up was sized from its drain current at VGS of -1.455 V and VDS of
-0.5 V in every corner section of the kit (run RZ0, ngspice by hand on a
deck of single devices). The 0.42/0.5 device of the earlier receiver is
modelled five times stronger at ss than at tt, so its ss figures do not
follow the process. The adopted 1.65/0.35 device follows the usual corner
order, as the table below shows.

==============  ==========  ==========  ==========  ==========  ==========
PI, -40 C (uA)  tt          ss          ff          snfp        fnsp
==============  ==========  ==========  ==========  ==========  ==========
0.42/0.5        5.0         25.0        6.7         7.4         3.3
1.65/0.35       21.0        16.1        27.0        29.8        14.7
==============  ==========  ==========  ==========  ==========  ==========

The single changes were first tried at nominal mismatch on the read path
bench at ss, snfp and fnsp, -40 C (run RZ0, ngspice by hand on the decks
that signoff wrote, with the receiver changed in their cell netlist). A
wider or shorter PI gave most of the gain. A low-Vt NOR pull-down, which
lowers the NOR's trip, and narrower NOR pull-ups, which unload RXB, each
took another 0.05 ns to 0.3 ns off the read of zero but slowed the read of
one at ss by up to 0.1 ns, so neither was adopted. The attempt adopted is
listed below, with the mean, sigma and mean plus 4 sigma in ns of 200
samples on the schematic with the compact array's extracted wiring.

=======  ====================  ====================  ====================  ====================  ====================  ====================
Attempt  ss, read of one       ss, read of zero      snfp, read of one     snfp, read of zero    fnsp, read of one     fnsp, read of zero
=======  ====================  ====================  ====================  ====================  ====================  ====================
Before   3.379 / 0.144 / 3.96  below 3.96            below 3.54            3.54 at most          2.25 / 0.04           4.50 / 0.21 / 5.34
RZ1      3.425 / 0.145 / 4.00  3.094 / 0.096 / 3.48  2.612 / 0.135 / 3.15  2.048 / 0.053 / 2.26  2.270 / 0.043 / 2.44  2.634 / 0.063 / 2.89
=======  ====================  ====================  ====================  ====================  ====================  ====================

The earlier receiver's ss and snfp figures come from run C15, which
printed mean plus 4 sigma only for the slowest read at each corner, and
its fnsp figures from the run of the design review's DR-29, since no row
covered fnsp then. RZ1 is ``signoff sim signoff/ammportfile.toml readpath --corner C
--samples 200 -j 3`` at each corner (fnsp with ``--at temp=-40``), run in
a copy of the tree whose receiver netlist held the adopted PI, before the
schematic was changed. Its runs took 326 s (fnsp), 330 s (ss) and 424 s
(snfp) of CPU time for 200 samples each, as their decks printed, with
three at once on a machine shared with other work, and a peak of 140 MiB.

On the macro with the write beside the timed read, access at fnsp and
-40 C fell from 4.098 ns (run C15) to 2.473 ns, and at ss and -40 C it
rose from 3.036 ns to 3.068 ns (run RZ2, ``signoff sim
signoff/ammportfile.toml access --corner C --at temp=-40 -j 1`` on the
adopted receiver, extracted compact array). The two runs took 160 s and
134 s of CPU time with a peak of 2,997 MiB.
