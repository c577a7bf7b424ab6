==================================================
ammportfile 16 x 16 two-port register file
==================================================

1. Description
==============

ammportfile is a register file of 16 words by 16 bits with one write port
and one read port, built at transistor level on SKY130 for 1.5 V to 1.95 V
and -40 °C to 85 °C. A write and a read of different rows are performed in
the same 100 MHz cycle, and the macro can be powered down with its
contents kept. It serves as the packet-descriptor queue of a network switch
port.

Each bit is an 8T cell. Its write half is a latch on VDD, written through
one low-Vt NMOS device from a single write bit line (WBL). Its read half is
an inverter on VDDV that drives the read bit line (RBL) both ways through a
low-Vt NMOS device, so the read needs no precharge. A PMOS header gates
VDDV, which feeds the periphery and the read inverters of the cells, while
the latches stay on VDD. A power-mode sequencer in SystemVerilog clamps the
wordlines and turns the header off in power-down.

The macro contains the blocks below.

::

   WADDR WE WDATA          RADDR          CLK  SLEEP  RESET_N
     |    |   |              |              |     |      |
  +--v----v---v--+     +-----v-----+     +--v-----v------v--+
  | input flops, |     | predecode |     | sequencer (VDD)  |--> READY
  | write phase  |     | and flops |     +---+----+-----+---+
  +--+--------+--+     +-----+-----+         |    |     | HDR_OFF
     |        |              |          CLAMP|    |ACCESS v
  +--v------+ |        +-----v-----+         |    |  +----------+
  | write   | |        | read      |         |    |  | header   |--> VDDV
  | decoder |<|--------| decoder   |<--------+    |  +----------+
  +--+------+ | CLAMP  +-----+-----+         |    |
     | 16 WWL |              | 16 RWL        |    |
  +--v--------|--------------v--+            |    |
  |     16 x 16 8T array        |            |    |
  +--+--------|-------------+---+            |    |
     | 16 WBL |             | 16 RBL         |    |
  +--v--------v--+   +------v-------------+  |    |
  | write        |<--| receivers, half    |<-+----+
  | drivers      |   | keepers, isolation |
  +--------------+   +------+-------------+
                            v RDATA[15:0]

The blocks and their cells are listed in the following table.

================  ================================================  =======================================================
Block             Cell                                              Contents
================  ================================================  =======================================================
Bitcell           ``ammportfile_bitcell``                           latch on VDD with a low trip on the Q side, low-Vt
                                                                    write and read access devices, read inverter on VDDV
Array             ``ammportfile_array``                             16 x 16 cells in a ring of dummy cells, drawn in Magic
Row decoders      ``ammportfile_predec``, ``ammportfile_wldrv``     2-to-4 predecoders with an enable, a NAND2 and NOR2
                                                                    driver per row, clamped low while CLAMP is high
Write driver      ``ammportfile_wdrv``                              tristate inverter per column on VDDV
Read receiver     ``ammportfile_rx``                                skewed inverter with a low-Vt input, PMOS half-keeper,
                                                                    isolation NOR on VDD that holds RDATA low
Header            ``ammportfile_header``                            20 high-Vt PMOS segments of 10 um between VDD and VDDV
Control           sky130_fd_sc_hd cells                             input flops on VDDV, write pulse timer and phase gate,
                                                                    always-on clock hold and buffers
Sequencer         ``ammportfile_seq``                               power-mode state machine on VDD
================  ================================================  =======================================================

2. Pins
=======

Every input is captured at the rising edge of CLK, except RESET_N, whose
assertion is asynchronous. The pins are listed below.

=========  =========  =====  ==========================================================
Pin        Direction  Width  Function
=========  =========  =====  ==========================================================
CLK        in         1      clock, 100 MHz, kept running in power-down
WE         in         1      write enable
WADDR      in         4      write row
WDATA      in         16     write data
RADDR      in         4      read row, read every cycle
RDATA      out        16     read data, flow-through, low unless READY was high at the edge
SLEEP      in         1      power-down request, changed within 2.5 ns after CLK rises
RESET_N    in         1      sequencer reset, active low
READY      out        1      high when the next edge accepts an access
VDD, VSS   supply            always-on supply and ground
=========  =========  =====  ==========================================================

A sky130_fd_sc_hd flop on CLK in the host can drive every input directly.
Each write input passes a delay cell ahead of its flop and each RADDR
input one ahead of its predecoder, so every hold time is negative. Setup
and hold in ns against CLK are listed below, both taken at half of VDD,
as the worst of rising and falling data. The write pins share one setup
time. The figures come from the input bench on the schematic periphery
(run IB1 at ss and ff, run IB2 at tt, snfp and fnsp of
``doc/run_log.rst``).

======  ===========  ===========  =======  ==========  ==========  ===========  ==========
Corner  Temp (C)     Setup write  Hold WE  Hold WADDR  Hold WDATA  Setup RADDR  Hold RADDR
======  ===========  ===========  =======  ==========  ==========  ===========  ==========
ss      -40          0.360        -0.258   -0.258      -0.207      0.649        -0.250
ss      85           0.296        -0.201   -0.201      -0.201      0.492        -0.225
tt      -40          0.140        -0.088   -0.088      -0.088      0.292        -0.124
tt      85           0.160        -0.115   -0.115      -0.115      0.274        -0.132
ff      -40          0.100        -0.072   -0.072      -0.072      0.198        -0.092
ff      85           0.113        -0.087   -0.087      -0.087      0.204        -0.101
snfp    -40          0.245        -0.111   -0.111      -0.111      0.339        -0.175
snfp    85           0.222        -0.116   -0.116      -0.116      0.320        -0.179
fnsp    -40          0.420        -0.364   -0.340      -0.340      0.659        -0.252
fnsp    85           0.316        -0.280   -0.280      -0.280      0.472        -0.202
======  ===========  ===========  =======  ==========  ==========  ===========  ==========

3. Operation
============

3.1 Write and read
------------------

An access is performed exactly when READY is high at its rising edge. The
read path is static. The captured read row drives one RWL for the whole
cycle, and RDATA follows one access time (t_access) after the edge. The
write is performed in a pulse that opens once the captured write address
has settled, timed by a replica of the write flops, and closes at the next
rising edge of CLK. A read and a write of the same row in one cycle give
undefined RDATA for that cycle.

3.2 Power-down and wake
-----------------------

At the edge that captures SLEEP high, READY falls and the access of that
edge completes. One edge later CLAMP rises and holds all 32 wordlines low,
and one edge after that the header is turned off and the sequencer's clock
is held. RDATA is held low from the first edge at which READY is low.
SLEEP falling turns the header on at once, and the first edge that
captures SLEEP low releases CLAMP and raises READY. The wake time (t_wake)
runs from SLEEP falling to READY rising.

The diagram below shows a write of row A, a read of row A, a power-down and
a wake at the pins. It is drawn from a description in
``scripts/datasheet_plots.py`` and is not a simulation. The two times on it
are marked with their limits from the specification.

.. image:: timing.png

4. Electrical characteristics
=============================

4.1 Operating conditions
------------------------

The macro is specified over the conditions below.

================  =====  =====  =====  ====
Parameter         Min    Typ    Max    Unit
================  =====  =====  =====  ====
Supply VDD        1.5    1.8    1.95   V
Temperature       -40    27     85     °C
Clock frequency          100           MHz
================  =====  =====  =====  ====

4.2 Characteristics
-------------------

.. include:: datasheet_tables.rst
   :start-after: .. section summary
   :end-before: .. end summary

Every figure is simulated at the five corners of section 9 unless its
corner is named. The read access is taken at -40 °C and at 85 °C at each
corner. "Extracted array" means the schematic periphery with the
extracted array, as section 9 describes.

.. include:: datasheet_tables.rst
   :start-after: .. section electrical
   :end-before: .. end electrical

The power-down current is taken with every cell, the dummies included,
holding zero. Contents holding ones draw more, 1.52 µA with every cell
holding one and 1.54 µA with one word and both dummy columns holding one
(runs S6 and S5, extracted array), within the same limit.

Active power is not met and stands open (section 8). The read access
meets the row of the specification and its stretch goal at every corner.

.. include:: datasheet_tables.rst
   :start-after: .. section corners
   :end-before: .. end corners

4.3 Power-down and wake waveform
--------------------------------

.. include:: datasheet_tables.rst
   :start-after: .. section wake
   :end-before: .. end wake

5. Margins
==========

Margins are taken on one bitcell with fixed-seed mismatch samples drawn
from the kit's mismatch models. The margin of each sample is defined as
follows.

====================  ===========================================================================
Margin                Definition
====================  ===========================================================================
Write-one margin      VDDV less the lowest WWL level that still writes a one within the
                      macro's write pulse, with the pulse width and VDDV droop that the macro
                      has at snfp and WBL loaded with the extracted wiring of the array
Hold noise margin     static noise margin of the latch in power-down with VDDV and both
                      wordlines at 0 V, the smaller lobe of the butterfly with WBL at 0 V
                      and at VDD
Read time             clock to RDATA of the read path, every device under mismatch, with RBL
                      starting at the other value, the 15 other rows and the two dummy rows
                      of the column holding the other value and VDDV 45 mV low
Read headroom         RBL's DC ceiling less the receiver trip at nominal mismatch, printed
                      only, since RBL never reaches its DC level within the cycle
====================  ===========================================================================

.. include:: datasheet_tables.rst
   :start-after: .. section margins
   :end-before: .. end margins

.. include:: datasheet_tables.rst
   :start-after: .. section sampled
   :end-before: .. end sampled

6. Design checks
================

The project holds the macro to rows of its own beside those of the
specification. They cover the read time with mismatch, the setup and hold
of the inputs, the march at ff and -40 °C, the write pulse and its two
ends, the VDDV level at wake and the settling of VDDV in power-down.

.. include:: datasheet_tables.rst
   :start-after: .. section checks
   :end-before: .. end checks

The sequencer is run as RTL in every macro testbench. Its own bench, its
reset test and its routed layout are held to the rows below.

.. include:: datasheet_tables.rst
   :start-after: .. section sequencer
   :end-before: .. end sequencer

7. Model and area
=================

7.1 Model
---------

The model predicts access time and bit-failure probability against supply
with numpy and scipy (``doc/model.rst``). At each corner the model bench
simulates the blocks of the read path with the array's extracted wiring
as lumped loads, and 50 mismatch samples of the write-one margin, the hold
margin and the read time from RWL to RDATA, at 1.5 V, 1.725 V and 1.95 V.
Each stage delay is fitted to the alpha-power law and the stages are
summed, and each margin's mean and sigma are fitted as straight lines in
supply with a normal tail. A bit fails when its write of a one, its hold
or its read of either value within the 10 ns cycle fails, and Vmin is the
supply below which more than one bit in a million fails. The access time
of the model is compared with the access bench's whole path on the
extracted array at a supply that was not fitted, 1.45 V at ss and snfp.

.. include:: model_tables.rst
   :start-after: .. section access
   :end-before: .. end access

.. include:: datasheet_tables.rst
   :start-after: .. section model
   :end-before: .. end model

7.2 Area
--------

The array is drawn and its size is given below, from the drawn layout of
run L6 (``make layout`` on commit d25e357). The periphery is not drawn, so
no area of the whole macro is given. A flip-flop array of sky130_fd_sc_hd
cells (edfxtp_1 and mux4_1) takes about 55 µm² a bit as placed, by the
kit's Liberty areas, and the latch-based DFFRAM macro of 512 bytes about
38 µm² a bit with its periphery.

==============================  ===================
Quantity                        Value
==============================  ===================
Cell                            5.09 x 4.96 µm
Array with dummies and taps     100.02 x 89.28 µm
Area per bit                    34.9 µm²
==============================  ===================

The figure below shows the lower left corner of the drawn array (run L6,
layout): the left tap column, the left dummy column, a tap column, bit
columns 0 and 1 and part of column 2, with the lower dummy row and rows 0
and 1.

.. image:: array_layout.png

8. Open items
=============

The sign-off of the macro ends SIGNOFF OPEN because the rows and parts
below are not met. Each stands in ``signoff/pending`` with its reason.

=========================  ==================================================================
Item                       State
=========================  ==================================================================
p_active                   not met at tt, out of reach with the specification's cell after
                           three recorded attempts (``doc/active_power.rst``, section 10)
vmin_1ppm_stretch          stretch goal not met, since the read of a one within the cycle sets
                           Vmin at ss and snfp
ci_cpu_budget              simulations of one sign-off run over the 9,000 s of CPU time that
                           CI allows (section 9)
ci_two_core_time           a clean-clone CI run pinned to two cores takes longer than 100
                           minutes on this machine
write_assist               the write assist for deeper queues is not built (design review,
                           DR-26 to DR-28)
fault_write1_goal          the access-width fault is caught by the row on every write-one
                           sample, because signoff takes no goal as a fault's target
=========================  ==================================================================

9. Simulation conditions
========================

The figures are simulated in ngspice 45 with the sky130A PDK and judged by
the sign-off command ``signoff``. Run T2H is ``.ci/run`` on a clean clone
of commit 376cde9 pinned to two cores, which runs ``signoff run`` on both
configurations two macro runs at once, the macro decks factoring their
matrix with KLU at a pivot tolerance of 0.1, on the compact array with N1
at L 0.35 um and NA in fingers of 2.5 um. The CPU time of the simulations
of a whole run is given in ``doc/run_log.rst``, section 4. ``make datasheet RUN=NAME`` writes the
tables and plots again from the last sign-off run and names that run in
them.

The corners are those of the specification.

======  ==============================  ==========  ================  ===========================
Corner  PDK section                     Supply (V)  Temperature (°C)  Resistors and capacitors
======  ==============================  ==========  ================  ===========================
tt      tt                              1.8         27                typical
ss      ss                              1.5         -40               high
ff      ff                              1.95        85                low
snfp    fs (slow NMOS, fast PMOS)       1.5         -40               typical
fnsp    sf (fast NMOS, slow PMOS)       1.5         85                typical
======  ==============================  ==========  ================  ===========================

The macro testbenches simulate the schematic of the periphery, with its
wire loads estimated, around the extracted array. The array is extracted
by Magic with capacitance only, and its couplings under 0.1 fF are
grounded. Every finger keeps its drawn width, because a device merged to
the summed width would sit in a wider width bin of the kit's models and
understate the cells' off-current, so the power-down current is taken on
the fingers as drawn. Equal fingers of a device are counted into one
instance. The sign-off command labels these figures as schematic because
the periphery is not drawn. The one-cell testbenches simulate the bitcell's schematic,
with the extracted wiring of the bit line where the testbench has one. The
row of the array configuration is taken on the extracted array alone. The
testbenches and their runs in one sign-off are listed below.

==============  ============================================  ======================  ====
Testbench       Netlist                                       Conditions              Runs
==============  ============================================  ======================  ====
march           schematic periphery, extracted array,         every corner, ff also   6
                inputs from host flops                        at -40 °C
access          schematic periphery, extracted array          every corner, -40 °C    10
                                                              and 85 °C
wtiming         schematic periphery, extracted array          every corner, ff at     7
                                                              -40 °C and 1.5 V
sleep           schematic periphery, extracted array          ff, every cell holding  1
                                                              zero
wake            schematic periphery, extracted array          every corner            5
power           schematic periphery, extracted array          tt                      1
write1          bitcell schematic                             snfp, 200 samples       200
hold            bitcell schematic                             every corner at 1.5 V,  1000
                                                              200 samples
readhead        bitcell schematic                             ss, nominal             1
readpath        read path schematic, extracted bit-line and   ss and snfp, -40 °C,    400
                wordline wiring                               200 samples each
inputs          input flops, delay cells and clock buffers    ss and ff, -40 °C and   4
                of the periphery schematic                    85 °C
seq_cosim       sequencer RTL through d_cosim alone           tt                      1
celltrip        bitcell schematic                             every corner            5
model           read path blocks and margin samples on the    every corner, three     5
                bitcell schematic with extracted wiring,      supplies, 50 samples
                whole path on the extracted array             a margin deck
array_read      extracted array alone                         tt, ss, ff              3
seq_bench       RTL in Icarus Verilog                         once                    1
seq_reset       RTL in Icarus Verilog                         once                    1
seq_flow        routed netlist, OpenROAD                      slow and fast corners   1
==============  ============================================  ======================  ====

In the macro testbenches every input reaches the macro through a kit
buffer (sky130_fd_sc_hd__buf_2, and clkbuf_4 for CLK) on its own supply,
except in the march, where WE, WADDR, WDATA and RADDR come from
sky130_fd_sc_hd__dfxtp_1 flops on CLK as a host would drive them. The
access testbench writes the inverse word into row 0 at its timed edge.
RDATA0 and RDATA1 drive sky130_fd_sc_hd__dfxtp_1 capture flops, and the
other outputs are loaded with the D-pin capacitance of that flop (1.81 fF).
The sequencer runs as RTL through d_cosim, so the power-down current adds
its leakage from the kit's ff Liberty (182.2 nW).
