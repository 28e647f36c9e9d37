# GAMUX

GAMUX is one channel of a 3.3 V data-acquisition front end on SKY130 g5v0d10v5 devices. It selects one of four single-ended sensor inputs with a transmission-gate multiplexer and amplifies it by 1, 2 or 4 into a fast ADC. The gain stage is a rail-to-rail class-AB second-generation current conveyor (CCII+): Y follows the selected input, X copies Y onto a switched resistor R_X, and Z delivers the X current into a fixed R_Z, so the gain is R_Z/R_X. Only R_X changes with the gain, so the Z-node pole stays where it is and the bandwidth does not fall as the gain rises. A second copy of the same conveyor cell buffers the Z node into the load. The channel runs from 3.0 to 3.6 V over -40 to 125 C.

```
 in0..in3 ──► mux4 ──ym──► Y  CCII  Z ──zg──► Y  CCII  X ──► out
               ▲            (gain)  X          (buffer) Z┘    (10 kohm ‖ 2 pF to vcm)
               │                    │
  sel1:0 ─► ctrl ─► on/off          x ──► R_X units A, B, C, D ──switch──► vcm
  gain1:0 ─►     ─► gb, gcd         zg ─► R_Z unit ───────────────switch──► vcm
  ib ──► bias ──► ib_gain, ib_buf
```

## Results

The figures below come from the sign-off run of `.ci/run` (`make check`) on a clean clone of commit 5f3e8ac, which exited 0: gamux SIGNOFF OPEN, with only the mismatch, window-bandwidth and channel-change rows of `signoff/pending` failing, every planted fault caught (three in gamux, one in gamux_core), and gamux_core SIGNOFF PASS. That run took 78 minutes 45 seconds of wall time on an 8-core machine with an empty HOME while `make crossings` and the model records of the same tree shared the machine for its first half hour, so it does not give CI's own time. The runs of its gamux configuration add up to about 355 minutes of ngspice time (each run timed from its deck to its log, some of them slowed by the shared machine), of which bench stab takes 58, offset 50, overshoot 22 and standby 8, so CI needs well over the 30 minutes that it aims at on 8 cores. The datasheet's tables in `doc/tables/` were written from that run by `make datasheet`. The channel rows are on the extracted core: gamux_ccii and gamux_rarray are simulated from their drawn layouts (capacitance only), the multiplexer, the decoder, the bias block and the level shifters from their schematics. The model rows compare the Verilog-A model, whose parameters come from block decks on the same cells, with that transistor channel. The worst corner is named; the rows taken at every crossing of 3.0 and 3.6 V with -40 and 125 C name the crossing, and their tt column is the worst of tt's four crossings. Rows that are not met are listed, with their reasons, in `signoff/pending`. signoff's own tables say "on the schematic" for every row whose bench holds a cell simulated from its schematic, which every channel bench does.

| Row | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Bandwidth at gain 1 | at least 20 MHz | 29.0 MHz | 20.4 MHz (ss_hot) | met | extracted, bench ac |
| Bandwidth at gain 2 | at least 20 MHz | 31.0 MHz | 22.4 MHz (ss_hot) | met | extracted, bench ac |
| Bandwidth at gain 4 | at least 20 MHz | 39.3 MHz | 29.8 MHz (ss_hot) | met | extracted, bench ac |
| Gain-4 over gain-1 bandwidth | at least 0.75 | 1.35 | 1.17 (ff_cold) | met | extracted, bench ac |
| Bandwidth at gain 1, every crossing of 3.0 and 3.6 V with -40 and 125 C (project row) | at least 20 MHz | 27.3 MHz | 20.4 MHz (ss, 3.0 V, 125 C) | met | extracted, bench ac |
| Bandwidth at gain 2, every crossing (project row) | at least 20 MHz | 27.4 MHz | 22.4 MHz (ss, 3.0 V, 125 C) | met | extracted, bench ac |
| Bandwidth at gain 4, every crossing (project row) | at least 20 MHz | 30.5 MHz | 29.8 MHz (ss, 3.0 V, 125 C) | met | extracted, bench ac |
| Gain-4 over gain-1 bandwidth, every crossing (project row) | at least 0.75 | 1.12 | 0.80 (ff, 3.0 V, 125 C) | met | extracted, bench ac |
| DC gain error at gain 2 | at most 2% | 0.65% | 0.75% (ff_cold) | met | extracted, bench dc |
| Gain-2 error, mean and 3-sigma over 30 mismatch samples (project row) | within 2% | -3.66% to +1.89% | tt only | open | extracted, bench offset |
| THD, 1 MHz, 2.4 Vpp out, gain 2, 3.0 V | at most -40 dBc | -45.1 dBc | -41.2 dBc (ss_hot) | met | extracted, bench thd |
| Off-channel isolation at 10 MHz, gain 4 | at least 50 dB | 110.4 dB | 107.2 dB (ss_hot) | met | extracted, bench iso |
| Step overshoot at gain 1, 0.1 V and 1 V steps about vcm into 10 kohm and 2 pF | at most 10% | 4.81% | 7.19% (ff_cold) | met | extracted, bench step |
| Step overshoot at gain 1, 20 mV steps at vcm and near vcm + 1.1 V into 2 pF alone, every crossing (project row) | at most 10% | 8.61% | 9.49% (ff, 3.0 V, -40 C) | met | extracted, bench overshoot |
| Supply current, 3.3 V, 27 C | at most 3.4 mA | 1.34 mA | tt only | met | extracted, bench idd |
| Input offset at gain 4, 3-sigma (stretch) | at most 15 mV | -23.54 mV to +24.93 mV | tt only | missed | extracted, bench offset |
| X-stage standby change from 3.0 to 3.6 V (stretch) | at most 15% | 7.67% | 10.4% (ss_cold) | met | extracted, bench standby |
| Channel scan, 12 states, from the sequencer through the level shifters | no wrong state | 0 | 0 (every corner) | met | extracted, bench scan |
| Phase margin, gain stage | at least 60 deg | 66.5 deg | 63.6 deg (ff_cold) | met | extracted, bench stab |
| Phase margin, buffer over its swing | at least 60 deg | 75.9 deg | 65.0 deg (ff_cold) | met | extracted, bench stab |
| Phase margin of the drawn core (gamux_core configuration) | at least 60 deg | 66.5 deg | 63.7 deg (ff_cold) | met | extracted, bench core |
| Bias start-up after a 10 us or 1 ms ramp, also 30 mismatch samples | at most 10 us | 0 us | 0 us (every corner) | met | extracted, bench startup |
| Least break-before-make gap in the scan | above 0 ns | 1.12 ns | 0.77 ns (ff_cold) | met | extracted, bench scan |
| Model against transistors, gain-2 bandwidth | at most 10% | 1.02% | 2.22% (ss_hot) | met | model and extracted, bench model |
| Model's own gain-2 bandwidth (project row) | at least 20 MHz | 30.7 MHz | 21.9 MHz (ss_hot) | met | model, bench model |
| Model against transistors, 0.1% settling of a full-scale channel change (project row) | at most 20% | 3.39% | 4.66% (ss_hot) | met | model and extracted, bench model |
| Least bandwidth with the input anywhere from vcm - 0.9 V to vcm + 0.9 V over the gain (project row) | at least 20 MHz | 19.7 MHz | 14.3 MHz (ss_hot, gain 1, vcm - 0.9 V) | open | extracted, bench window |
| Full-scale channel change at gain 1, settling to 0.1% (project row) | at most 100 ns | 184.1 ns | 208.9 ns (ss_cold) | open | extracted, bench change |
| Supply current target (stretch) | at most 3.0 mA | 1.34 mA | tt only | met | extracted, bench idd |
| Input noise at gain 4, 1 MHz (stretch) | at most 30 nV/rtHz | 49.3 nV/rtHz | tt only | missed | extracted, bench noise |
| Handover share of the gain-2 error, 3-sigma over 30 samples (stretch) | within 0.9% | -1.56% to +1.56% | tt only | missed | extracted, bench offset |
| Gain-1 slope error clear of the handover, 3-sigma over 30 samples (stretch) | within 0.9% | -2.22% to +1.78% | tt only | missed | extracted, bench offset |
| Sequencer bench against the model, misses | 0 | 0 | tt only | met | model, bench logic |
| Unknown outputs after reset | 0 | 0 | tt only | met | Icarus, bench logic |
| Flow: routing violations | 0 | 0 | no corner | met | OpenROAD, bench flow |
| Flow: slack at the slow corner, 5% derate | at least 0 ns | 0.86 ns | no corner | met | OpenROAD, bench flow |
| Flow: slack at the fast corner, 5% derate | at least 0 ns | 0.20 ns | no corner | met | OpenROAD, bench flow |

The gain error is the slope between inputs of vcm - 0.3 V and vcm + 0.3 V against the nominal gain; taken between the end points of the whole 2.4 Vpp output, it exceeds 2% at gain 2 at ss_hot.

Start-up reads 0 us because every output is within 2% of its final value before the supply reaches 90% of its end value, where the bench starts its clock.

Both drawn cells are clean in KLayout's and Magic's DRC decks and match their schematics in LVS (`signoff run signoff/gamux_core.toml`). The conveyor is 147.9 x 141.8 um. Block targets of the design that are still missed (the X loop's 120 MHz crossover, the Z range within 0.3 V of the rails at 120 uA, the X-to-Z copy within 0.3% at 120 uA over every gain's full scale, the Z pole at 60 MHz, Y to Z at gain 4 within 1 dB at ss_cold, with the overdrive, offset and gain-4 targets) are listed in `signoff/pending`, each with the attempts recorded in `doc/design_notes.rst`. At the crossings of ss, -40 C with resistors and capacitors low, ff, 3.0 V, 125 C and ff, 3.6 V, -40 C with them high, both loops hold 61.9 degrees or more (gain stage) and 66.1 degrees or more (buffer) with the 18.45 um compensation capacitors and the buffer's 16.5 um MIM (`make crossings` on commit 5f3e8ac), and the level shifters and the scan work at ss, 3.6 V, -40 C with a 1.60 V core.

The datasheet (`doc/datasheet.rst`) adds supply rejection, noise, ranges and the model's scan settling and distortion records. The review's block figures (current copy, switch chord resistances, X-pin capacitance, device headroom, Y to Z response, mux on-resistance, vcm current) are printed by `make check` as a table in `build/block_table.md`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in0, in1, in2, in3 | input | Sensor inputs, 0.3 V to vdd - 0.3 V |
| out | output | Channel output about vcm, into an ADC input of 10 kohm ‖ 2 pF returned to vcm, the load of every figure but the gain-1 overshoot row into 2 pF alone; with a much lighter load (0.5 pF or none) the gain-1 bandwidth falls under 20 MHz at ss_hot |
| sel0, sel1 | input | Channel select, static 3.3 V CMOS; channel k is selected when sel1:0 = k |
| gain0, gain1 | input | Gain select, static 3.3 V CMOS: 00 gives 1, 01 gives 2, 1x gives 4 |
| vcm | input | Mid-rail reference; R_X, R_Z and the load return up to 0.4 mA to it, so its source must stay under 10 ohm up to 100 MHz |
| ib | input | 10 uA bias current into the pin; the pin sits one NMOS gate-source drop up, 1.07 V at tt and 1.13 V at ss_cold, so a source from vdd keeps at least 1.8 V at 3.0 V |
| vdd, vss | supply | 3.0 to 3.6 V |

Channel changes are break-before-make: a channel's gates start to turn on only after every other channel's gate drives have turned off, by an interlock taken from those drive nets.

## Scan sequencer and level shifters

The scan sequencer (`rtl/gamux_scan.sv`) is the core-side logic that drives the channel's select and gain pins. It is synthesisable SystemVerilog for the 1.8 V sky130hd library and reaches the channel's 3.3 V pins through gamux_lshift, four level shifters from vccd to vdd placed beside the channel, which keeps its 3.3 V pins.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | Clock, 100 MHz at most, and active-low reset |
| run | input | Scan while high, hold the present channel while low |
| gain_code[1:0] | input | Gain of the scan, coded as on the channel's gain pins |
| settle[4:0] | input | Clocks from a channel change to the sample strobe |
| sel[1:0], gain[1:0] | output | The channel's select and gain pins, through gamux_lshift |
| sample | output | One-clock strobe once the selected channel has settled |
| channel[1:0] | output | Index of the channel that the strobe samples |

| Case | Behaviour |
|---|---|
| Reset | Channel 0 at gain 1, no strobe; every output is registered |
| Scan | On the first clock with run high the sequencer takes gain_code and holds channel 0. Each channel is held for settle clocks, sample is high on the last clock of the hold with channel equal to the index, and the next edge steps to the next channel |
| Gain change mid-scan | A new gain_code is taken only on the step from channel 3 to channel 0, so one scan keeps one gain |
| run low | Channel and gain hold and the strobe clears; the settle count restarts, so a full hold runs when run returns |
| settle = 0 | Taken as 1, so a state lasts two clocks |

At 50 MHz with a settle count of 19 each state lasts 400 ns, as in the scan bench. The logic bench derives its settle count from the model at tt: the step from channel 0 to channel 1 at gain 4 settles within 0.5% in 90.9 ns, so it runs with a count of 6 (`signoff sim signoff/gamux.toml logic --corner tt`). To 0.1%, the model's slowest state of the scan takes 105.3 ns at tt (`make model-scan`). A full-scale channel change at gain 1 takes 192 ns at tt and 219 ns at ss_hot on transistors (bench change), more than the 100 ns of the project's row, which `signoff/pending` lists.

## Channel model

The Verilog-A model (`model/gamux_channel.va`, compiled with OpenVAF by `make model`) stands in for gamux_channel with the same pins. It has the input network (pin capacitances, the mux on-resistance into ym, the capacitance at ym and at y), gain, untrimmed offset and a pole pair for each gain setting, soft clipping with a knee at each rail, a slew rate for each gain and direction with the tail that follows a slew, the supply current and an ib pin. Channel and gain selection are smooth functions of the pin voltages. Its parameters come from block decks (`benches/model/`) that `scripts/model_params.tcl` runs through signoff's header and cells at the corner in hand; none comes from the channel's own gain-2 response. The slew rates and tails come from full-scale steps of the gain stage and buffer at each gain, the supply current from the end of an idle transient. The model bench then sweeps the model and the transistor channel at gain 2 and prints their disagreement (row model_agreement) and the model's own gain-2 bandwidth (row model_bandwidth_gain2), and runs the full-scale channel change of bench change on both and prints the error of the model's 0.1% settling (row model_settling_agreement, at most 20%). The logic bench calls the same script at tt.

## Commands

You need the SKY130 PDK under `PDK_ROOT` (with `PDK=sky130A`), xschem, ngspice, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Tcl with tcllib, GNU make and `signoff`, the project's sign-off tool. `signoff` judges what the project builds against the locked limits in `signoff/gamux.limits.toml` (the channel) and `signoff/gamux_core.limits.toml` (the drawn core); its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make check` | The test command: netlists every cell from xschem, draws the core with Magic, compiles the sequencer and the model, runs the measurement tests, runs `signoff run` on every configuration in `signoff/` (gamux and gamux_core), then prints `signoff/pending` and the block-figure table (`build/block_table.md`) |
| `make channel` | The main job: the whole channel at the typical corner, on the extracted core, scanning all 12 channel and gain states from the sequencer through the level shifters and sweeping the bandwidth at each gain, with a short table of the results. It exits non-zero when a row misses at tt |
| `make` | Builds everything that a bench needs: the netlists of the six leaf cells (`build/xschem/`), the drawn cells, the sequencer and the model, as `make netlist layout rtl model` does |
| `make layout` | Draws gamux_ccii and gamux_rarray from `layout/*.tcl` into `build/layout/` (.mag and GDS) |
| `make rtl` | Compiles the sequencer for Icarus (`build/rtl/gamux_scan.vvp`) and checks that Yosys maps it |
| `make model` | Compiles the channel model with OpenVAF (`build/model/gamux_channel.osdi`) |
| `make flow` | Hardens the sequencer with the stock OpenROAD flow on sky130hd into `build/flow` (the flow bench runs the same script) |
| `make test` | The measurement tests alone |
| `make crossings` | Each block's shortest bench at the crossing corners of `benches/crossings.toml`, once, outside CI |
| `make model-scan`, `make model-thd` | Records on the model, outside CI: all twelve states with the settling of each (`build/model_scan/`), and 64 periods at 1 MHz, gain 2 and 3.0 V with THD and harmonics (`build/model_thd/`); `CORNER=ss_hot` picks another corner |
| `make offset-budget` | The gain-4 input offset split by device group at tt on the schematic, outside CI: each group's sensitivity at out and the sigma of its devices' gate-source voltage from a mismatch run of single devices, as tables in `build/offset_budget/` (the design notes keep the result) |
| `make datasheet` | Writes every figure table of the datasheet into `doc/tables/` from a sign-off run (`RUNS`, default `build/signoff/gamux/spec`, and `CORE_RUNS` for gamux_core) and the two model records; it fails when a figure is missing, and is not part of CI |
| `make plots` | Draws the datasheet's plots into `doc/plots/` from a sign-off run (`RUNS`, default `build/signoff/gamux/spec`), the two model records and the drawn layouts. It needs gnuplot (Debian's gnuplot-nox) and KLayout's Python module (`PYTHON_EXE`), and is not part of CI |
| `make plots-test` | Tests the plot generators on `tests/cases/plots` |

`.ci/run` installs the packages that these commands use and runs `make check`: the sign-off run of every bench at all four corners, the 30-sample mismatch rows, the model, logic and flow benches, the drawn core's DRC, LVS and core bench, and the four planted faults. On commit 674f0e4, `make channel` took 2 minutes 5 seconds of wall time on an 8-core machine and met every row at tt.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | The leaf cells as xschem schematics and symbols: gamux_ctrl, gamux_mux4, gamux_ccii, gamux_rarray, gamux_bias, gamux_lshift |
| `spice/` | The channel above them, hand-written: gamux_channel.spice includes the decoder and multiplexer (gamux_select.spice), the gain stage, array, buffer and bias (gamux_amp.spice) and the buffer with its MIM (gamux_buffer.spice), which the model's block decks include too |
| `rtl/` | The scan sequencer in SystemVerilog |
| `model/` | The Verilog-A channel model |
| `flow/` | The flow script, its configuration and constraints |
| `benches/` | Plain ngspice testbenches, their Tcl post-processing in `post/`, the model's block decks in `model/`, the logic bench and reset test in `logic/`, and the shared measurement procedures and channel harness in `lib/` |
| `scripts/` | The model's parameter script and records, the block table, and the plot generators in `plots/` |
| `layout/` | One Magic Tcl script a drawn cell, which places the kit's device generators and wires them by explicit paths |
| `signoff/` | The sign-off configurations (channel and drawn core), their locked limits and the pending list |
| `tests/` | Tests of the measurement procedures (`cases/` holds their inputs) and the planted faults (`faults/`) |
| `doc/` | The datasheet with its plots, the design review and the design notes |
