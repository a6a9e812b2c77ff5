# cusp-receiver

cusp-receiver is the differential line receiver of the wired management port on an optical-link transceiver chip. It is a SKY130 hard macro that receives a multidrop bus (A, B, common mode -2 V to +7 V) and gives a 1.8 V logic bit (RO) at 25 Mb/s. It powers down to microamps and wakes on command under the control of a small sequencer, with the figures given under Results.

A res_high_po network divides each bus wire by about 13 toward a common node (VCM) that a class-AB follower holds near VDDA/2, so the whole bus range lands inside the 3.3 V analog supply. Two resistively loaded NMOS pairs amplify the difference and set the level at the comparator's input, a self-biased complementary (Bazes) comparator decides, and two inverters behind it give the decision loop enough gain to fold at the network's own threshold. Its two outputs drive a level shifter to RO and a pair of resistive feedback tees back into the network. The hysteresis is therefore a resistor ratio times VDDA, and the settled hysteresis stays within 2% of the network's value at every corner.

```
 A --[Rin 54k]--+-- INP --> preamp --> Bazes comparator --+--> OUT/OUTB --> level shifter --> RO
                |  (stage 1, stage 2)   + 2 inverters, nor |                 + hold gate
     VDDA-[sw]-[Rup 24k]                                  |
                |-[Rg 6.2k]- VCM <-- class-AB follower     +--> feedback tee (120k, 120k, 2k) --> INP/INN
 B --(mirror image to INN)
 IBIAS --> bias, EN level shifter, power-down switches, VCM pre-charge
 CLK, RST_N, PD --> cusp_wake sequencer --> EN, HOLD, READY
```

## Results

The figures below come from `.ci/run` in a fresh clone of commit 4dae23f, which ran `signoff run` on all three configurations at the four locked corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, res and cap high), ss_hot (3.0 V, 105 C, res and cap high) and ff_hot (3.6 V, 105 C, res and cap low), with VCCD at 1.8, 1.62 and 1.98 V. The whole of `.ci/run`, with the model's fits, the sequencer's logic bench and its OpenROAD flow, took 1039 s of wall time on 8 cores. Every bench simulates the whole macro from its Magic extraction (capacitance only): the core, follower, bias and output cells and the wiring between them. The sequencer's kit cells and the RO load buffer are the kit's SPICE netlists, which is why signoff words the receiver's rows "met on the schematic". The model rows come from the Verilog-A model, fitted at each corner in the same run. cusp_core, cusp_macro and cusp_receiver all end SIGNOFF PASS: every row of the specification and every mode row is met. signoff/pending lists the VDDA monitor, which is not built. The datasheet (doc/datasheet.rst) gives the least, typical and largest value of each figure, and each mode's figures at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Propagation delay, +/-1.5 V, 25 Mb/s, either edge | at most 20 ns | 13.01 ns | ss_hot, common mode 7 V | met |
| The same, macro configuration (cusp_macro) | at most 20 ns | 13.01 ns | ss_hot, 7 V | met |
| Pulse-width distortion | at most 4 ns | 0.45 ns | ss_hot, -2 V | met |
| Delay at 50 Mb/s (stretch) | at most 10 ns | 9.86 ns | tt, 7 V | met |
| Rising threshold | at most 200 mV | 25.2 mV | ff_hot, -2 V | met |
| Falling threshold | at least -200 mV | -22.8 mV | tt, 7 V | met |
| Rising threshold, 30 mismatch samples | at most 200 mV | 67.6 mV | tt, -2 V | met |
| Falling threshold, 30 mismatch samples | at least -200 mV | -42.7 mV | tt, 7 V | met |
| Hysteresis, settled | 25 to 100 mV | 44.8 mV (largest 47.6 mV) | ss_hot, 7 V | met |
| Hysteresis change, -40 to 105 C, settled | at most 20 % | 0.70 % | ff_hot, 3.6 V | met |
| Core hysteresis alone, settled (cusp_core) | 25 to 100 mV | 44.8 mV (largest 47.6 mV) | ss_hot, -2 V | met |
| Wake-up to a correct bit | at most 2 us | 1.33 us | ss_cold | met |
| Active VDDA current, 25 Mb/s | at most 1.6 mA | 0.460 mA | tt | met |
| Power-down current, VDDA, VCCD and IBIAS | at most 2 uA | 0.583 uA | ff_hot | met |
| Bit errors, PRBS-7, +/-0.3 V, from power-down | 0 | 0 of 131 | every corner, -2 V and 7 V | met |
| VCM impedance peaking | at most 3 dB | 1.39 dB | ff_hot | met |
| Comparator start-up | at most 1 us | 0.025 us | ss_cold | met |
| Settled hysteresis against the network's value (project row) | at most 5 % | 0.51 % | ff_hot, -2 V | met |
| The same at -40, 27 and 105 C and 3.0, 3.3, 3.6 V (project row) | at most 5 % | 0.44 % | ff_hot, 3.6 V | met |
| Offset sigma, 30 mismatch samples (project row) | at most 25 mV | 15.0 mV | tt, -2 V | met |
| Comparator window margin (project row) | at least 100 mV | 173 mV | ss_cold, 7 V | met |
| VCM shift with the bus at -2 V and 7 V (project row) | at most 100 mV | 65.6 mV | ff_hot | met |
| RO dips in a wake with the bus high (project row) | 0 | 0 | every corner | met |
| RO low glitches with VDDA late, VCCD late, or VDDA absent from power-up, bus high (project row) | 0 | 0 | every corner | met |
| Devices past their voltage rating, bus at +7 V and -2 V, every power state and mode (project row) | 0 | 0 of 215 | every corner | met |
| Fail-safe rising threshold, settled (project row) | at most -20 mV | -76.5 mV | ss_hot, -2 V | met |
| Fail-safe falling threshold, settled (project row) | at least -200 mV | -141.1 mV | ff_hot, 7 V | met |
| Fail-safe thresholds, 30 mismatch samples, 2.5 V (project rows) | at most -20, at least -200 mV | -47.3 and -148.5 mV | tt | met |
| Fail-safe hysteresis (project row) | 25 to 100 mV | 44.8 mV (largest 47.6 mV) | ss_hot, 7 V | met |
| Fail-safe delay, +/-1.5 V (project row) | at most 20 ns | 13.05 ns | ss_hot, 7 V | met |
| Fail-safe idle bus: open, shorted, 120 ohm, RO low samples after 1 us (project row) | 0 | 0 | every corner | met |
| ISO 11898 falling threshold, settled (project row) | at least 500 mV | 618.8 mV | ss_hot, -2 V | met |
| ISO 11898 rising threshold, settled (project row) | at most 900 mV | 783.2 mV | ff_hot, 7 V | met |
| ISO 11898 thresholds, 30 mismatch samples, 2.5 V (project rows) | at least 500, at most 900 mV | 659.8 and 764.6 mV | tt | met |
| ISO 11898 hysteresis (project row) | 25 to 100 mV | 44.8 mV (largest 47.6 mV) | ss_hot, 2.5 V | met |
| ISO 11898 delay, A - B 0 to 2 V (project row) | at most 20 ns | 16.5 ns | ss_hot, 7 V | met |
| FS and CAN both high, thresholds (project rows) | 500 to 900 mV | 618.8 and 783.2 mV | ss_hot and ff_hot | met |
| Mode pin changed while running, RO wrong after 1 us (project row) | 0 | 0 | every corner, +/-1.5 V, -2 to 7 V | met |
| Power-down current, FS and CAN high (project row) | at most 2 uA | 0.583 uA | ff_hot | met |
| Bit errors in the fail-safe and ISO 11898 modes (project rows) | 0 | 0 of 131 | tt, -2 V and 7 V | met |
| Fail-safe shift per volt of VDDA (project row) | -34.3 to -32.3 mV/V | -32.91 mV/V (tt -33.08, ss_cold -33.23) | ff_hot | met |
| ISO 11898 shift per volt of VDDA (project row) | 205.6 to 218.4 mV/V | 214.1 mV/V (tt 212.4, ff_hot 210.6) | ss_cold | met |
| Model thresholds against transistors, three modes (project row) | at most 10 mV | 1.72 mV | ff_hot | met |
| Model delay error against transistors, either edge | at most 15 % | 3.53 % | ss_cold | met |
| Model hysteresis (project row) | 25 to 100 mV | 45.5 mV (largest 47.3 mV) | ss_hot | met |
| Model data-dependent jitter, 2032 bits PRBS-7, +/-0.3 V (stretch) | none | 0.0008 ns | tt | printed |
| Sequencer logic bench failures | 0 | 0 | five wakes | met |
| Unknown outputs after reset, Icarus | 0 | 0 | reset by PD and by RST_N | met |
| Sequencer routing violations, stock OpenROAD flow | 0 | 0 | sky130hd | met |
| Sequencer setup slack, 5% derate | at least 0 ns | 8.91 ns | slow (ss, 1.60 V, -40 C) | met |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.155 ns | fast (ff, 1.95 V, -40 C) | met |

Each mode drives its legs into the shunt nodes of two tees that form part of the network's Rg, so the mode shifts follow the input resistor's wide unit and hold within 1% over the process corners, where legs of the narrow unit straight into the input nodes had moved 6.1% end to end (doc/failures.rst).

The macro is 302.7 by 178 um (53,881 um2) and passes DRC (Magic's full rules and the kit's KLayout deck), LVS, extraction (2,064 fF of wiring capacitance) and signoff's check of its LEF. Its wiring stays inside the plan's budgets: VCM reaches the core over about 1.13 ohm of met3 (from the layout script's squares), and OUT and OUTB gain 5.2 and 3.7 fF over the core alone. The drawn core keeps its own configuration, with an area of 42,974 um2, its wiring drawn from a track plan written out by net, and both of its planted faults caught: a tee leg drawn in series and a tee leg unit left off VCM (LVS). The macro's configuration plants one layout fault, one finger of the follower's output device left off VCM, which LVS catches. The receiver's configuration plants four more, and all are caught: each tee's shunt leg drawn from one unit instead of three, which the fitted model carries into its hysteresis; the sequencer's hold count ending one edge early, which the logic bench catches; the fail-safe down-leg hung from the INP tee instead of the INN tee, which the fail-safe rising-threshold row catches; and the ISO 11898 decode's NAND taking CAN on both inputs, which leaves the legs closed in power-down and fails the power-down row with both mode pins high. Thresholds are read settled: each bench finds both thresholds in a coarse pass and then crosses each one at 2 mV/us. Steps of up to 10 ns in that bench moved the thresholds by 0.03 mV against 2 ns (threshold bench, extracted macro, ff_hot). Crossing four times slower moved the hysteresis by at most 0.24% (threshold bench at tt and ff_hot, bus at -2 V, in the standard, fail-safe and ISO 11898 modes, extracted macro: one run of the slower sweep on commit 4dae23f against the CI run on the same commit). The crossings of the specification's ranges (doc/crossings.rst, `make crossings` on commit ec9d38c) met every row at every crossing before the macro was drawn, with the core extracted and the other blocks as schematics.

## Set-up and use

The tools come with the machine: ngspice, Yosys, Magic, KLayout (its Python module under `$PYTHON_EXE`), OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run the main job, the function bench at the typical corner (PRBS-7 from power-down through the wake, in the standard, fail-safe and ISO 11898 modes, with the synthesised sequencer in Icarus through ngspice's d_cosim and the drawn macro as extracted):

    make function

It takes about 40 s on this machine with the layout built (36.8 s measured on commit 4dae23f, 8 cores), running six PRBS runs at tt: each mode at -2 V and 7 V common mode. It installs gdstk, pytest, NumPy and Matplotlib from PyPI, synthesises the sequencer and draws the macro first. Pass the tests (the measurement tools, the model's fit, the overstress count, the logic checker, the flow's reader and the page and plot writers):

    make test

`make layout` draws the core, the follower, the bias and the output cells, places them into the macro build/layout/cusp_receiver.gds, writes its abstract build/layout/cusp_receiver.lef with Magic's `lef write`, and renders doc/plots/macro_layout.png. `make model` compiles the Verilog-A model into build/model, `make logic` compiles the sequencer's Icarus benches into build/logic, and `make flow` takes the sequencer through the stock OpenROAD flow into build/flow. `make signoff` runs the three configurations whole: signoff/cusp_core.toml (the drawn core's DRC, LVS, extraction, its hysteresis row and two planted faults), signoff/cusp_macro.toml (the whole macro's DRC, LVS, LEF, extraction, its delay row and one planted fault) and signoff/cusp_receiver.toml (every row of the receiver on the whole macro's extraction, the model's fit and jitter, the overstress count, the sequencer's logic bench and flow, and four planted faults). `.ci/run` does what CI does: it builds the sequencer netlist, the model and the layout, runs the tests and all three configurations, and prints `signoff/pending`. `make delay_curve` sweeps the delay bench over differential amplitude at the four corners into build/delay_curve, outside CI. `make datasheet RUN=build/signoff/cusp_receiver LABEL="..." CURVE_LABEL="..."` redraws the datasheet's plots, its characteristics and mode tables and its delay curve from a run and the sweep. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.rst.

## Ports

The macro `cusp_receiver` is 302.7 by 178 um with its origin at the lower-left corner. Signal pins sit at the boundary; the supplies are met4 straps, 3 um wide, across the whole height.

| Port | Direction | Domain | Function | Pin |
|---|---|---|---|---|
| A, B | input | bus, -2 V to +7 V | Bus wires. Each pin touches only res_high_po bodies. | bottom edge, met2, x 4.255 to 4.655 and 7.585 to 7.985 |
| RO | output | VCCD | High when A - B is above the rising threshold. High in power-down and during the wake, with or without VDDA. If VDDA is lost while the receiver runs, RO keeps its last state, so it stays low if the bus was low. | top edge, met3, x 213.425 to 214.325 |
| EN | input | VCCD | Enable from the sequencer, high to run. Read as power-down when VCCD is absent. | top edge, met3, x 259.09 to 260.09 |
| FS | input | VCCD | Fail-safe mode while high and CAN is low: both thresholds below zero, so an idle bus reads high. RO is correct 1 us after a change. | top edge, met3, x 260.39 to 261.39 |
| CAN | input | VCCD | ISO 11898 mode while high, whatever FS: the decision inside 0.5 to 0.9 V. RO is correct 1 us after a change. | top edge, met3, x 261.69 to 262.69 |
| HOLD | input | VCCD | Forces RO high. | top edge, met3, x 207.595 to 208.495 |
| IBIAS | input | VDDA | 10 uA reference current sunk by the macro, opened in power-down. | top edge, met3, x 257.79 to 258.79 |
| VDDA | supply | 3.0 to 3.6 V | Analog supply. | met4 straps, x 132.0 to 135.0 and 261.79 to 264.79 |
| VCCD | supply | 1.62 to 1.98 V | Logic supply. | met4 strap, x 265.29 to 268.29 |
| VSS | ground | | One ground for both domains. | met4 straps, x 106.5 to 109.5 and 258.29 to 261.29 |

FS and CAN are decoded in the VCCD domain before their level shifters, so CAN wins when both are high, and both count only while EN is high. With both low the receiver is in the standard mode, which every row of the specification describes. With VCCD absent the macro is held in power-down, and each mode's level shifter is held off by a weak pull-up; no bench runs the modes with VCCD absent.

The sequencer `cusp_wake` (CLK, RST_N, PD, EN, HOLD, READY) counts 32 cycles of the 25 MHz management clock after PD is released, then drops HOLD and raises READY. PD must be held high (or RST_N low) until VDDA is within its range. RO stays high while VDDA is absent and PD is held. If VDDA is lost while the receiver runs, RO keeps its last state, low included, until PD is asserted. A VDDA ramp after the sequencer has released RO passes through levels at which the comparator does not work, and RO can then fall.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block: network, follower, preamp, comparator, bias, output, the core and the top. Every block is drawn, so no schematic carries estimated wire loads. |
| layout/ | One gdstk script a cell (core, follower, bias, output) with devices from the kit's Magic generators, the macro's script that places them and wires them by net, their shared generator and guard-ring module, the LEF script and the renderer. |
| rtl/, flow/ | The wake sequencer, its Yosys script for the transistor-level benches, and its stock OpenROAD flow script with constraints. |
| model/ | The receiver's continuous-time Verilog-A model, compiled by OpenVAF. |
| bench/ | ngspice testbenches, one a figure group, the model's fit decks, and the sequencer's co-simulation wrapper and Icarus reset test. |
| tools/ | gm/ID tables, PRBS source, bit-error, drift and jitter measurements, the overstress count, the model's fit, the logic checker, the flow's figure reader, the netlist writer, the crossings page writer and the datasheet's plot script. |
| tests/ | pytest tests of the tools, with inputs in tests/cases/, and the planted faults in tests/faults/. |
| signoff/ | The three configurations, the locked limits and the pending list. bench/crossings.toml adds the crossings' corners outside CI. |
| doc/ | The datasheet with its plots and characteristics table, the design review table, design failure notes and the crossings record. |
