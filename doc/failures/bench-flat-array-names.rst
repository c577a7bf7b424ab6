Benches that still reached into the array's schematic
=====================================================

Once the macro benches took the extracted array, two of them broke. In run
I1 (``doc/array_layout.rst``, section 6.4) the write timing bench gave no
value at any corner, with "no such vector qzero0". In the first clean-clone
CI run of commit 2a6467e, ``make capital-path`` failed before the sign-off
with "there is no file build/layout/ammportfile_array_sim.spice".

Cause
-----

The write timing deck probed the stored zeros as ``xr0c1.q``, a node of the
hierarchical array schematic, which the flat array and its extraction name
``xr0c1_q``. The capital-path test copies the tracked tree and built only
the sequencer and the leaf netlists in the copy, while the access bench now
needs the array's extracted netlist, which only ``make layout`` writes.

Fix
---

The deck probes the flat names, which reach the schematic and the
extraction alike. The capital-path test runs ``make seq leaf layout`` in
its copy. Run C4 passed both.
