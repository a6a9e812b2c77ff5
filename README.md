# cusp-receiver

cusp-receiver is the differential line receiver of the wired management port on an optical-link transceiver chip. It is a SKY130 hard macro that receives a multidrop bus (A, B, common mode -2 V to +7 V) and gives a 1.8 V logic bit (RO) at 25 Mb/s. It powers down to microamps and wakes on command under the control of a small sequencer, with the figures given under Results.

A res_high_po network divides each bus wire by about 13 toward a common node (VCM) that a class-AB follower holds near VDDA/2, so the whole bus range lands inside the 3.3 V analog supply. Two resistively loaded NMOS pairs amplify the difference and set the level at the comparator's input, a self-biased complementary (Bazes) comparator decides, and two inverters behind it give the decision loop enough gain to fold at the network's own threshold. Its two outputs drive a level shifter to RO and a pair of resistive feedback tees back into the network. The hysteresis is therefore a resistor ratio times VDDA, and the settled hysteresis stays within 2% of the network's value at every corner.

```
 A --[Rin 54k]--+-- INP --> preamp --> Bazes comparator --+--> OUT/OUTB --> level shifter --> RO
                |  (stage 1, stage 2)   + 2 inverters, nor |                 + hold gate
     VDDA-[sw]-[Rup 24k]                                  |
                |-[Rg 6k]-- VCM <-- class-AB follower     +--> feedback tee (120k, 120k, 2k) --> INP/INN
 B --(mirror image to INN)
 IBIAS --> bias, EN level shifter, power-down switches, VCM pre-charge
 CLK, RST_N, PD --> cusp_wake sequencer --> EN, HOLD, READY
```

## Results

The figures below come from `.ci/run` in a fresh clone of commit 535c6b3, which ran `signoff run` on both configurations at the four locked corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, res and cap high), ss_hot (3.0 V, 105 C, res and cap high) and ff_hot (3.6 V, 105 C, res and cap low), with VCCD at 1.8, 1.62 and 1.98 V. The whole of `.ci/run`, with the model's fits, the sequencer's logic bench and its OpenROAD flow, took 1235 s of wall time on 8 cores. The core (network, preamp and comparator) is simulated from its Magic extraction (capacitance only) in every bench; the follower, bias and output blocks and the sequencer's kit cells are schematic netlists, which is why signoff words the receiver's rows "met on the schematic". The model rows come from the Verilog-A model, fitted at each corner in the same run. Both configurations end SIGNOFF PASS, and signoff/pending is empty. The datasheet (doc/datasheet.rst) gives the least, typical and largest value of each figure.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Propagation delay, +/-1.5 V, 25 Mb/s, either edge | at most 20 ns | 12.40 ns | ss_hot, common mode 7 V | met |
| Pulse-width distortion | at most 4 ns | 0.23 ns | ss_hot, 2.5 V | met |
| Delay at 50 Mb/s (stretch) | at most 10 ns | 9.44 ns | tt, 7 V | met |
| Rising threshold | at most 200 mV | 25.2 mV | ff_hot, -2 V | met |
| Falling threshold | at least -200 mV | -22.8 mV | tt, 7 V | met |
| Rising threshold, 30 mismatch samples | at most 200 mV | 56.5 mV | tt, 7 V | met |
| Falling threshold, 30 mismatch samples | at least -200 mV | -55.0 mV | tt, 7 V | met |
| Hysteresis, settled | 25 to 100 mV | 44.8 mV (largest 47.6 mV) | ss_hot, -2 V | met |
| Hysteresis change, -40 to 105 C, settled | at most 20 % | 0.69 % | ff_hot, 3.6 V | met |
| Core hysteresis alone, settled (cusp_core) | 25 to 100 mV | 44.8 mV (largest 47.6 mV) | ss_hot, -2 V | met |
| Wake-up to a correct bit | at most 2 us | 1.33 us | ss_cold | met |
| Active VDDA current, 25 Mb/s | at most 1.6 mA | 0.456 mA | tt | met |
| Power-down current, VDDA, VCCD and IBIAS | at most 2 uA | 0.578 uA | ff_hot | met |
| Bit errors, PRBS-7, +/-0.3 V, from power-down | 0 | 0 of 131 | every corner, -2 V and 7 V | met |
| VCM impedance peaking | at most 3 dB | 1.40 dB | ff_hot | met |
| Comparator start-up | at most 1 us | 0.024 us | ss_hot | met |
| Settled hysteresis against the network's value (project row) | at most 5 % | 0.45 % | ff_hot, -2 V | met |
| The same at -40, 27 and 105 C and 3.0, 3.3, 3.6 V (project row) | at most 5 % | 0.40 % | ff_hot, 3.6 V | met |
| Offset sigma, 30 mismatch samples (project row) | at most 25 mV | 16.6 mV | tt, 7 V | met |
| Comparator window margin (project row) | at least 100 mV | 173 mV | ss_cold, 7 V | met |
| VCM shift with the bus at -2 V and 7 V (project row) | at most 100 mV | 64.5 mV | ff_hot | met |
| RO dips in a wake with the bus high (project row) | 0 | 0 | every corner | met |
| RO low glitches with VDDA late, VCCD late, or VDDA absent (project row) | 0 | 0 | every corner | met |
| Model delay error against transistors, either edge | at most 15 % | 3.42 % | ss_cold | met |
| Model hysteresis (project row) | 25 to 100 mV | 45.6 mV (largest 47.3 mV) | ss_hot | met |
| Model data-dependent jitter, 2032 bits PRBS-7, +/-0.3 V (stretch) | none | 0.008 ns | tt | printed |
| Sequencer logic bench failures | 0 | 0 | five wakes | met |
| Unknown outputs after reset, Icarus | 0 | 0 | reset by PD and by RST_N | met |
| Sequencer routing violations, stock OpenROAD flow | 0 | 0 | sky130hd | met |
| Sequencer setup slack, 5% derate | at least 0 ns | 8.91 ns | slow (ss, 1.60 V, -40 C) | met |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.155 ns | fast (ff, 1.95 V, -40 C) | met |

The drawn core passes DRC (Magic's full rules and the kit's KLayout deck), LVS and extraction, with an area of 33,356 um2 and 818 fF of extracted wiring capacitance, and both of its planted faults are caught: a tee leg drawn in series (a run of the patched copy at tt read 334 mV of hysteresis) and a tee leg unit left off VCM (LVS). Thresholds are read settled: each bench finds both thresholds in a coarse pass and then crosses each one at 2 mV/us, and crossing four times slower moved the hysteresis by at most 0.3% (threshold bench at the four corners, extracted core, commit 8d24732). The receiver's configuration plants two more faults, and both are caught: each tee's shunt leg drawn from one unit instead of three, in the schematic and the layout alike, which the fitted model carries into its hysteresis (133 mV at tt in a run of the patched copy), and the sequencer's hold count ending one edge early, which the logic bench catches. The crossings of the specification's ranges (doc/crossings.rst, `make crossings` on commit ec9d38c, core extracted) meet every row at every crossing.

## Set-up and use

The tools come with the machine: ngspice, Yosys, Magic, KLayout (its Python module under `$PYTHON_EXE`), OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run the main job, the function bench at the typical corner (PRBS-7 from power-down through the wake, with the synthesised sequencer as transistors and the drawn core as extracted):

    make function

It installs gdstk, pytest, NumPy and Matplotlib from PyPI, synthesises the sequencer and draws the core first. Pass the tests (the measurement tools, the model's fit, the logic checker, the flow's reader and the page and plot writers):

    make test

`make layout` draws the core into build/layout/cusp_core.gds and renders doc/plots/core_layout.png. `make model` compiles the Verilog-A model into build/model, `make logic` compiles the sequencer's Icarus benches into build/logic, and `make flow` takes the sequencer through the stock OpenROAD flow into build/flow. `make signoff` runs both configurations whole: signoff/cusp_core.toml (the drawn core's DRC, LVS, extraction, its hysteresis row and two planted faults) and signoff/cusp_receiver.toml (every row of the receiver with the core extracted, the model's fit and jitter, the sequencer's logic bench and flow, and two planted faults). `.ci/run` does what CI does: it builds the sequencer netlist, the model and the layout, runs the tests and both configurations, and prints `signoff/pending`. `make datasheet RUN=build/signoff/cusp_receiver LABEL="..."` redraws the datasheet's plots and its characteristics table from a run. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.rst.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| A, B | input | bus, -2 V to +7 V | Bus wires. Each pin touches only res_high_po bodies. |
| RO | output | VCCD | High when A - B is above the rising threshold. High in power-down, during the wake, and while VDDA is absent. |
| EN | input | VCCD | Enable from the sequencer, high to run. Read as power-down when VCCD is absent. |
| HOLD | input | VCCD | Forces RO high. |
| IBIAS | input | VDDA | 10 uA reference current sunk by the macro, opened in power-down. |
| VDDA | supply | 3.0 to 3.6 V | Analog supply. |
| VCCD | supply | 1.62 to 1.98 V | Logic supply. |
| VSS | ground | | One ground for both domains. |

The sequencer `cusp_wake` (CLK, RST_N, PD, EN, HOLD, READY) counts 32 cycles of the 25 MHz management clock after PD is released, then drops HOLD and raises READY. PD must be held high (or RST_N low) until VDDA is within its range. RO stays high while VDDA is absent, but a VDDA ramp after the sequencer has released RO passes through levels at which the comparator does not work, and RO can then fall.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block: network, follower, preamp, comparator, bias, output, the core and the top. The core is drawn; its schematic carries no estimated wire loads. |
| layout/ | The core's layout script (gdstk, with devices from the kit's Magic generators) and its renderer. |
| rtl/, flow/ | The wake sequencer, its Yosys script for the transistor-level benches, and its stock OpenROAD flow script with constraints. |
| model/ | The receiver's continuous-time Verilog-A model, compiled by OpenVAF. |
| bench/ | ngspice testbenches, one a figure group, the model's fit decks, and the sequencer's co-simulation wrapper and Icarus reset test. |
| tools/ | gm/ID tables, PRBS source, bit-error, drift and jitter measurements, the model's fit, the logic checker, the flow's figure reader, the netlist writer, the crossings page writer and the datasheet's plot script. |
| tests/ | pytest tests of the tools, with inputs in tests/cases/, and the planted faults in tests/faults/. |
| signoff/ | The two configurations, the locked limits and the pending list. bench/crossings.toml adds the crossings' corners outside CI. |
| doc/ | The datasheet with its plots and characteristics table, the design review table, design failure notes and the crossings record. |
