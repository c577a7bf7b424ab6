# ammportfile

ammportfile is a 16-word by 16-bit register file with one write port and one read port, built at transistor level on SKY130 for 1.5 V to 1.95 V and -40 °C to 85 °C. It holds the packet-descriptor queue of a network switch port, in which ingress writes one descriptor while egress reads another in the same 100 MHz cycle, and an idle port sleeps with its contents kept. Each bit is an 8T cell whose write half is a latch written through one low-Vt NMOS device from a single write bit line, and whose read half is an inverter on VDDV driving the read bit line through a low-Vt NMOS device, so the read needs no precharge. A PMOS header gates VDDV, which feeds the periphery and the cells' read inverters, while the latches stay on VDD.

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
| Array | `ammportfile_array` | 16 x 16 cells in a ring of dummy cells, drawn by `layout/ammportfile_array.tcl` and typed out flat as drawn by `scripts/gen_netlists.py`. The macro benches simulate its extraction with the couplings under 0.1 fF grounded and every finger at its drawn width, equal fingers counted into one instance by `scripts/reduce_coupling.py`, because a device merged to the summed width would sit in a wider width bin of the kit's models and understate the cells' off-current, so the power-down current is taken on the fingers as drawn |
| Row decoders | `ammportfile_predec`, `ammportfile_wldrv` | 2-to-4 predecoders with an enable, a NAND2 and a NOR2 driver per row whose NMOS clamps the wordline while CLAMP is high, two such drivers in parallel on each RWL |
| Write driver | `ammportfile_wdrv` | Tristate inverter per column on VDDV, enabled by the write pulse of an access that READY qualified |
| Read receiver | `ammportfile_rx` | Skewed inverter with a low-Vt input, PMOS half-keeper, and an isolation NOR on VDD that forces RDATA low outside an access |
| Header | `ammportfile_header` | 20 high-Vt PMOS segments of 10 um between VDD and VDDV |
| Control | kit cells | sky130_fd_sc_hd input flops on VDDV with a clock buffer per port (dfxtp_2 on the read side), a delay cell ahead of each input flop or predecoder, the write pulse timer and phase gate, the always-on clock-hold OR gate and the CLAMP, HDR_OFF and OFF buffers |
| Sequencer | `ammportfile_seq` | Power-mode state machine, run in every macro testbench through d_cosim with Verilator |

## 2. Results

The table below lists every row of the specification and the project's own rows from run T2H, `.ci/run` on a clean clone of commit 376cde9 pinned to two cores, each with its source (section 6). The run log, `doc/run_log.rst`, lists every run in its section 1. `signoff/pending` lists every row and part that is not met or not built, with its reason and best figure. The datasheet's tables and plots, `doc/datasheet.rst`, and the model's tables in `doc/model.rst` come from the same run.

| Row | Limit | Value | Worst corner | Source | Run |
|---|---|---|---|---|---|
| func_tt, march errors at typical, inputs from host flops | 0 bits | 0 | tt | extracted compact array | T2H |
| func, march errors, inputs from host flops | 0 bits | 0 at every corner | all five | extracted compact array | T2H |
| t_access, clock to RDATA beside a write of another row | at most 5 ns | 2.955 ns (read of one) | ss, -40 °C | extracted compact array | T2H |
| t_access_stretch | at most 3.5 ns (stretch) | 2.955 ns, met at all ten points (2.416 ns at fnsp and -40 °C) | ss, -40 °C | extracted compact array | T2H |
| write1 goal, mean less 5 sigma within the 8.4 ns pulse (200 samples) | at least 0 V | 0.103 V (mean 0.1406 V, sigma 7.6 mV) | snfp | schematic, WBL wiring of the compact array | T2H |
| hold_snm, mean less 6 sigma (200 samples, 1.5 V) | at least 0.15 V | 0.359 V (mean 0.389 V, sigma 5.0 mV) | fnsp | schematic | T2H |
| i_sleep, power-down current, every cell holding zero | at most 5 uA | 0.442 uA | ff | extracted compact array, sequencer leakage from Liberty | T2H |
| t_wake, wake to ready | at most 20 ns | 11.10 ns | snfp | extracted compact array | T2H |
| wake_errors, latches after two wakes and one read after each | 0 bits | 0 at every corner | all five | extracted compact array | T2H |
| p_active, active power | at most 0.4 mW | 0.892 mW, missed, out of reach | tt | extracted compact array | T2H |
| model_access_error, model against the whole path at an unfitted supply | at most 15 % | 9.0 % (model 3.48 ns, transistors 3.82 ns at 1.45 V) | ss | model, extracted compact array | T2H |
| vmin_1ppm_stretch, one failing bit in a million | at most 1.4 V (stretch) | 1.426 V, missed | snfp | model | T2H |
| seq_bench_failures | 0 | 0 | | RTL | T2H |
| seq_reset_unknowns | 0 | 0 | | RTL | T2H |
| seq_setup_slack, 5 % derate | at least 0 ns | 2.173 ns | slow | routed netlist | T2H |
| seq_hold_slack, 5 % derate | at least 0 ns | 0.257 ns | fast | routed netlist | T2H |
| seq_route_violations | 0 | 0 | | routed layout | T2H |
| vmin_1ppm, one failing bit in a million (own rows, every corner and snfp alone) | at most 1.5 V | 1.426 V (1.418 V at ss, 1.289 V at tt, 1.139 V at ff, 1.120 V at fnsp) | snfp | model | T2H |
| model_access_error_fnsp_cold, model against the whole path at fnsp and -40 °C (own row) | at most 15 % | 7.4 % (model 2.61 ns, transistors 2.82 ns at 1.45 V) | fnsp, -40 °C | model, extracted compact array | T2H |
| readpath goals, mean plus 4 sigma of clock to RDATA (own rows, 200 samples, ss, snfp and fnsp at -40 °C) | at most 5 ns | 4.03 ns (read of one, ss, mean 3.445 ns, sigma 0.145 ns), 2.90 ns (read of zero, fnsp) | ss, -40 °C | read path schematic, RBL and RWL wiring of the compact array | T2H |
| readpath_read1_samples_ss, every read of one at ss (own row, 200 samples) | at most 5 ns | 3.998 ns, the slowest of 200 samples | ss, -40 °C | read path schematic, RBL and RWL wiring of the compact array | T2H |
| read_headroom, DC, printed (own row) | printed | 0.559 V at nominal mismatch | ss | schematic | T2H |
| inputs_hold, every input (own rows) | at most -0.05 ns | -0.072 ns (WE, WADDR, WDATA) | ff, -40 °C | periphery schematic | T2H |
| inputs_setup, every input (own rows) | at most 1.0 ns | 0.649 ns (RADDR) | ss, -40 °C | periphery schematic | T2H |
| func_ff_cold, march from host flops at ff and -40 °C (own row) | 0 bits | 0 | ff, -40 °C | extracted compact array | T2H |
| write1_margin_samples, every one of 200 samples (own row) | at least 0 V | 0.124 V, the lowest of 200 samples | snfp | schematic, WBL wiring of the compact array | T2H |
| write0_time, every one of 200 samples (own row) | at most 2.35 ns | 1.787 ns | snfp | schematic, WBL wiring of the compact array | T2H |
| wtiming_pulse (own row) | at least 8.4 ns | 8.498 ns | snfp | extracted compact array | T2H |
| wtiming_droop, with a read beside the write (own row) | at most 45 mV | 40.7 mV | snfp | extracted compact array | T2H |
| wtiming_release_lead (own rows) | at least 0.1 ns | 0.234 ns | ff, 85 °C | extracted compact array | T2H |
| wtiming_start_margin (own row) | at least 0 ns | 1.462 ns | snfp | extracted compact array | T2H |
| wtiming_q_zero_peak (own row) | at most 0.2 V | 0.6 mV | ff | extracted compact array | T2H |
| wtiming_wwl_glitch (own row) | at most 0.1 V | 60.6 mV | ff | extracted compact array | T2H |
| t_access_ss_cold (own row) | at most 5 ns | 2.955 ns | ss, -40 °C | extracted compact array | T2H |
| seq_cosim_ready, seq_cosim_idle (own rows) | READY above 0.9 VDD, CLAMP and HDR_OFF below 0.1 VDD | 1 and 0 | tt | RTL in ngspice | T2H, capital-path check |
| t_wake_late, SLEEP late in its window (own row) | at most 20 ns | 9.06 ns | ss | extracted compact array | T2H |
| VDDV when SLEEP falls (own rows) | within 75 mV of 0 | -8.4 mV | ff | extracted compact array | T2H |
| VDDV drift while i_sleep is averaged (own row) | at most 50 mV | 17.6 mV | ff | extracted compact array | T2H |

Run T2H ended SIGNOFF PASS on the array and SIGNOFF OPEN on the macro: every row of the specification was met but active power, which is out of reach and may stand at a release, every goal was met, and all four planted faults were caught. The power-down current is taken with every cell, the dummies included, holding zero; contents holding ones draw up to 1.54 µA (runs S5 and S6 in `doc/run_log.rst`). Run X3, `signoff run --release` on commit f6b82ef, is the last release run, on the cell with N1 at L 0.15 µm.

## 3. Pins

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

The setup and hold time of every input are given in section 5.

## 4. Use

The macro is built and checked by the two commands below.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` as CI does, builds the sequencer's Verilator library, the leaf netlists and the array's layout, then runs the march testbench at the typical corner |
| `make test` | the check that CI runs through `.ci/run`, which builds everything from source, checks that the committed generated netlists and stimulus match their generators, runs the Python tests, runs the sequencer's own testbench (`benches/seq_cosim.sp`, its d_cosim core alone in ngspice) from a copy of the tree under a path with capital letters (`make capital-path`), runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`tests/test_makefile.py` holds make's default goal to that march. `.ci/run` runs `make test` and then `make sim-time` (section 7).

The project needs these tools on the path: ngspice 45 with its XSPICE code models and `vlnggen`, Verilator, Icarus Verilog, xschem, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, GNU make, Python 3 with numpy, scipy, pytest, matplotlib and pillow (`requirements.txt`, installed by `.ci/run`), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

`make layout` alone draws the array into `build/layout/` and writes the extracted netlist that the macro benches simulate, and `make layout-png` redraws `doc/array_layout.png` with KLayout's Python module. Two long runs stay outside CI as make targets with their results in `doc/long_runs.rst`, `make sleep-entry` and `make march-worst`. `make datasheet RUN=NAME` writes the tables and plots of `doc/datasheet.rst`, and the model's tables of `doc/model.rst`, from the last sign-off run and names that run in them. The corner crossings of `doc/crossings.rst` are run with `signoff sim tests/long/ammportfile_crossings.toml BENCH --corner NAME`. The split of active power by block and the bit-line and share-control models of `doc/active_power.rst` are run with `signoff sim tests/long/ammportfile_power.toml BENCH --corner tt`.

## 5. Operation

An access is performed exactly when READY is high at its rising edge. The read path is static: the captured read row drives one RWL for the whole cycle, and RDATA follows one access time after the edge. The write happens in a pulse that opens once the captured write address has settled, timed by a replica of the write flops, and closes at the next rising edge of CLK (`doc/write_timing.rst`). A read and a write of the same row in one cycle give undefined RDATA for that cycle.

At the edge that captures SLEEP high, READY falls and the access of that edge completes. One edge later CLAMP rises, which clamps all 32 wordlines low, and one edge after that the sequencer is asleep, so HDR_OFF (asleep AND SLEEP) turns the header off and holds the sequencer's clock high. SLEEP falling turns the header on at once, and the first edge that captures SLEEP low releases CLAMP and raises READY. The sequencer's access flop holds READY as it was at each edge, and it gates both the write phase and RDATA of the cycle that follows.

A flop of sky130_fd_sc_hd on CLK in the host can drive every input directly. Each write input passes a delay cell ahead of its flop, and each RADDR input one ahead of its predecoder, so every hold time is negative. The table below gives setup and hold in ns against CLK, both taken at half of VDD on the pin and on CLK, as the worst of rising and falling data. They come from `benches/inputs.sp` on the schematic periphery (runs IB1 at ss and ff and IB2 at tt, snfp and fnsp of `doc/run_log.rst`, `signoff sim signoff/ammportfile.toml inputs --corner C`). WE and WADDR have the same figures within the 3.9 ps step of the search.

| Corner | Temperature (°C) | Setup WE, WADDR, WDATA | Hold WE | Hold WADDR | Hold WDATA | Setup RADDR | Hold RADDR |
|---|---|---|---|---|---|---|---|
| ss | -40 | 0.360 | -0.258 | -0.258 | -0.207 | 0.649 | -0.250 |
| ss | 85 | 0.296 | -0.201 | -0.201 | -0.201 | 0.492 | -0.225 |
| tt | -40 | 0.140 | -0.088 | -0.088 | -0.088 | 0.292 | -0.124 |
| tt | 85 | 0.160 | -0.115 | -0.115 | -0.115 | 0.274 | -0.132 |
| ff | -40 | 0.100 | -0.072 | -0.072 | -0.072 | 0.198 | -0.092 |
| ff | 85 | 0.113 | -0.087 | -0.087 | -0.087 | 0.204 | -0.101 |
| snfp | -40 | 0.245 | -0.111 | -0.111 | -0.111 | 0.339 | -0.175 |
| snfp | 85 | 0.222 | -0.116 | -0.116 | -0.116 | 0.320 | -0.179 |
| fnsp | -40 | 0.420 | -0.364 | -0.340 | -0.340 | 0.659 | -0.252 |
| fnsp | 85 | 0.316 | -0.280 | -0.280 | -0.280 | 0.472 | -0.202 |

The project's rows hold every hold time at -0.05 ns or less and every setup time at 1.0 ns or less at ss and ff at both temperature ends, so that the host's own logic keeps the rest of the cycle after its clock-to-Q.

## 6. Simulation conditions

Access is timed with another row written in the same cycle, the read path is judged as a time with mismatch (`doc/read_path.rst`), every input can be driven by a kit flop on CLK, and the model's Vmin counts the read within the cycle. The macro decks factor their matrix with KLU at a pivot tolerance of 0.1. The macro rows simulate the extracted compact array (Magic's extraction, couplings under 0.1 fF grounded) with every finger at its drawn width, because a device merged to the summed width would sit in a wider width bin of the kit's models and understate the cells' off-current, so the power-down current is taken on the fingers as drawn. The periphery is simulated as schematic with its wire loads estimated, and the sign-off command labels the macro rows schematic because the periphery is not drawn. The one-cell and one-column rows (write1, hold, readhead, readpath) simulate schematic cells, as the specification asks, with the compact array's extracted wiring of the bit lines and wordlines where the bench has them (`tests/test_bench_wiring.py` holds those typed values to the extraction). The input bench simulates the periphery's input flops, delay cells and clock buffers as schematic. The model rows come from the model of `doc/model.rst`, fitted from block simulations of the schematic cells with the extracted wiring, and checked against the access bench on the extracted array. The sequencer's rows come from its RTL and its routed netlist.

The corners are those of the specification's sign-off configuration.

| Corner | Kit section | Supply (V) | Temperature (°C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss | ss | 1.5 | -40 |
| ff | ff | 1.95 | 85 |
| snfp | fs (slow NMOS, fast PMOS) | 1.5 | -40 |
| fnsp | sf (fast NMOS, slow PMOS) | 1.5 | 85 |

## 7. Simulation time

CI may run on a machine of 2 cores and 24 GiB, and its limit is 120 minutes, so the simulations of one sign-off run, planted faults included, must add up to at most 9,000 s of CPU time. Every macro and one-cell deck ends by printing the CPU time and peak resident memory of its own ngspice process (`scripts/run_usage.py`). After the sign-off, `.ci/run` runs `make sim-time`, which collects those lines from `build/signoff/ammportfile` into a table of the form below, and fails on a run whose line is missing or garbled. `.ci/run` also passes `signoff run -j` the smaller of the number of cores and one run per 3 GiB of available memory, because a whole-macro run holds about 2,860 MiB and the march with its host flops 3,196 MiB, and only six marches run in one sign-off.

Run T2H, `.ci/run` on a clean clone of commit 376cde9 pinned to two cores (taskset -c 0,1), is the last pinned run, and it passed. It took 6,236 s (103.9 minutes) of wall time, 3.9 minutes over the 100 minutes that the last clean-clone run may take pinned to two cores and within the 104.3 minutes of run T2E, with 11,292 s of simulation CPU, listed below as `make sim-time` printed it. The 100-minute part and the CPU budget stay in `signoff/pending` (ci_two_core_time, ci_cpu_budget).

| Testbench | Fault | Runs | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|---|
| access |  | 10 | 900 | 2997 |
| celltrip |  | 5 | 4 | 34 |
| hold |  | 1000 | 537 | 34 |
| inputs |  | 4 | 264 | 453 |
| march |  | 6 | 3629 | 3203 |
| model |  | 6 | 1504 | 2997 |
| power |  | 1 | 370 | 2992 |
| readhead |  | 1 | 2 | 128 |
| readpath |  | 600 | 717 | 139 |
| seq_cosim |  | 1 | 0 | 24 |
| sleep |  | 1 | 386 | 2993 |
| wake |  | 5 | 1161 | 2999 |
| write1 |  | 200 | 209 | 49 |
| wtiming |  | 7 | 679 | 2999 |
| model | access_width_vmin | 1 | 360 | 2997 |
| write1 | access_width_write1 | 200 | 287 | 49 |
| readpath | receiver_skew | 200 | 284 | 141 |
| total | | 2248 | 11292 | 3203 |
| seq_bench |  | command | not measured | not measured |
| seq_flow |  | command | not measured | not measured |
| seq_reset |  | command | not measured | not measured |
| seq_bench | seq_ready_late | command | not measured | not measured |

The run log (`doc/run_log.rst`, sections 4 to 6) splits the time of run T2E, whose benches T2H runs again, between the specification's rows, the project's rows and the planted faults, and gives the tables of the earlier runs and the cuts made to shorten a run.

## 8. Area

The array is drawn in Magic as a compact cell in a ring of dummy cells, clean in DRC and LVS and signed off alone by `signoff/array.toml`, and every macro bench simulates its extraction (`doc/array_layout.rst`). The compact array takes 34.9 µm² a bit with its dummy ring and tap columns (run L6, SIGNOFF PASS on `signoff/array.toml` with a drawn extent of 8,995.8 µm²), as compared below with the arrays that it is meant to replace. The areas of the two arrays of this project come from their drawn layouts; the other two are those that the project's plan (ammportfile architecture, section 9) gives for this kit.

| Array | Area per bit | Run and source |
|---|---|---|
| ammportfile, compact cell (5.09 x 4.96 µm), dummy ring and tap columns | 34.9 µm² | L6, drawn layout |
| ammportfile, compact cell with N1 at L 0.15 µm (4.69 x 4.96 µm) | 32.4 µm² | L5 and C15, drawn layout |
| ammportfile, earlier cell (6.94 x 10.25 µm), one generated device per slot | 96.1 µm² | L4, drawn layout |
| placed array of sky130_fd_sc_hd flip-flops (edfxtp_1 and mux4_1) | about 55 µm² | the kit's Liberty areas |
| latch-based DFFRAM macro of 512 bytes, periphery included | about 38 µm² | the plan's figure for this kit |

The compact array is 0.59 times the flip-flop array and 0.85 times the DFFRAM macro, whose figure includes its periphery while this one does not, and it misses the 30 µm² a bit aimed at by 2.4 µm² (`doc/array_layout.rst`, section 3).

## 9. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the datasheet: pins, operation, electrical characteristics and margins of a sign-off run, area and simulation conditions |
| `doc/model.rst` | the model of access time and bit-failure probability, its fits at every corner and its check against the transistors |
| `doc/design_review.rst` | review findings DR-1 to DR-35, with their fixes and the runs that cover them |
| `doc/run_log.rst` | every run that the documents name, the whole runs from C7 to T2H with their simulation times, and the cuts made to shorten a run |
| `doc/read_path.rst` | the read path, its bench with mismatch and the attempts that mended the read of one |
| `doc/active_power.rst` | the attempts on active power and their figures |
| `doc/array_layout.rst` | the drawn array, its size, extracted wiring and sign-off |
| `doc/write_timing.rst` | the write pulse, its timer and its margins at every corner |
| `doc/crossings.rst` | the corner crossings run once outside CI and their results |
| `doc/long_runs.rst` | the power-down entry from full activity and the march with the worst write-one cell, kept as make targets |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
