# ammportfile

ammportfile is a 16-word by 16-bit register file with one write port and one read port, built at transistor level on SKY130 for 1.5 V to 1.95 V and -40 °C to 85 °C. It holds the packet-descriptor queue of a network switch port: ingress writes one descriptor while egress reads another in the same 100 MHz cycle, and an idle port sleeps with its contents kept. Each bit is an 8T cell whose write half is a latch written through one low-Vt NMOS device from a single write bit line, and whose read half is an inverter on VDDV driving the read bit line through a low-Vt NMOS device, so the read needs no precharge. A PMOS header gates VDDV, which feeds the periphery and the cells' read inverters, while the latches stay on VDD.

The design has passed its first whole circuit and the review of it. Every block is at transistor level. The write of a one is judged within the macro's own self-timed write pulse, and the corners have been crossed once outside CI (`doc/crossings.rst`). The array is drawn in Magic with a ring of dummy cells, clean in DRC and LVS and signed off alone by `signoff/array.toml`, and the macro benches simulate its extraction (`doc/array_layout.rst`). The verdict of the sign-off run is SIGNOFF OPEN, because active power and the model stand in `signoff/pending`.

## 1. Block diagram

The macro contains these blocks. Leaf cells are xschem schematics in `xschem/`, the levels above are SPICE in `spice/`, and the sequencer is SystemVerilog in `rtl/`.

```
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
```

| Block | Cell | Contents |
|---|---|---|
| Bitcell | `ammportfile_bitcell` | Latch on VDD with a low trip on the Q side for the write of one, low-Vt write and read access devices, read inverter on VDDV |
| Array | `ammportfile_array` | 16 x 16 cells in a ring of dummy cells, drawn by `layout/ammportfile_array.tcl` and typed out flat as drawn by `scripts/gen_netlists.py`. The macro benches simulate its extraction, with the couplings under 0.1 fF grounded by `scripts/reduce_coupling.py` |
| Row decoders | `ammportfile_predec`, `ammportfile_wldrv` | 2-to-4 predecoders with an enable, a NAND2 and a NOR2 driver per row whose NMOS clamps the wordline while CLAMP is high |
| Write driver | `ammportfile_wdrv` | Tristate inverter per column on VDDV, enabled by the write pulse of an access that READY qualified |
| Read receiver | `ammportfile_rx` | Skewed inverter with a low-Vt input, PMOS half-keeper, and an isolation NOR on VDD that forces RDATA low outside an access |
| Header | `ammportfile_header` | 20 high-Vt PMOS segments of 6 um between VDD and VDDV |
| Control | kit cells | sky130_fd_sc_hd input flops on VDDV with a clock buffer per port, the write pulse timer and phase gate, the always-on clock-hold OR gate and the CLAMP, HDR_OFF and OFF buffers |
| Sequencer | `ammportfile_seq` | Power-mode state machine, run in every macro testbench through d_cosim with Verilator |

## 2. Pins

Every input is captured at the rising edge of CLK, except RESET_N, whose assertion is asynchronous. SLEEP must change within 2.5 ns after CLK rises.

| Pin | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | clock, 100 MHz, running in power-down too |
| WE | in | 1 | write enable |
| WADDR | in | 4 | write row |
| WDATA | in | 16 | write data |
| RADDR | in | 4 | read row, read every cycle |
| RDATA | out | 16 | read data, flow-through, low unless READY was high at the edge |
| SLEEP | in | 1 | power-down request |
| RESET_N | in | 1 | sequencer reset, low active |
| READY | out | 1 | the next edge accepts an access |
| VDD, VSS | supply | | always-on supply and ground |

## 3. Operation

An access is performed exactly when READY is high at its rising edge. The read path is static: the captured read row drives one RWL for the whole cycle, and RDATA follows one access time after the edge. The write happens in a pulse that opens once the captured write address has settled, timed by a replica of the write flops, and closes at the next rising edge of CLK (`doc/write_timing.rst`). A read and a write of the same row in one cycle give undefined RDATA for that cycle.

At the edge that captures SLEEP high, READY falls and the access of that edge completes. One edge later CLAMP rises, which clamps all 32 wordlines low, and one edge after that the sequencer is asleep, so HDR_OFF (asleep AND SLEEP) turns the header off and holds the sequencer's clock high. SLEEP falling turns the header on at once, and the first edge that captures SLEEP low releases CLAMP and raises READY. The sequencer's access flop holds READY as it was at each edge, and it gates both the write phase and RDATA of the cycle that follows.

## 4. Results

The table below lists every row of the specification and the project's own rows. `signoff/pending` lists every row and part that is not met or not built, with its reason and best figure.

Run C3 is `.ci/run` on a clean clone of commit 8c1d5c9, beside a copy of the shared lock, on this machine (8 cores, ngspice 45, sky130A). Analog figures come from the schematic with estimated wire loads, the sequencer's from its RTL and its routed netlist. No figure comes from an extracted layout or the model yet. Run C3 stopped at one project row, wtiming_droop (45.4 mV against the 45 mV at which write1 searches), so the header's 20 segments were widened from 5 um to 6 um, and write1 then took the drawn array's extracted WBL wiring (24.4 fF) in place of the 13 fF estimate. Run W5 is `signoff sim` of wtiming and write1 at snfp and sleep at ff on the commit that follows 8c1d5c9 with that change.

| Row | Limit | Value | Worst corner | Source | Run |
|---|---|---|---|---|---|
| func_tt, march errors at typical | 0 bits | 0 | tt | schematic | C3 |
| func, march errors | 0 bits | 0 at every corner | all five | schematic | C3 |
| t_access, clock to RDATA | at most 5 ns | 4.61 ns | ss, -40 °C | schematic | C3 |
| t_access_stretch | at most 3.5 ns (stretch) | 4.61 ns, missed | ss, -40 °C | schematic | C3 |
| write1 goal, mean less 5 sigma within the 8.4 ns pulse (200 samples) | at least 0 V | 0.089 V (mean 0.1369 V, sigma 9.6 mV, VDDV 45 mV low, WBL with its extracted 24.4 fF) | snfp | schematic | W5 |
| hold_snm, mean less 6 sigma (200 samples, 1.5 V) | at least 0.15 V | 0.330 V (mean 0.365 V, sigma 5.8 mV) | fnsp | schematic | C3 |
| i_sleep, power-down current | at most 5 uA | 0.77 uA | ff | schematic, sequencer leakage from Liberty | W5 |
| t_wake, wake to ready | at most 20 ns | 11.13 ns | snfp | schematic | C3 |
| wake_errors | 0 bits | 0 at every corner | all five | schematic | C3 |
| p_active, active power | at most 0.4 mW | 0.625 mW, missed | tt | schematic | C3 |
| model_access_error | at most 15 % | not built | | model | |
| vmin_1ppm_stretch | at most 1.4 V (stretch) | not built | | model | |
| seq_bench_failures | 0 | 0 | | RTL | C3 |
| seq_reset_unknowns | 0 | 0 | | RTL | C3 |
| seq_setup_slack, 5 % derate | at least 0 ns | 2.173 ns | slow | routed netlist | C3 |
| seq_hold_slack, 5 % derate | at least 0 ns | 0.257 ns | fast | routed netlist | C3 |
| seq_route_violations | 0 | 0 | | routed layout | C3 |
| read_headroom, mean less 4 sigma (own row) | at least 0.15 V | 0.374 V (mean 0.435 V, sigma 15.3 mV) | snfp | schematic | C3 |
| write0_time, every one of 200 samples (own row) | at most 2.35 ns | 1.63 ns | snfp | schematic | W5 |
| write1 DC margin, mean and sigma (own stretch rows) | printed | 0.233 V, 10.2 mV | snfp | schematic | C3 |
| wtiming_pulse (own row) | at least 8.4 ns | 8.51 ns | snfp | schematic | C3 |
| wtiming_droop (own row) | at most 45 mV | 39.4 mV | snfp | schematic | W5 |
| wtiming_release_lead (own rows) | at least 0.1 ns | 0.262 ns | ff, 85 °C | schematic | C3 |
| wtiming_start_margin (own row) | at least 0 ns | 1.46 ns | snfp | schematic | C3 |
| wtiming_q_zero_peak (own row) | at most 0.2 V | 0.4 mV | ff | schematic | C3 |
| wtiming_wwl_glitch (own row) | at most 0.1 V | 25 mV | ff | schematic | C3 |
| t_access_ss_cold (own row) | at most 5 ns | 4.61 ns | ss, -40 °C | schematic | C3 |
| t_wake_late, SLEEP late in its window (own row) | at most 20 ns | 9.14 ns | ss | schematic | C3 |
| VDDV when SLEEP falls (own rows) | within 75 mV of 0 | -20 mV | ss | schematic | C3 |
| VDDV drift while i_sleep is averaged (own row) | at most 50 mV | 21 mV | ff | schematic | W5 |

The hold margin is shown at its worst corner. At the other corners, mean less 6 sigma is 0.402 V (tt), 0.434 V (ss), 0.364 V (ff) and 0.477 V (snfp). Access ranges from 1.08 ns at ff to 4.61 ns at ss and -40 °C, and the access bench also prints the delay of each stage. The write-one margin within the pulse compares with -0.029 V for the first cell within its 4.7 ns pulse (`doc/failures/write-one-within-pulse.rst`). The wider header leaves the one-cell rows alone and was rerun only in wtiming and sleep (run W5), so the other macro figures are those of run C3 with the 5 um segments.

Run C1 predates the dummy ring, the extracted array in the macro benches and the wider read path. The drawn array is signed off alone by `signoff/array.toml`, whose own row holds the RBL ceiling of an extracted column at 0.84 V or more at tt, ss and ff. Run L3 of `doc/array_layout.rst` gives 1.036 V at ss from the extracted layout. With the extracted array in the macro, the read path was resized for the drawn loads, and access at ss and snfp at both temperatures is at most 4.47 ns, at ss and -40 °C (runs X6 to X9 of that document, section 6.2). Its section 6.3 gives the read headroom, write-one margin, active power and march of the resized cell. Active power with the extracted array is 0.875 mW at tt.

The corners are those of the specification's sign-off configuration.

| Corner | Kit section | Supply (V) | Temperature (°C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss | ss | 1.5 | -40 |
| ff | ff | 1.95 | 85 |
| snfp | fs (slow NMOS, fast PMOS) | 1.5 | -40 |
| fnsp | sf (fast NMOS, slow PMOS) | 1.5 | 85 |

## 5. Use

`make` builds the sequencer's Verilator library, the leaf netlists and the array's layout, then runs the march testbench at the typical corner. `make layout` alone draws the array into `build/layout/` and writes the extracted netlist that the macro benches simulate, and `make layout-png` redraws `doc/array_layout.png` with KLayout's Python module. `make test` is what CI runs: it builds everything from source, checks that the committed generated netlists and stimulus match their generators, runs the Python tests, runs one macro testbench from a copy of the tree under a path with capital letters (`make capital-path`), runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. Two long runs stay outside CI as make targets with their results in `doc/long_runs.rst`: `make sleep-entry` and `make march-worst`. The corner crossings of `doc/crossings.rst` are run with `signoff sim tests/long/ammportfile_crossings.toml BENCH --corner NAME`.

The project needs these tools on the path: ngspice 45 with its XSPICE code models and `vlnggen`, Verilator, Icarus Verilog, xschem, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, GNU make, Python 3 with numpy and pytest (`requirements.txt`, installed by `.ci/run`), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

## 6. Simulation time

CI may run on a machine of 2 cores and 24 GiB, and its limit is 120 minutes, so the simulations of one sign-off run, planted faults included, must add up to at most 9,000 s of CPU time. Every macro and one-cell deck ends by printing the CPU time and peak resident memory of its own ngspice process (`scripts/run_usage.py`). After the sign-off, `.ci/run` runs `make sim-time`, which collects those lines from `build/signoff/ammportfile` into a table of the form below, and fails on a run whose line is missing or garbled. `.ci/run` also passes `signoff run -j` the smaller of the number of cores and one run per 3 GiB of available memory, because a whole-macro run holds about 2,400 MiB.

The table below comes from run C3 of section 4 (`make sim-time` on its sign-off folder). The CPU times were taken with six runs at once on 8 cores, so they include some slowdown from the shared machine.

| Testbench | Fault | Runs | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|---|
| access |  | 10 | 1083 | 2745 |
| celltrip |  | 5 | 3 | 34 |
| hold |  | 1000 | 638 | 34 |
| march |  | 5 | 4591 | 2740 |
| power |  | 1 | 533 | 2739 |
| readhead |  | 200 | 460 | 114 |
| sleep |  | 1 | 298 | 2740 |
| wake |  | 5 | 3458 | 2740 |
| write1 |  | 200 | 186 | 49 |
| write1dc |  | 200 | 176 | 34 |
| wtiming |  | 8 | 793 | 2742 |
| access | receiver_skew | 1 | 93 | 2755 |
| total | | 1636 | 12310 | 2755 |
| seq_bench |  | command | not measured | not measured |
| seq_flow |  | command | not measured | not measured |
| seq_reset |  | command | not measured | not measured |
| seq_bench | seq_ready_late | command | not measured | not measured |

The simulations of run C3 add up to 12,310 s of CPU time, over the 9,000 s that a two-core CI machine allows, so the budget is not met and stands in `signoff/pending`. Measurement run M1 (`signoff run -j 2` on a copy of commit 4ed31ad, before the write pulse and the time-step change) added up to 7,498 s. The wake and march decks grew most, because they now take steps of at most 0.1 ns and 0.2 ns (`doc/failures/macro-time-step.rst`) and their runs overlapped more in run C3. Signoff's own work around each run is not counted, about 0.4 s for each one-cell run.

With the extracted array in the macro benches, the macro runs cost what the schematic ones did, because the couplings under 0.1 fF are grounded (`doc/array_layout.rst`, section 6.1). Measured with `/usr/bin/time` around `signoff sim`, one access run at ss and -40 °C took 95 s of CPU (run X6), the march at tt 1,111 s with no error (run M2), power at tt 448 s (run P3), and each held 2.96 GB at most. Before the couplings were grounded, the same access run took 305 s.

## 7. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | review findings DR-1 to DR-20, with their fixes and the runs that cover them |
| `doc/active_power.rst` | the attempts on active power and their figures |
| `doc/array_layout.rst` | the drawn array, its size, extracted wiring and sign-off |
| `doc/write_timing.rst` | the write pulse, its timer and its margins at every corner |
| `doc/crossings.rst` | the corner crossings run once outside CI and their results |
| `doc/long_runs.rst` | the power-down entry from full activity and the march with the worst write-one cell, kept as make targets |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
