==================================
Access and bit-failure model
==================================

1. Model
========

The model describes read access time and the probability that a bit fails
as functions of supply, at each corner of process and temperature. It is
the Python module ``ammportfile_model/model.py``, fitted by the model bench
(``model``, ``ammportfile_model/bench.py``) from block simulations at the
same corner, and it is checked against the transistors on one figure, the
access time at the corner's own supply.

Access time is the sum of three stage delays, each following the
alpha-power law in supply, and the slower of the reads of zero and one:

.. math::

   t_{stage}(V) = \frac{k\,V}{(V - V_t)^{\alpha}}, \qquad
   t_{access}(V) = \max_{read\ 0,\ 1} \sum_{stages} t_{stage}(V)

The stages are those of the access bench: CLK to RWL at half supply, RWL
to RBL at the receiver trip, and RBL to RDATA at half supply. Three
supplies and three parameters make each fit exact at the simulated points,
so the model interpolates between 1.5 V and 1.95 V and is not used outside
them. Vt may reach 95 % of the lowest supply. The read of a one slows
sharply towards 1.5 V at the cold corners, because the weak high of RBL
nears the receiver trip, and its last stage fits with Vt near 1.35 V. Vt
is then the supply at which that stage stops, not a device threshold.

A bit fails when any of its three margins falls below zero. The mean and
sigma of each margin are straight lines in supply, and each margin has a
normal tail:

.. math::

   P_i(V) = \Phi\!\left(-\frac{\mu_i(V)}{\sigma_i(V)}\right), \qquad
   P_{bit}(V) = 1 - \prod_i \bigl(1 - P_i(V)\bigr)

Vmin is the lowest supply above which fewer than one bit in a million
fails, sought from 1.0 V to 2.5 V. Below 1.5 V the fitted lines are
extrapolated, so a Vmin under 1.5 V rests on that extrapolation. A search
that ends at either edge is printed as the edge, with a note that the true
value lies beyond it.

2. Simulations
==============

The bench runs once at every corner of the specification and simulates
the following decks, all with the corner's models and temperature. The
schematic cells come from ``$SIGNOFF_NETLIST``, and the array's wiring is
summed from the extracted array in the same netlist.

=============  ==========================================================  ========  ==========
Deck           Contents                                                    Supplies  Samples
=============  ==========================================================  ========  ==========
blocks         read clock buffer, read decoder, row 15 and two columns of  3         nominal
               18 cells with RWL, RBL and the receivers, RDATA into a
               capture flop, and the write timer and write decoder
whole path     the access bench on the extracted array                     own       nominal
write1         write-one margin within the write pulse, as the write-one   3         50
               bench, WWL searched in 10 halvings
hold           hold noise margin in power-down, as the hold bench          3         50
readhead       RBL ceiling with 17 unselected cells, and the receiver      3         50 and 50
               trip in a deck of receivers alone
=============  ==========================================================  ========  ==========

The blocks carry the extracted wiring as lumped capacitors, each the sum
of every capacitor on one net of the extracted array (RWL15 30.2 fF, RBL0
32.2 fF, RBL1 32.2 fF, WWL15 23.7 fF and WBL0 31.3 fF in the present
drawing). The other 14 read access gates of each read row, and the 16
write access gates of the written row, are each one device of their total
width, which loads a wordline as its gates do. The clock pins of the 16
data flops and the enables of the 16 write drivers are capacitors. The 17
unselected access devices on each sampled RBL stay 17 devices of 2 µm,
because one device of 34 µm falls in another size bin of the kit's model
and leaked less, which raised the ceiling by 54 mV in a trial.

The write-one margin at each supply is searched within the WWL pulse that
the blocks deck measures at that supply, and with VDDV lowered by a droop
of 45 mV at 1.5 V that grows with the square of the supply. The write
timing rows hold the droop to 45 mV at snfp, and the square law covers
every corner's write timing run of C6 (73 mV at ff and 1.95 V against
76 mV here).

Mismatch is switched on in a copy of the corner's header, with one fixed
seed for each deck and supply. The 50 samples of a deck are 50 copies of
its circuit in one run, each with its own mismatch draw. The ceiling and
the trip of the read headroom are drawn in two decks and paired by sample.

3. Results
==========

.. include:: model_tables.rst
   :start-after: .. section access
   :end-before: .. end access

.. include:: model_tables.rst
   :start-after: .. section margins
   :end-before: .. end margins

.. include:: model_tables.rst
   :start-after: .. section stages
   :end-before: .. end stages
