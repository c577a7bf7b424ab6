# ammportfile

ammportfile is a 16-word by 16-bit register file with one write port and one read port, built at transistor level on SKY130 for 1.5 V to 1.95 V and -40 °C to 85 °C. It holds the packet-descriptor queue of a network switch port: ingress writes one descriptor while egress reads another in the same 100 MHz cycle, and an idle port sleeps with its contents kept. Each bit is an 8T cell whose write half is a latch written through one low-Vt NMOS device from a single write bit line, and whose read half is an inverter on VDDV driving the read bit line through a low-Vt NMOS device, so the read needs no precharge. A PMOS header gates VDDV, which feeds the periphery and the cells' read inverters, while the latches stay on VDD.

The design has passed its first whole circuit, the review of it and a review of the macro in its own cycle (`doc/design_review.rst`, section 3). Every block is at transistor level. Access is timed with another row written in the same cycle, the read path is judged as a time with mismatch (`doc/read_path.rst`), every input can be driven by a kit flop on CLK, and the model's Vmin counts the read within the cycle. The array is drawn in Magic as a compact cell in a ring of dummy cells, 32.4 µm² a bit, clean in DRC and LVS and signed off alone by `signoff/array.toml`, and every macro bench simulates its extraction (`doc/array_layout.rst`). The verdict of the sign-off run is SIGNOFF OPEN, because active power, the CI time budgets and the write assist stand in `signoff/pending`.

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
| Array | `ammportfile_array` | 16 x 16 cells in a ring of dummy cells, drawn by `layout/ammportfile_array.tcl` and typed out flat as drawn by `scripts/gen_netlists.py`. The macro benches simulate its extraction, with each device's fingers merged and the couplings under 0.1 fF grounded by `scripts/reduce_coupling.py` |
| Row decoders | `ammportfile_predec`, `ammportfile_wldrv` | 2-to-4 predecoders with an enable, a NAND2 and a NOR2 driver per row whose NMOS clamps the wordline while CLAMP is high, two such drivers in parallel on each RWL |
| Write driver | `ammportfile_wdrv` | Tristate inverter per column on VDDV, enabled by the write pulse of an access that READY qualified |
| Read receiver | `ammportfile_rx` | Skewed inverter with a low-Vt input, PMOS half-keeper, and an isolation NOR on VDD that forces RDATA low outside an access |
| Header | `ammportfile_header` | 20 high-Vt PMOS segments of 6 um between VDD and VDDV |
| Control | kit cells | sky130_fd_sc_hd input flops on VDDV with a clock buffer per port (dfxtp_2 on the read side), a delay cell ahead of each input flop or predecoder, the write pulse timer and phase gate, the always-on clock-hold OR gate and the CLAMP, HDR_OFF and OFF buffers |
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

A flop of sky130_fd_sc_hd on CLK in the host can drive every input directly. Each write input passes a delay cell ahead of its flop, and each RADDR input one ahead of its predecoder, so every hold time is negative. The table below gives setup and hold in ns against CLK, both taken at half of VDD on the pin and on CLK, as the worst of rising and falling data. They come from `benches/inputs.sp` on the schematic periphery (run IB1 at ss and ff, run IB2 at tt, snfp and fnsp, `signoff sim signoff/ammportfile.toml inputs --corner C`). WE and WADDR have the same figures within the 3.9 ps step of the search.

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

## 3. Operation

An access is performed exactly when READY is high at its rising edge. The read path is static: the captured read row drives one RWL for the whole cycle, and RDATA follows one access time after the edge. The write happens in a pulse that opens once the captured write address has settled, timed by a replica of the write flops, and closes at the next rising edge of CLK (`doc/write_timing.rst`). A read and a write of the same row in one cycle give undefined RDATA for that cycle.

At the edge that captures SLEEP high, READY falls and the access of that edge completes. One edge later CLAMP rises, which clamps all 32 wordlines low, and one edge after that the sequencer is asleep, so HDR_OFF (asleep AND SLEEP) turns the header off and holds the sequencer's clock high. SLEEP falling turns the header on at once, and the first edge that captures SLEEP low releases CLAMP and raises READY. The sequencer's access flop holds READY as it was at each edge, and it gates both the write phase and RDATA of the cycle that follows.

## 4. Results

The table below lists every row of the specification and the project's own rows, each with the run that measured it. `signoff/pending` lists every row and part that is not met or not built, with its reason and best figure. The datasheet's tables and plots, `doc/datasheet.rst`, and the model's tables in `doc/model.rst` come from the same run.

Run C15 is `.ci/run` on a clean clone of commit 6de0bda on 8 cores, seven runs at once, the first whole run on the compact array (`doc/array_layout.rst`, section 7), with KLU given a pivot tolerance of 0.1 in the macro decks. The macro rows simulate the extracted compact array (Magic's extraction, each device's fingers merged, couplings under 0.1 fF grounded) with the periphery as schematic and its wire loads estimated, and the sign-off command labels them schematic because the periphery is not drawn. The one-cell and one-column rows (write1, hold, readhead, readpath) simulate schematic cells, as the specification asks, with the compact array's extracted wiring of the bit lines and wordlines where the bench has them (`tests/test_bench_wiring.py` holds those typed values to the extraction). The input bench simulates the periphery's input flops, delay cells and clock buffers as schematic. The model rows come from the model of `doc/model.rst`, fitted from block simulations of the schematic cells with the extracted wiring, and checked against the access bench on the extracted array. The sequencer's rows come from its RTL and its routed netlist.

| Row | Limit | Value | Worst corner | Source | Run |
|---|---|---|---|---|---|
| func_tt, march errors at typical, inputs from host flops | 0 bits | 0 | tt | extracted compact array | C15 |
| func, march errors, inputs from host flops | 0 bits | 0 at every corner | all five | extracted compact array | C15 |
| t_access, clock to RDATA beside a write of another row | at most 5 ns | 4.098 ns (read of zero) | fnsp, -40 °C | extracted compact array | C15 |
| t_access_stretch | at most 3.5 ns (stretch) | 4.098 ns, missed at fnsp and -40 °C, 3.036 ns at ss and -40 °C | fnsp, -40 °C | extracted compact array | C15 |
| write1 goal, mean less 5 sigma within the 8.4 ns pulse (200 samples) | at least 0 V | 0.091 V (mean 0.1391 V, sigma 9.6 mV) | snfp | schematic, WBL wiring of the compact array | C15 |
| hold_snm, mean less 6 sigma (200 samples, 1.5 V) | at least 0.15 V | 0.330 V (mean 0.365 V, sigma 5.7 mV) | fnsp | schematic | C15 |
| i_sleep, power-down current | at most 5 uA | 1.069 uA | ff | extracted compact array, sequencer leakage from Liberty | C15 |
| t_wake, wake to ready | at most 20 ns | 11.10 ns | snfp | extracted compact array | C15 |
| wake_errors, latches after two wakes and one read after each | 0 bits | 0 at every corner | all five | extracted compact array | C15 |
| p_active, active power | at most 0.4 mW | 0.823 mW, missed, out of reach | tt | extracted compact array | C15 |
| model_access_error, model against the whole path at an unfitted supply | at most 15 % | 9.8 % (model 3.56 ns, transistors 3.95 ns at 1.45 V) | ss | model, extracted compact array | C15 |
| vmin_1ppm_stretch, one failing bit in a million | at most 1.4 V (stretch) | 1.422 V, missed | snfp | model | C15 |
| seq_bench_failures | 0 | 0 | | RTL | C15 |
| seq_reset_unknowns | 0 | 0 | | RTL | C15 |
| seq_setup_slack, 5 % derate | at least 0 ns | 2.173 ns | slow | routed netlist | C15 |
| seq_hold_slack, 5 % derate | at least 0 ns | 0.257 ns | fast | routed netlist | C15 |
| seq_route_violations | 0 | 0 | | routed layout | C15 |
| vmin_1ppm, one failing bit in a million (own rows, every corner and snfp alone) | at most 1.5 V | 1.422 V (1.406 V at ss, 1.275 V at tt, 1.267 V at fnsp, 1.185 V at ff) | snfp | model | C15 |
| readpath goals, mean plus 4 sigma of clock to RDATA (own rows, 200 samples) | at most 5 ns | 3.96 ns (read of one, ss, mean 3.379 ns, sigma 0.144 ns), 3.54 ns (read of zero, snfp) | ss, snfp, -40 °C | read path schematic, RBL and RWL wiring of the compact array | C15 |
| read_headroom, DC, printed (own row) | printed | 0.413 V at nominal mismatch | ss | schematic | C15 |
| inputs_hold, every input (own rows) | at most -0.05 ns | -0.072 ns (WE, WADDR, WDATA) | ff, -40 °C | periphery schematic | C15 |
| inputs_setup, every input (own rows) | at most 1.0 ns | 0.649 ns (RADDR) | ss, -40 °C | periphery schematic | C15 |
| func_ff_cold, march from host flops at ff and -40 °C (own row) | 0 bits | 0 | ff, -40 °C | extracted compact array | C15 |
| write1_margin_samples, every one of 200 samples (own row) | at least 0 V | 0.117 V, the lowest of 200 samples | snfp | schematic, WBL wiring of the compact array | C15 |
| write0_time, every one of 200 samples (own row) | at most 2.35 ns | 1.56 ns | snfp | schematic, WBL wiring of the compact array | C15 |
| wtiming_pulse (own row) | at least 8.4 ns | 8.476 ns | snfp | extracted compact array | C15 |
| wtiming_droop (own row) | at most 45 mV | 36.3 mV | snfp | extracted compact array | C15 |
| wtiming_release_lead (own rows) | at least 0.1 ns | 0.254 ns | ff, 85 °C | extracted compact array | C15 |
| wtiming_start_margin (own row) | at least 0 ns | 1.458 ns | snfp | extracted compact array | C15 |
| wtiming_q_zero_peak (own row) | at most 0.2 V | 0.3 mV | ff | extracted compact array | C15 |
| wtiming_wwl_glitch (own row) | at most 0.1 V | 42.9 mV | ff | extracted compact array | C15 |
| t_access_ss_cold (own row) | at most 5 ns | 3.036 ns | ss, -40 °C | extracted compact array | C15 |
| seq_cosim_ready, seq_cosim_idle (own rows) | READY above 0.9 VDD, CLAMP and HDR_OFF below 0.1 VDD | 1 and 0 | tt | RTL in ngspice | C15, capital-path check |
| t_wake_late, SLEEP late in its window (own row) | at most 20 ns | 9.06 ns | ss | extracted compact array | C15 |
| VDDV when SLEEP falls (own rows) | within 75 mV of 0 | -8.1 mV | ff | extracted compact array | C15 |
| VDDV drift while i_sleep is averaged (own row) | at most 50 mV | 3.0 mV | ff | extracted compact array | C15 |

On the compact array access ranges from 1.26 ns at ff and -40 °C to 4.098 ns at fnsp and -40 °C, where the read of zero is the slower read, against 1.33 ns and 4.243 ns on the earlier array (run C12), and the read of one at ss and -40 °C takes 3.036 ns against 3.215 ns. Active power fell from 0.925 mW (C12) to 0.823 mW, the model's error against the whole path from 12.2 % to 9.8 %, and Vmin from 1.440 V to 1.422 V at snfp and from 1.434 V to 1.406 V at ss, still over the 1.4 V stretch (`doc/model.rst`). The text of `doc/model.rst` still discusses the fits of run V1, before the read path's mending; its tables are those of run C15.

The compact array takes 32.4 µm² a bit with its dummy ring and tap columns (run L5; C15 signed the same array off again, SIGNOFF PASS, with a drawn extent of 8,348 µm²), as compared below with the arrays that it is meant to replace. The areas of the two arrays of this project come from their drawn layouts; the other two are those that the project's plan (ammportfile architecture, section 9) gives for this kit.

| Array | Area per bit | Run and source |
|---|---|---|
| ammportfile, compact cell (4.69 x 4.96 µm), dummy ring and tap columns | 32.4 µm² | L5 and C15, drawn layout |
| ammportfile, earlier cell (6.94 x 10.25 µm), one generated device per slot | 96.1 µm² | L4, drawn layout |
| placed array of sky130_fd_sc_hd flip-flops (edfxtp_1 and mux4_1) | about 55 µm² | the kit's Liberty areas |
| latch-based DFFRAM macro of 512 bytes, periphery included | about 38 µm² | the plan's figure for this kit |

The compact array is 0.59 times the flip-flop array and 0.85 times the DFFRAM macro, whose figure includes its periphery while this one does not, and it misses the 30 µm² a bit aimed at by 2.4 µm² (`doc/array_layout.rst`, section 3).

Run X2 is `signoff run --release` on each configuration in the clean clone of run C15 (commit 6de0bda), after C15. The array's configuration passed (SIGNOFF PASS). The macro's ended SIGNOFF FAIL: under the release bars every row passed but p_active, whose out_of_reach signoff reports as an error because the locked records of runs P11 and P12 name no file, so the row that the locked limits allow at a release still fails it. What stands between the project and a release is therefore: p_active's locked record, which is not the project's to change (`signoff/pending`); the CI budgets of 9,000 s of simulation CPU and 100 minutes on two cores (section 6); the write assist, which is not built (design review, DR-26 to DR-28); and the write-one goal under the access-width fault, which signoff cannot judge (fault_write1_goal). The stretch goals t_access_stretch and vmin_1ppm_stretch are missed and gate nothing.

The documents name earlier whole runs, which are listed below. Each is `.ci/run` on a clean clone, except M1.

| Run | Commit | What it was |
|---|---|---|
| C1 | f5b07eb | the first whole circuit on the schematic with estimated wire loads, every row met but active power |
| M1 | 4ed31ad | `signoff run -j 2` on a copy, to measure the CPU time of every bench |
| C2 | a65fa00 | the self-timed write pulse, stopped by the wake bench at fnsp (`doc/failures/bench-sleep-flop-start.rst`) |
| C3 | 8c1d5c9 | the write pulse at 0.2 ns steps, stopped by the write droop row (`doc/failures/header-droop.rst`) |
| C4 | cf57646 | the extracted array in every macro bench |
| C5 | 8762eb8 | C4 again with the documents of this edition, same verdicts |
| C6 | 0d577e7 | `.ci/run` on a clean clone with no lock beside it, after the write-one bench took the present WBL wiring (run W6), same verdicts, 11,465 s of simulation CPU |
| R1 | f8f088e | `signoff sim signoff/ammportfile.toml readhead --corner ss`, 200 samples, not a clean clone: mean 0.368 V, sigma 11.4 mV |
| X1 | e0c3d92 | `signoff run --release` on a clean clone: SIGNOFF FAIL, because active power is open and the access-width fault was aimed at a goal, which signoff does not accept; the array configuration SIGNOFF PASS |
| C7 | 6aed474 | the model, the 36-cycle march and the planted access-width fault, the results above: SIGNOFF OPEN on ammportfile with only pending rows failing, SIGNOFF PASS on array, 2,751 s of wall time, 15,036 s of simulation CPU |
| C8 | b82fa35 | C7 again after documents and a tidied import in the model bench, the same figures in every row, 2,667 s of wall time, 14,600 s of simulation CPU |
| C9 | 5c2515a | C8 again after a test of the power split top and a stricter sample reader in the model bench, the same figures in every row, 2,662 s of wall time, 14,536 s of simulation CPU |
| C10 | 844e830 | `.ci/run` on a clean clone on 8 cores, seven runs at once; every run but the march at ff and -40 °C and the planted faults had ended when this edition closed, and its configuration still held two DC write-one rows whose bench had been dropped, which signoff fails (removed in 512eac8) |
| A0 | b1ba084 | `signoff sim signoff/ammportfile.toml access --corner ss --at temp=-40` with the write port idle, as in C7: 4.474 ns |
| A1 | b57668f | A0 with row 0 written beside the timed read: 4.957 ns, read of one 1.869 ns clock to RWL, 1.613 ns RWL to the receiver trip, 1.475 ns trip to RDATA |
| A2 | ed53b66 | A1 on the mended read path: 3.213 ns, read of zero 2.618 ns |
| K1 | ed53b66 | A2 on a copy with `tests/faults/receiver_skew.patch` applied: 5.664 ns, caught by t_access_ss_cold |
| W0, W1 | b1ba084, d7524df | `signoff sim ... wake --corner tt`, the read-back of every row (W0) against the latch check and one read after each wake (W1), side by side: the same wake figures, 1,648 s and 928 s of CPU |
| P1 | b1ba084 | power at tt with each cycle's mean printed: 0.848 mW over 20 cycles, 0.872 mW over the first 10, cycles 10 and 11 at 0.65 and 0.60 mW where the traffic turns from the checkerboard to its inverse, so a 10-cycle window was not adopted |
| S1 | ed53b66 | sleep at ff with more windows: 1.067 uA from 300 to 500 ns against 0.940 uA from 150 to 350 ns, VDDV still rising, so the window was not moved |
| M2 | e5b587c | `signoff sim ... model --corner snfp` on the mended read path: Vmin 1.440 V, access error 10.9 % at 1.6 V and 8.1 % at 1.45 V |
| MS0, MS1 | ed53b66, 9651bd2 | the march at ff, from sources (MS0, 85 °C) and from host flops with the input delays (MS1, 85 °C and -40 °C), four macro runs at once: no wrong bit in any, 2,077 s, 2,234 s and 3,101 s of CPU, 2,855 MiB and 3,196 MiB peak |
| WT1 | 9651bd2 | wtiming at snfp and ss with the input delays: pulse 8.524 ns, droop 35.5 mV, start margin 1.448 ns at snfp and 2.007 ns at ss |
| IB1, IB2 | ad982ac, 9651bd2 | `signoff sim ... inputs` at ss and ff (IB1) and at tt, snfp and fnsp (IB2), both temperature ends each, the table of section 2 |
| T2A | 9651bd2 | `.ci/run` on a clean clone pinned to two cores (taskset -c 0,1), stopped by the default-goal test, which ran make under the outer make of `make test` and read its directory messages (fixed in 341ce19) |
| T2C | 341ce19 | T2A again, stopped after 24 minutes of wall time with its first two marches (tt and ss) at 1,334 s and 1,337 s of CPU each, unfinished, against 607 s and 677 s in run Q1, so a pinned run on this machine would take about 200 minutes (`signoff/pending`, ci_two_core_time) |
| T2D | f5f7aba | `.ci/run` on a clean clone pinned to two cores with KLU in the macro decks, stopped after 110.6 minutes of wall time with every run of the specification's rows ended but the model at snfp and fnsp, 12,185 s of CPU in the runs that had ended; signoff prints its verdicts at the end, so none was printed (section 6) |
| C11 | 37aceb6 | `.ci/run` on a clean clone on 8 cores, seven runs at once: SIGNOFF FAIL, because the model bench's whole-path deck did not find the load file of the bench harnesses (`doc/failures/bench-nested-include.rst`), so model_access_error, vmin_1ppm and vmin_1ppm_snfp gave no value and the access-width fault could catch nothing; signoff also reported p_active's out_of_reach as an error, since the locked records of runs P11 and P12 name no file; the other 37 items of the spec check passed, and the run stopped before the array's configuration after 56 minutes of wall time, 2,850 s of it on the macro's rows and 440 s on its faults |
| C12 | 5d0debd | `.ci/run` on a clean clone on 8 cores, seven runs at once, after the load file's fix: SIGNOFF OPEN on ammportfile with only p_active open (pending), every fault caught, SIGNOFF PASS on array, 3,573 s of wall time, 16,125 s of simulation CPU (section 6) |
| KL1 | 8ddbf02 | `signoff sim` of the march at tt and -40 °C and of access at ss and fnsp, both temperature ends, on a copy with `.options klu` in the macro decks, two to six runs at once, beside the same runs with Sparse 1.3 (the march) and run C10 (access): no wrong bit, 1,042 s of CPU against 2,464 s, and 141 s to 161 s for an access run against 248 s to 345 s in C10, every access figure the same to the printed digit (3.21522 ns at ss and 4.24306 ns at fnsp, -40 °C); ngspice's `rusage all` on a 2 ns slice of the march deck gave 28 ms against 81 ms a Newton iteration, the matrix factor and solve 1.6 s against 8.7 s in 230 iterations; the input bench at ss and -40 °C and the model's blocks deck at ss gave the same figures in 92 s against 98 s and 23 s against 32 s, and a read path sample 2.5 s against 2.1 s, so the read path and read time decks keep Sparse 1.3 |
| RT1 | f5f7aba | run KL1's decks with a relative tolerance of 2e-3 (`.options reltol=2e-3`), a copy, four runs at once: the march at tt took 630 s against 913 s in 17,145 Newton iterations against 25,118, but access moved by 11 ps to 23 ps (4.254 ns against 4.243 ns at fnsp and -40 °C) for no more than a fifth less CPU, and wtiming at ss ended with the second write pulse still high at the end of the deck, where every earlier run had found its fall, so the self-timed pulse moves with the tolerance and the tolerance was not adopted |
| HS1 | f5f7aba | `signoff sim ... hold --corner ss`, 200 samples, on a copy with 10 mV steps in each DC sweep instead of 5 mV: mean 0.47134 V and sigma 6.25 mV against 0.47135 V and 6.25 mV, no sample moved by more than 35 uV, 1.07 s of CPU a sample against 1.48 s to 1.51 s, adopted |
| LD1 | cca2a5f | the RDATA, READY and clock-pin loads moved into one subcircuit (`benches/ammportfile_loads.spice`) that both bench harnesses use, on a copy: access at ss and wake at ss gave the same figures to the printed digit as C10, and the march at tt the same output file, byte for byte, as the march at tt of run T2D |
| L5 | dcf419f | `make layout` and `signoff run signoff/array.toml` on the compact array: SIGNOFF PASS, clean in DRC (KLayout's deck and Magic's full rules) and LVS, RBL ceiling 1.036 V at ss, the missing tap column caught, 98 s of wall time (`doc/array_layout.rst`, section 5) |
| Y1 | dcf419f | `signoff sim` of access (ss, fnsp), write1 (snfp), readpath (ss), power (tt) and the march (tt) on copies, with each finger of the compact cell simulated as a device: access 3.040 ns and 4.089 ns at -40 °C and 0.821 mW on the extracted compact array, write1 goal 0.091 V and read of one at ss 3.955 ns mean plus 4 sigma on the schematic cell with the compact array's extracted wiring (`doc/array_layout.rst`, section 7.2) |
| Y2, Y4 | dcf419f, 417efe5 | the march deck of Y1 at tt on four array netlists in folders of their own, the first 40 ns (Y2) and the whole deck at -40 °C (Y4), for the CPU time of the fingers and the couplings (`doc/array_layout.rst`, section 7.1) |
| Y3 | 417efe5 | access at ss and fnsp with the fingers merged: 3.036 ns and 4.098 ns at -40 °C |
| Y5 | 417efe5 | the receiver and access-width faults applied to copies (the latter in its form of a1d22e7): 5.240 ns against t_access_ss_cold, and every write-one sample below 0 V |
| C13 | a1d22e7 | `.ci/run` on a clean clone on 8 cores, seven runs at once, stopped after 66 minutes: its marches at tt, ss, ff and snfp had run 63 minutes each against the march's 90-minute time-out, while the one at fnsp ended in 826 s (`doc/failures/extracted-fingers.rst`); stopped before signoff wrote its report, so no verdict |
| Y6 | a1d22e7, 0d537ec | the first 80 ns of C13's march deck at tt and 27 °C on the earlier array and on variants of the compact array's netlist, in folders of their own: 4,861 Newton iterations on the earlier array, 14,470 on C13's netlist, 4,813 with every coupling grounded (`doc/array_layout.rst`, section 7.1) |
| C14 | 0d537ec | `.ci/run` on a clean clone on 8 cores, seven runs at once, stopped with its marches far over the earlier array's CPU time: tt 1,525 s and fnsp 2,471 s, ss, ff and snfp more than 50 minutes each; the commits of the compact array were then reverted before a landing (`doc/failures/compact-array-march-cpu.rst`) |
| Y7 | a1d22e7, 0d537ec | run Y6's decks at tt (C13's netlist) and at ss (C14's netlist) with Sparse 1.3 in place of KLU: 4,841 and 4,818 Newton iterations for the first 80 ns, against 14,470 and 6,422 with KLU and 4,925 on the earlier array at ss (`doc/failures/compact-array-march-cpu.rst`) |
| Y8 | 417a702, 6de0bda | the first 80 ns of the march deck that `signoff sim` wrote at ss and -40 °C, tt and 27 °C and fnsp and 85 °C, on the compact array with the couplings between latch nodes kept, by ngspice alone in folders of their own: with KLU's default pivot tolerance 5,716, 14,470 and 4,337 Newton iterations; with a tolerance of 0.5 4,839, 4,841 and 4,173, the counts of Sparse 1.3 at ss and tt; with 0.1 at tt and fnsp the same counts as 0.5; with 1e-6 at ss a time step too small; then `signoff sim signoff/ammportfile.toml march --corner C` at tt, ff and snfp with 0.1, on copies, five to six runs at once: no error, 608 s to 854 s of CPU a march (`doc/failures/compact-array-march-cpu.rst`) |
| C15 | 6de0bda | `.ci/run` on a clean clone on 8 cores, seven runs at once, the first whole run on the compact array: SIGNOFF OPEN on ammportfile with only p_active open (pending), every fault caught, SIGNOFF PASS on array, 2,636 s of wall time, 12,266 s of simulation CPU (section 6); the results above |
| X2 | 6de0bda | `signoff run --release` on signoff/ammportfile.toml and signoff/array.toml in the clean clone of run C15, seven runs at once on 8 cores: SIGNOFF FAIL on ammportfile, because p_active's out_of_reach is reported as an error (its locked records of runs P11 and P12 name no file), 40 of 41 rows passed and every fault caught, 2,148 s of wall time; SIGNOFF PASS on array, 50 s |
| T2E | 355edb4 | `.ci/run` on a clean clone pinned to two cores (taskset -c 0,1), the same circuit and benches as C15 after documents and comments: passed, SIGNOFF OPEN on ammportfile with only p_active open, SIGNOFF PASS on array, every figure equal to C15's, 6,257 s (104.3 minutes) of wall time and 11,148 s of simulation CPU (section 6) |
| C16 | 97b6b8a | `.ci/run` with CI=true on a clean clone on 8 cores, seven runs at once, after the documents of T2E: the same verdicts as C15 and every value of `values.csv` equal to C15's, 2,790 s of wall time and 12,876 s of simulation CPU |

The corners are those of the specification's sign-off configuration.

| Corner | Kit section | Supply (V) | Temperature (°C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss | ss | 1.5 | -40 |
| ff | ff | 1.95 | 85 |
| snfp | fs (slow NMOS, fast PMOS) | 1.5 | -40 |
| fnsp | sf (fast NMOS, slow PMOS) | 1.5 | 85 |

## 5. Use

`make` installs the Python packages of `requirements.txt` as CI does, builds the sequencer's Verilator library, the leaf netlists and the array's layout, then runs the march testbench at the typical corner. `tests/test_makefile.py` holds make's default goal to that march. `make layout` alone draws the array into `build/layout/` and writes the extracted netlist that the macro benches simulate, and `make layout-png` redraws `doc/array_layout.png` with KLayout's Python module. `make test` is what CI runs: it builds everything from source, checks that the committed generated netlists and stimulus match their generators, runs the Python tests, runs the sequencer's own testbench (`benches/seq_cosim.sp`, its d_cosim core alone in ngspice) from a copy of the tree under a path with capital letters (`make capital-path`), runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. Two long runs stay outside CI as make targets with their results in `doc/long_runs.rst`: `make sleep-entry` and `make march-worst`. `make datasheet RUN=NAME` writes the tables and plots of `doc/datasheet.rst`, and the model's tables of `doc/model.rst`, from the last sign-off run and names that run in them. The corner crossings of `doc/crossings.rst` are run with `signoff sim tests/long/ammportfile_crossings.toml BENCH --corner NAME`. The split of active power by block and the bit-line and share-control models of `doc/active_power.rst` are run with `signoff sim tests/long/ammportfile_power.toml BENCH --corner tt`.

The project needs these tools on the path: ngspice 45 with its XSPICE code models and `vlnggen`, Verilator, Icarus Verilog, xschem, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, GNU make, Python 3 with numpy, scipy, pytest, matplotlib and pillow (`requirements.txt`, installed by `.ci/run`), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

## 6. Simulation time

CI may run on a machine of 2 cores and 24 GiB, and its limit is 120 minutes, so the simulations of one sign-off run, planted faults included, must add up to at most 9,000 s of CPU time. Every macro and one-cell deck ends by printing the CPU time and peak resident memory of its own ngspice process (`scripts/run_usage.py`). After the sign-off, `.ci/run` runs `make sim-time`, which collects those lines from `build/signoff/ammportfile` into a table of the form below, and fails on a run whose line is missing or garbled. `.ci/run` also passes `signoff run -j` the smaller of the number of cores and one run per 3 GiB of available memory, because a whole-macro run holds about 2,860 MiB and the march with its host flops 3,196 MiB, and only six marches run in one sign-off.

Run C15 of section 4 is `.ci/run` on a clean clone of commit 6de0bda on 8 cores, seven runs at once, the first on the compact array and with KLU's pivot tolerance at 0.1 in the macro decks. It passed (SIGNOFF OPEN on the macro, with p_active alone open and pending, and SIGNOFF PASS on the array) in 2,636 s of wall time, with 12,266 s of simulation CPU, listed below as `make sim-time` printed it. Against run C12 on the earlier array, the marches took 4,072 s against 5,671 s, the wakes 1,355 s against 1,612 s and access 1,016 s against 1,462 s; the hold, read path and input benches, which simulate no array, took about a quarter less as well (687 s against 880 s for hold), so part of the fall is the machine of this session and not the netlist.

| Testbench | Fault | Runs | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|---|
| access |  | 10 | 1016 | 2998 |
| celltrip |  | 5 | 5 | 34 |
| hold |  | 1000 | 687 | 34 |
| inputs |  | 4 | 239 | 453 |
| march |  | 6 | 4072 | 3204 |
| model |  | 5 | 1614 | 2997 |
| power |  | 1 | 476 | 2993 |
| readhead |  | 1 | 1 | 128 |
| readpath |  | 400 | 527 | 140 |
| seq_cosim |  | 1 | 0 | 24 |
| sleep |  | 1 | 463 | 2993 |
| wake |  | 5 | 1355 | 2999 |
| write1 |  | 200 | 305 | 49 |
| wtiming |  | 7 | 765 | 2997 |
| model | access_width_vmin | 1 | 358 | 2997 |
| write1 | access_width_write1 | 200 | 281 | 49 |
| access | receiver_skew | 1 | 102 | 3008 |
| total | | 1848 | 12266 | 3204 |
| seq_bench |  | command | not measured | not measured |
| seq_flow |  | command | not measured | not measured |
| seq_reset |  | command | not measured | not measured |
| seq_bench | seq_ready_late | command | not measured | not measured |

On two cores these 12,266 s alone would take about 102 minutes.

Run T2E of section 4 is `.ci/run` on a clean clone of commit 355edb4, the same circuit and benches as C15, pinned to two cores (taskset -c 0,1), so two runs at once. It passed with the same verdicts and every figure of `values.csv` equal to C15's, in 6,257 s (104.3 minutes) of wall time, with 11,148 s of simulation CPU, listed below. That is 4.3 minutes over the 100 minutes that an issue's last clean-clone run may take pinned to two cores, and 16 minutes within CI's 120. The specification's own rows (the march at the five corners, wake, access, power, sleep, the model, hold and write one) took 8,114 s of it; the project's rows of the previous edition (the march at ff and -40 °C, the read path, input and write timing benches) 2,350 s, and the planted faults 684 s. The wall time is about 11 minutes more than half the CPU, spent in the build, the tests, the sequencer's flow and the array's checks, which the table does not count, and wherever one run went alone; how it splits was not measured.

| Testbench | Fault | Runs | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|---|
| access |  | 10 | 902 | 2997 |
| celltrip |  | 5 | 4 | 34 |
| hold |  | 1000 | 515 | 34 |
| inputs |  | 4 | 219 | 453 |
| march |  | 6 | 3735 | 3203 |
| model |  | 5 | 1632 | 2997 |
| power |  | 1 | 430 | 2992 |
| readhead |  | 1 | 2 | 128 |
| readpath |  | 400 | 533 | 139 |
| seq_cosim |  | 1 | 0 | 24 |
| sleep |  | 1 | 404 | 2993 |
| wake |  | 5 | 1223 | 2999 |
| write1 |  | 200 | 194 | 49 |
| wtiming |  | 7 | 671 | 2996 |
| model | access_width_vmin | 1 | 338 | 2997 |
| write1 | access_width_write1 | 200 | 255 | 49 |
| access | receiver_skew | 1 | 91 | 3008 |
| total | | 1848 | 11148 | 3203 |
| seq_bench |  | command | not measured | not measured |
| seq_flow |  | command | not measured | not measured |
| seq_reset |  | command | not measured | not measured |
| seq_bench | seq_ready_late | command | not measured | not measured |

Run C12 of section 4 is `.ci/run` on a clean clone of commit 5d0debd on 8 cores, seven runs at once, with KLU in the macro decks and 10 mV hold steps. It passed (SIGNOFF OPEN on the macro, with p_active alone open and pending, and SIGNOFF PASS on the array) in 3,573 s of wall time, with 16,125 s of simulation CPU, listed below as `make sim-time` printed it.

| Testbench | Fault | Runs | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|---|
| access |  | 10 | 1462 | 2996 |
| celltrip |  | 5 | 4 | 34 |
| hold |  | 1000 | 880 | 34 |
| inputs |  | 4 | 321 | 453 |
| march |  | 6 | 5671 | 3203 |
| model |  | 5 | 2076 | 2996 |
| power |  | 1 | 548 | 2992 |
| readhead |  | 1 | 3 | 128 |
| readpath |  | 400 | 689 | 140 |
| seq_cosim |  | 1 | 0 | 24 |
| sleep |  | 1 | 533 | 2992 |
| wake |  | 5 | 1612 | 2998 |
| write1 |  | 200 | 296 | 49 |
| wtiming |  | 7 | 871 | 2996 |
| model | access_width_vmin | 1 | 566 | 2996 |
| write1 | access_width_write1 | 200 | 431 | 49 |
| access | receiver_skew | 1 | 162 | 3007 |
| total | | 1848 | 16125 | 3203 |

On two cores these 16,125 s alone would take about 135 minutes.

Run T2D of section 4 is `.ci/run` on a clean clone of commit f5f7aba, the first with KLU, pinned to two cores (taskset -c 0,1), so two runs at once. It was stopped after 110.6 minutes of wall time, with the build and the tests done in under 2 minutes and every run of the specification's rows but two corners of the model ended. The runs that had ended are listed below with the CPU time and peak memory that each deck printed.

| Testbench | Runs | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|
| march, every corner | 5 | 4,578 | 3,202 |
| access, every corner at -40 °C and 85 °C | 10 | 1,287 | 2,996 |
| write1 | 200 | 396 | 49 |
| hold, 5 mV steps | 1000 | 1,346 | 34 |
| sleep, ff | 1 | 690 | 2,997 |
| power, tt | 1 | 644 | 2,997 |
| wake, every corner | 5 | 2,013 | 2,998 |
| model, tt, ss and ff | 3 | 1,231 | 2,996 |
| total | | 12,185 | |

These 12,185 s are the specification's own rows but two corners of the model, and on two cores they take 102 minutes, over the 100 minutes that the whole run may take. The rest of a run, by the CPU of the same benches in T2D and C11 (two model corners, the march at ff and -40 °C, the read path, input and write timing benches and the planted faults), is about 4,000 s more, so a whole pinned run on this machine would take about 135 minutes with KLU (C12's total on two cores), against about 200 minutes without it (run T2C). The limit of 100 minutes on two cores therefore stands in `signoff/pending` (ci_two_core_time), beside the 9,000 s budget (ci_cpu_budget).

Run C10 (commit 844e830, Sparse 1.3, eight cores, seven runs at once) had spent 70 minutes on the specification's rows when the first of the project's rows started, its five marches had taken 10,756 s and its ten access runs 3,252 s, and the landing run of the same configuration did not finish within CI's 7,200 s (`doc/failures/ci-over-time.rst`). Against run C7 on the machine of the previous edition, the march took 10,756 s for five corners against 4,264 s, access 3,252 s against 1,284 s and hold 1,385 s against 862 s, with seven runs at once in both. Run C7 of the previous edition took 2,751 s and 15,036 s on 8 cores, and the review of the previous edition ran `.ci/run` on a clean clone of the landed commit 5c2515a pinned to two cores in 102.8 minutes with 11,239 s of simulation CPU, both on the machine of that edition.

This edition cut the following runs, with what each saved where it was measured.

| Cut | Saving |
|---|---|
| The wake reads one row after each wake and checks every latch at its end, instead of reading every row back (175 ns instead of 325 ns) | 1,648 s to 928 s at tt, the same wake figures (runs W0 and W1) |
| The DC write-one margin, 200 samples at snfp, is dropped | 205 s in C7 |
| The DC read headroom is printed at nominal mismatch instead of from 200 samples | 355 s in C7 to one run of about 2 s |
| The model compares ss and snfp with the whole path at 1.45 V alone, not also at 1.6 V | two whole-path runs of about 330 s each (run M2), and one in the access-width fault's rerun |
| The capital-path check runs the sequencer's own bench instead of a macro access run | one macro run outside the sign-off, about 2 minutes of wall time on two cores |
| Every macro deck, the input bench and the model's blocks deck factor their matrix with KLU instead of Sparse 1.3 | the march at tt and -40 °C 2,464 s to 1,042 s, an access run 248 s to 446 s (C10) to 132 s to 161 s, the same figures to the printed digit (runs KL1, T2D) |
| The hold bench's DC sweeps step 10 mV instead of 5 mV | 1.48 s to 1.07 s a sample, about 420 s over 1000 samples, the margins within 35 uV (run HS1) |
| A relative tolerance of 2e-3 instead of 1e-3 (not adopted) | 31 % of the march's CPU, but the write timer moved and access by 11 ps to 23 ps (run RT1) |

The runs added are the read path bench (400 samples), the input bench (four runs), the march at ff and -40 °C, the host flops of the march (about 8 % more CPU, runs MS0 and MS1) and the write beside the timed read in access (about 8 % more, runs A0 and A1). Averaging power over 10 cycles instead of 20 would move it by 2.9 %, because the two cycles where the traffic turns from the checkerboard to its inverse draw 0.60 to 0.65 mW against 0.87 mW (run P1), and averaging the power-down current from 150 ns instead of 300 ns would move it by 12 % while VDDV still rises (run S1), so neither was cut.

The previous edition's figures follow. The table below comes from run C7 of section 4 (`make sim-time` on its sign-off folder), with seven runs at once on 8 cores. The model bench runs ngspice itself, so it prints the CPU time and peak memory of all its simulations in its own log, and the table counts them.

| Testbench | Fault | Runs | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|---|
| access |  | 10 | 1284 | 2749 |
| celltrip |  | 5 | 3 | 34 |
| hold |  | 1000 | 862 | 34 |
| march |  | 5 | 4264 | 2744 |
| model |  | 5 | 1552 | 2749 |
| power |  | 1 | 622 | 2744 |
| readhead |  | 200 | 355 | 128 |
| sleep |  | 1 | 624 | 2745 |
| wake |  | 5 | 3472 | 2745 |
| write1 |  | 200 | 238 | 49 |
| write1dc |  | 200 | 205 | 34 |
| wtiming |  | 7 | 892 | 2747 |
| model | access_width_vmin | 1 | 334 | 2749 |
| write1 | access_width_write1 | 200 | 224 | 49 |
| access | receiver_skew | 1 | 104 | 2759 |
| total | | 1841 | 15036 | 2759 |
| seq_bench |  | command | not measured | not measured |
| seq_flow |  | command | not measured | not measured |
| seq_reset |  | command | not measured | not measured |
| seq_bench | seq_ready_late | command | not measured | not measured |

The simulations of run C7 add up to 15,036 s of CPU time, over the 9,000 s that a two-core CI machine allows, so the budget is not met and stands in `signoff/pending`. The same runs in X1, five at once on a quieter machine, took 12,816 s before the write-one fault was added, and the 36-cycle march alone took 3,146 s with two at once (run Q1), 3,383 s with five (X1) and 4,264 s with seven (C7). The charge of a macro run therefore rises by a quarter or more when seven share the machine, and a two-core machine would charge less than C7 shows, but the runs that the specification requires (the march and the wake at five corners, access at ten points, power and sleep, about 8,300 s in Q1 and X1) leave no room for the model and the other benches. The model bench takes about 1,500 s of the total, a third of it in its five whole-path runs, which the specification asks for. Its samples were set at the plan's 50 a supply and its supplies at three, the fewest that fit three parameters. A macro run is charged about 0.15 s to 0.23 s for each time point, about half in evaluating the kit's device models and a third in factoring the matrix, with close to five Newton iterations for each point (measured with ngspice's `rusage all` on the access deck at tt and -40 °C, run T1, ngspice by hand on the deck that signoff wrote). On the same deck a relative tolerance of 2e-3 took 13 % fewer iterations (run T2) and gear integration 13 % more (run T4), and neither was adopted, since the looser tolerance would still leave the total over 9,000 s and would need every figure shown again within its noise.

The cuts made so far are listed here with what each saved. The march lost its row-unique pass (64 to 48 cycles), the wake reads every row back once, 15 of 17 RDATA capture flops became their D-pin capacitance, and the receiver fault reruns one access point. Run M1 (`signoff run -j 2` on a copy of commit 4ed31ad) took 7,498 s after those cuts, against 12,500 s for run C1 before them, though the two runs also differ in how many decks ran at once. Grounding the extracted array's couplings under 0.1 fF kept a macro run at the schematic's cost (305 s to 108 s for one access run). The read headroom bench finds the receiver trip with a coarse and a fine sweep (3.0 s to 1.6 s a sample from run I1 of `doc/array_layout.rst` to run C4, the same headroom within 6 µV), the wake deck takes 0.2 ns steps once its host flop was reset (3,192 s to 2,964 s over five corners), and the write timing bench no longer runs the ff corner twice (8 runs to 7). The march was then cut from 48 to 36 cycles (run Q1, below). With seven runs at once it took 4,264 s in C7 against 4,579 s for 48 cycles in C4, so under that load it saved far less than its quarter of the cycles. Signoff's own work around each run is not counted, about 0.4 s for each one-cell run.

The 36-cycle march writes the checkerboard in rows 0 to 15 and then the inverse in a shuffled row order, and reads each word back 4 cycles after its write instead of 15. The row order came from a search of the plan model of `ammportfile_meas/pattern.py`, run once outside CI. On that model it still catches a write decoder that drops any one of the four address bits (DR-12 of `doc/design_review.rst`, tests in `tests/test_scoring.py`). Every written word is now read back, which the 48-cycle march did not do for the checkerboard of its last pass in rows 1 to 15. The traffic of the power bench is unchanged.

Run Q1 is `signoff sim signoff/ammportfile.toml march --corner C -j 1 --out build/signoff/m36-C` for each of the five corners on commit 04af4cb, two runs at a time, with the extracted array. Its results are listed below, with the CPU time and peak memory that each deck printed (`scripts/sim_time.py`).

| Corner | Errors (bits) | Cycles | CPU time (s) | Peak memory (MiB) |
|---|---|---|---|---|
| tt | 0 | 36 | 607 | 2744 |
| ss | 0 | 36 | 677 | 2744 |
| ff | 0 | 36 | 621 | 2744 |
| snfp | 0 | 36 | 665 | 2744 |
| fnsp | 0 | 36 | 576 | 2744 |
| total | 0 | | 3146 | 2744 |

The five runs took 3,146 s of CPU with two decks at once, against 4,579 s for the 48-cycle march in run C4 and 4,264 s for the same 36-cycle march in run C7, both with seven at once. The charge of the same run therefore depends on the machine's load by far more than the 10 % seen between C4 and C5.

## 7. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the datasheet: pins, operation, electrical characteristics and margins of a sign-off run, area and simulation conditions |
| `doc/model.rst` | the model of access time and bit-failure probability, its fits at every corner and its check against the transistors |
| `doc/design_review.rst` | review findings DR-1 to DR-28, with their fixes and the runs that cover them |
| `doc/read_path.rst` | the read path, its bench with mismatch and the attempts that mended the read of one |
| `doc/active_power.rst` | the attempts on active power and their figures |
| `doc/array_layout.rst` | the drawn array, its size, extracted wiring and sign-off |
| `doc/write_timing.rst` | the write pulse, its timer and its margins at every corner |
| `doc/crossings.rst` | the corner crossings run once outside CI and their results |
| `doc/long_runs.rst` | the power-down entry from full activity and the march with the worst write-one cell, kept as make targets |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
