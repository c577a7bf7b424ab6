==================================
Access and bit-failure model
==================================

1. Model
========

The model describes read access time and the probability that a bit fails
as functions of supply, at each corner of process and temperature. It is
the Python module ``ammportfile_model/model.py``, fitted by the model bench
(``model``, ``ammportfile_model/bench.py``) from block simulations of the
schematic cells at the same corner, and it is checked against the whole
path on the extracted array at supplies that were not fitted.

1.1 Access time
---------------

Access time is the sum of three stage delays, each following the
alpha-power law in supply, and the slower of the reads of zero and one:

.. math::

   t_{stage}(V) = \frac{k\,V}{(V - V_t)^{\alpha}}, \qquad
   t_{access}(V) = \max_{read\ 0,\ 1} \sum_{stages} t_{stage}(V)

The stages are those of the access bench: CLK to RWL at half supply, RWL
to RBL at the receiver trip, and RBL to RDATA at half supply. Three
supplies and three parameters make each fit exact at the simulated points,
so the fit is judged only at other supplies (section 3). Vt may reach 95 %
of the lowest supply. The read of a one slows sharply towards 1.5 V at the
cold corners, because the weak high of RBL nears the receiver trip, and
its last stage fits with Vt near 1.35 V. Vt is then the supply at which
that stage stops, not a device threshold.

1.2 Margins
-----------

The write of a one within the pulse and the hold in power-down are judged
as margins in volts. The mean and sigma of each margin are straight lines
in supply, and the margin fails with a normal tail:

.. math::

   P_i(V) = \Phi\left(-\frac{\mu_i(V)}{\sigma_i(V)}\right)

1.3 Read within the cycle
-------------------------

A read fails when RDATA is not valid within the 10 ns cycle after the
edge. The time from RWL to RDATA is simulated with mismatch at each fitted
supply, and its mean follows the alpha-power law of section 1.1 with its
own k, Vt and alpha. Each sample's time is turned into the shift of Vt
that would give the nominal law that time:

.. math::

   \delta = V - V_t - \left(\frac{k\,V}{t}\right)^{1/\alpha}

The mean and sigma of the shift are straight lines in supply, as for the
margins. The time left to the read is the cycle less the model's nominal
clock-to-RWL stage, and the read fails where the shift exceeds the
headroom that this budget leaves:

.. math::

   b(V) = 10\ \mathrm{ns} - t_{clk\_rwl}(V), \qquad
   P_{read}(V) = \Phi\left(-\frac{V - V_t - (k\,V / b)^{1/\alpha} - \mu_\delta(V)}{\sigma_\delta(V)}\right)

A read whose clock-to-RWL already fills the cycle fails with certainty. The
shift, not the time, is taken as normal because a read near the stop of
its law has a long tail of slow samples, which a normal tail of the time
would understate. The reads of a zero and of a one are separate terms.

1.4 Vmin
--------

A bit fails when any of its operations fails: the write of a one, the hold,
the read of a zero or the read of a one.

.. math::

   P_{bit}(V) = 1 - \prod_i \bigl(1 - P_i(V)\bigr)

Vmin is the lowest supply above which fewer than one bit in a million
fails, sought from 1.0 V to 2.5 V. Below 1.5 V the margin lines and the
read laws are extrapolated, so a Vmin under 1.5 V rests on that
extrapolation. A search that ends at either edge is printed as the edge,
with a note that the true value lies beyond it. The DC read headroom is not
a term of the model, because it judges a level that RBL need not reach
within the cycle. It stays a row of the read headroom bench.

2. Simulations
==============

The bench runs once at every corner of the specification and simulates
the decks listed below, all with the corner's models and temperature. It
runs once more at fnsp and -40 °C, where it simulates only the blocks and
the whole path (section 3). The schematic cells come from
``$SIGNOFF_NETLIST``, and the array's wiring is summed from the extracted
array in the same netlist.

=============  ==========================================================  ===============  ==========
Deck           Contents                                                    Supplies         Samples
=============  ==========================================================  ===============  ==========
blocks         read clock buffer, read decoder, row 15 and two columns of  3                nominal
               18 cells with RWL, RBL and the receivers, RDATA into a
               capture flop, and the write timer and write decoder
whole path     the access bench on the extracted array                     1, section 3     nominal
write1         write-one margin within the write pulse, as the write-one   3                50
               bench, WWL searched in 10 halvings
hold           hold noise margin in power-down, as the hold bench          3                50
readtime       RWL-to-RDATA of a read of one and of zero, each row with    3                50
               its own row driver and two columns
=============  ==========================================================  ===============  ==========

The blocks carry the extracted wiring as lumped capacitors, each the sum
of every capacitor on one net of the extracted array (RWL15 30.2 fF, RBL0
32.2 fF, RBL1 32.2 fF, WWL15 23.7 fF and WBL0 31.3 fF in the present
drawing). The other 14 read access gates of each read row, and the 16
write access gates of the written row, are each one device of their total
width, which loads a wordline as its gates do. The clock pins of the 16
data flops and the enables of the 16 write drivers are capacitors.

The write-one margin at each supply is searched within the WWL pulse that
the blocks deck measures at that supply, and with VDDV lowered by a droop
of 45 mV at 1.5 V that grows with the square of the supply. The write
timing rows hold the droop to 45 mV at snfp, and the square law covers
every corner's write timing run of C7 (73 mV at ff and 1.95 V against
76 mV here).

In the read time deck every sample is a row of its own: a row driver
(``ammportfile_wldrv``) fed by one predecoded line through a kit buffer,
RWL with its extracted wiring and the other 14 access gates, and two
columns, one reading a one and one a zero. Each column holds the selected
cell, its RBL wiring, the receiver and an RDATA load of 11.81 fF (the
capture flop's largest D pin in the kit's Liberty and 10 fF of wire). RBL
starts at the opposite level, and VDDV is held at the droop of the write
deck for the whole read, as beside a write. The 17 unselected access
devices of a column are one device of 17 fingers of 2 µm, which keeps the
kit's 2 µm bin and gave the same read time as 17 devices within 0.1 ps at
nominal mismatch (ss, 1.5 V).

The read path bench (``benches/readpath.sp``) times the same reads with two
full 18-cell columns behind the read decoder, one sample a run, at about
six times the CPU time a sample, so the model takes its read from the
deck above and the read path bench checks it. At 1.5 V the deck's read of
a one (run V1, 50 samples) and that bench's (200 samples, run on branch
readpath before it was merged) compare as follows, from RWL to RDATA.

======  ==============  ===============  ==================  ===================
Corner  Deck mean (ns)  Deck sigma (ns)  Bench mean (ns)     Bench sigma (ns)
======  ==============  ===============  ==================  ===================
ss      3.291           0.347            3.413               0.377
snfp    2.786           0.307            2.883               0.323
======  ==============  ===============  ==================  ===================

The deck's read of a zero has about half the bench's sigma (26 ps against
49 ps at ss), which leaves that read far from the cycle at every corner
but ff and fnsp, where it sets Vmin (section 4). The clock-to-RWL of the
read path bench, with its decoder on the drooped VDDV, is 2.13 ns at ss
against the 1.74 ns of the blocks deck, and the model takes the latter.
Scaling the model's clock-to-RWL stage by that ratio would raise Vmin by
4 mV at ss and 1 mV at snfp (run V1's fits).

Mismatch is switched on in a copy of the corner's header. Every sampled
deck holds ten copies of its circuit, each with its own mismatch draw, and
the 50 samples of a supply come from five such decks with their own fixed
seeds. Ten copies a deck cost about half the CPU time of 50 in one deck,
because every copy waits for the slowest to converge at each point.

3. Comparison with the whole path
=================================

The whole path is the access bench on the extracted array, with the write
of the inverse word into row 0 beside the timed read, run at the supplies
listed below. None of them is a fitted supply, and the bench fails if a
run has no supply here, if one of them is fitted or if the write beside
the read misses a bit.

======  ================  ============  ============================================
Corner  Temperature (°C)  Supply (V)    Reason
======  ================  ============  ============================================
tt      27                1.8           the corner's own supply, between fitted
                                        points
ss      -40               1.45          below the fitted points, near the stops of
                                        the read of one's stages (1.385 V)
ff      85                1.85          between fitted points
snfp    -40               1.45          below the fitted points, near the stops of
                                        the read of one's stages (1.336 V)
fnsp    85                1.6           between fitted points
fnsp    -40               1.45          the macro's slowest read, a read of zero,
                                        below the fitted points
======  ================  ============  ============================================

The model_access_error figure of a run is the worst error over its
supplies, and the error at each supply is printed too. Run V1 also
compared ss and snfp at 1.6 V, where the errors were 9.4 % and 8.6 %
against 7.3 % and 10.7 % at 1.45 V. The 1.6 V runs were then dropped to
pay for the bench's CPU, since they lie between fitted points as tt, ff
and fnsp do.

The read of zero at fnsp and -40 °C is the slowest read of the macro
(4.098 ns at 1.5 V in run C15), while the corner's own temperature is
85 °C. That point is therefore judged by a row of the project's own,
model_access_error_fnsp_cold, against the same 15 %. Its run fits the
read stages from the blocks deck at the three supplies and runs the whole
path once. It leaves out the write-one, hold and read time samples,
because the margins and Vmin are judged at the corner's own temperature.
Note that ``signoff sim ... model --corner C`` gives this row's -40 °C to
any corner that it names, so at every corner but fnsp it runs the whole
bench a second time at -40 °C. Giving ``--at temp=`` the corner's own
temperature runs it once.

The model's access is written for the datasheet's plot from the lowest
whole-path supply of any run (1.45 V) to 1.95 V at every run, so that each
line reaches the lowest transistor point. Below 1.5 V the line is an
extrapolation of the fitted laws, and the plot draws it dotted there.

4. Results
==========

The tables below are generated by ``scripts/model_tables.py`` from run T2H
of ``doc/run_log.rst``, ``.ci/run`` on a clean clone of commit 376cde9, on
the compact array with N1 at L 0.35 um and NA in fingers of 2.5 um. Its figures come from the model fitted on schematic blocks
with the compact array's extracted wiring, which the bench reads from the
extraction, and from the whole path on the extracted compact array with the
schematic periphery. The discussion that follows was written from run V1
(``signoff sim ... model`` at each corner on commits a13a133 to 49686ce,
before the read path's mending), and its figures are V1's. Run C12 on the
earlier array gave 12.2 % at ss and 1.45 V as the worst error and 1.440 V
as Vmin at snfp; run C15 on the compact array gave 9.8 % at ss and
1.45 V, and 1.422 V at snfp and 1.406 V at ss; run X3 with the new
receiver gave 7.4 % at ss and 1.45 V, 7.8 % at fnsp, -40 °C and 1.45 V,
and 1.426 V at snfp and 1.410 V at ss; run T2H with the mended cell gives
9.0 % at ss and 1.45 V, 7.4 % at fnsp, -40 °C and 1.45 V, and 1.426 V at
snfp and 1.418 V at ss.

The model's access time lies 7.0 % (ff, 1.85 V) to 10.7 % (snfp, 1.45 V)
below the whole path at every point, within the specification's limit of
15 %. The model_access_error figure of each corner is the worst of its
points: 7.2 % at tt, 9.4 % at ss (1.6 V), 7.0 % at ff, 10.7 % at snfp
(1.45 V) and 8.1 % at fnsp. At tt, whose compared supply is the same as
in run C7, the error grew from 3.2 % to 7.2 % when the access bench began
to write another row beside the timed read. The blocks deck has no write
drivers or WBL wiring, so it does not see that write.

Vmin is 1.473 V at ss and 1.464 V at snfp, set in both by the read of a
one, so the vmin_1ppm rows (1.5 V) are met by 27 mV and 36 mV and the
stretch goal of 1.4 V is missed. The write-one and hold margins alone
would give 1.394 V and 1.387 V, as in run C7. At ss and 1.473 V the
nominal read of a one takes 5.96 ns from the edge, and a read fails there
when its stop supply lies 4.75 sigma (about 60 mV, with a sigma of about
13 mV) above the nominal one. At tt, ff and fnsp Vmin is 1.257 V, 1.098 V and 1.202 V.
There the read laws fitted from 1.5 V to 1.95 V are extrapolated 0.25 V to
0.4 V below their lowest point, so these three values are less certain
than those of ss and snfp, which lie within 50 mV of it.

The planted fault ``tests/faults/access_width.patch``, which draws the
write access device at the kit's minimum width, still moves Vmin at snfp
past the specification's limit. On a copy of commit 49686ce, whose model
is that of run V1, with the patch applied, the bench at snfp gave 1.730 V,
set by the write of a one, whose mean margin at 1.5 V fell to -69 mV
(run F1, 1,070 s of CPU).

Runs MF1 to MF3 are ``signoff sim signoff/ammportfile.toml model`` on
commit 468e39b with the run at fnsp and -40 °C added, and with the
earlier receiver, whose pull-up was a 0.42/0.5 device (``doc/read_path.rst``,
section 5). MF1 ran fnsp at -40 °C alone
(``--corner fnsp --at temp=-40``), MF2 ran fnsp (``--corner fnsp``), which
runs the corner at 85 °C and again at -40 °C for the row above, and MF3
ran ss (``--corner ss --at temp=-40``). Their figures, listed below, come
from the model fitted on the schematic blocks with the compact array's
extracted wiring, against the whole path on the extracted compact array
with the schematic periphery. The figures at fnsp and 85 °C and at ss are
those of run C15 to the printed digit.

=====  ======  ================  ==========  ==========  ===============  =========  ========  ===========
Run    Corner  Temperature (°C)  Supply (V)  Model (ns)  Whole path (ns)  Error (%)  CPU (s)   Peak (MiB)
=====  ======  ================  ==========  ==========  ===============  =========  ========  ===========
MF1    fnsp    -40               1.45        4.600       4.999            8.0        184       2997
MF2    fnsp    85                1.6         2.299       2.470            6.9        453       2997
MF2    fnsp    -40               1.45        4.600       4.999            8.0        219       2997
MF3    ss      -40               1.45        3.562       3.949            9.8        528       2997
=====  ======  ================  ==========  ==========  ===============  =========  ========  ===========

At fnsp and -40 °C the model lies 8.0 % below the whole path, within the
15 % of the row, and the read of zero is the slower read in both. Its last
stage, RBL to RDATA, fits with Vt near 1.23 V and takes 2.23 ns of the
model's 3.72 ns at 1.5 V, so it grows fastest towards 1.45 V. At 1.45 V
the model gives 1.37 ns from the clock to RWL and 2.89 ns from RBL to
RDATA, against 1.52 ns and 3.13 ns on the whole path (MF1).

.. include:: model_tables.rst
   :start-after: .. section access
   :end-before: .. end access

.. include:: model_tables.rst
   :start-after: .. section vmin
   :end-before: .. end vmin

.. include:: model_tables.rst
   :start-after: .. section reads
   :end-before: .. end reads

.. include:: model_tables.rst
   :start-after: .. section margins
   :end-before: .. end margins

.. include:: model_tables.rst
   :start-after: .. section stages
   :end-before: .. end stages

5. Simulation time
==================

The CPU time of each run of V1 is listed below by deck, from the bench's
own log, with the peak memory of its largest simulation (the whole path).

======  ======  ==========  ======  ====  ========  =====  ===========
Corner  Blocks  Whole path  write1  hold  readtime  Total  Peak (MiB)
======  ======  ==========  ======  ====  ========  =====  ===========
tt      108     269         77      96    45        595    2749
ss      113     668         99      162   60        1101   2749
ff      69      245         69      81    46        510    2749
snfp    111     727         81      149   65        1134   2749
fnsp    68      241         66      89    50        514    2749
total   468     2150        392     577   266       3854   2749
======  ======  ==========  ======  ====  ========  =====  ===========

The run at fnsp and -40 °C adds one whole-macro run to the sign-off. In
run MF1 it took 184 s of CPU with a peak of 2,997 MiB, of which the whole
path took 119 s and the three blocks decks 65 s. In run MF2, which ran
beside MF3, it took 219 s, against 453 s for the whole bench at fnsp and
85 °C, of which the write-one, hold and read time samples took 262 s.

The machine ran other simulations beside V1, and a run is charged far more
under that load than in run C7, in which the bench of five corners took
1,552 s. The bench as it stood in C7 (commit b1ba084) was therefore run
beside V1 at two corners: 1,053 s at ss (run B1) and 873 s at tt (run B2),
against 1,101 s and 595 s for the present bench. The present bench pays
for its second whole-path run at ss and snfp and for its read samples by
drawing its samples in batches of ten (write1 99 s against 193 s, hold
162 s against 334 s at ss) and by leaving out the DC read headroom decks
(64 s at ss). Taking the decks of B1 and B2 as a guide for the other three
corners, the bench as in C7 would have taken about 4,500 s under the load
of V1, so the present bench costs about 14 % less, which is about 1,330 s
at the charge of run C7. This is an estimate for ff, snfp and fnsp, where
the earlier bench was not run again.
