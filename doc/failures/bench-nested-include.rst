Load file not found by the model bench
======================================

When the RDATA, READY and clock-pin loads moved into their own file
(``benches/ammportfile_loads.spice``), both bench harnesses included it as
``benches/ammportfile_loads.spice``. Run LD1 of ``doc/run_log.rst`` checked access,
wake and the march through signoff, whose decks find that name on the
project's source path. The model bench writes its whole-path deck with
absolute includes and runs ngspice without that path, so in run C11 every
whole-path run stopped at the include, and the rows model_access_error,
vmin_1ppm and vmin_1ppm_snfp gave no value at any corner.

Cause
-----

The include was named from the project's root, which only signoff's decks
search, and LD1 ran the benches that signoff runs but not the model bench,
which includes the same harness by another route.

Fix
---

The harnesses name the load file from their own folder
(``.include ammportfile_loads.spice``), which ngspice tries first. The
model's whole-path deck of C11 at tt and a signoff access and march run at
tt were read in without an error before the next clean-clone run.
