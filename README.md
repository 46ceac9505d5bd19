# Satlink

Satlink is a library of current-mode logic (CML) cells for the IHP SG13G2 process. Each gate is a source-coupled pair of sg13_lv_nmos transistors with rppd load resistors to VDD, fed by an sg13_lv_nmos tail transistor whose gate is the bias net VBN, and the cells run at 1.2 V. Every cell is a double-height row cell, 7.56 um tall (two rows of the kit), drawn on the 0.48 um site `satlink_site`. Each cell comes with layout, schematic, LEF, Liberty and Verilog views.

## Cells

Only `satlink_buf_1` is built at present. It is a buffer (Y = A) with these ports:

| Port | Direction | Layer | Function |
|---|---|---|---|
| A | input | Metal1 | true input |
| A_N | input | Metal1 | complement of A |
| Y | output | Metal2 | true output |
| Y_N | output | Metal2 | complement of Y |
| VBN | input | Metal3 | tail bias |
| VDD | power | Metal1 | middle rail |
| VSS | ground | Metal1 | bottom and top rails |

The other cells of the Satlink architecture (section Cells) are not built yet, and they are listed in signoff/pending. The Liberty files give pin capacitances but hold no timing tables yet.

The buffer's figures after extraction, at the fixed point of a chain of 24 like cells with VBN from an ideal replica loop, from the sign-off run, are:

| Figure | tt | ss | Limit |
|---|---|---|---|
| Single-ended swing | 359.0 mV | 319.8 mV | 250 to 400 mV |
| Tail current | 254.2 uA | 220.3 uA | 140 to 280 uA |
| Delay | 22.2 ps | 25.3 ps | 30 ps |
| fmax | 5.47 GHz | 3.66 GHz | 10 GHz, not met |

The Satlink design notes (section satlink_buf_1) say how each figure is measured and why fmax is not met. The buffer's sizes come from the gate study, which you run with `python -m satlink.studies.gate` (about 30 minutes on 8 cores, outside `make` and CI). Its table is doc/gate_study.md. The latch scheme study (`python -m satlink.studies.latch`, about 30 minutes on 8 cores, also outside `make` and CI) chose the three-level scheme with a clock pre-stage that the stacked cells will use, and its table is doc/latch_study.md.

## Views

The committed views are the files that you take into a design. CELL stands for a cell name such as `satlink_buf_1`.

| View | Committed file |
|---|---|
| Schematic | spice/CELL.spice |
| Site | lef/satlink.lef |
| LEF abstract | lef/CELL.lef |
| Liberty | lib/satlink_tt.lib (tt, 1.2 V, 25 C) and lib/satlink_ss.lib (ss, 1.08 V, 125 C) |
| Verilog | verilog/CELL.v |
| Tap report | doc/taps.md |

The layout is not committed. `make` builds it as build/gds/CELL.gds. Each view is generated, and its first lines name the generator that wrote it.

## Building and signing off

All commands are run from the root of the repository. The main job is started with:

```
make
```

`make` builds all views of all cells. The layout is drawn with KLayout and the PCells of the kit. The schematic and Verilog views are written from the same cell description, and the LEF abstract from the layout. Each cell is then extracted with `signoff extract`, its pin capacitances are simulated with ngspice, and the Liberty files are written. The taps of each cell are checked with the kit's LVS (section Taps), which writes the tap report. Finally `signoff run signoff/satlink.toml` judges the result.

The tests are run with:

```
make test
```

`make test` runs the unit tests of the project's Python code with pytest, then everything that `make` does, and then `make crosscheck`, which compares the buffer's figures at tt with a hand calculation or a second simulation.

After a change to a cell or a writer, run `make views` and commit the refreshed views with the change. `make views` builds, extracts, characterises and checks the taps of every cell against the schematics just built in build/spice, and only when all of that has passed does it copy every built view over its committed copy. When any step fails, no committed file is touched. Sign-off compares each committed view with the copy just built, so a stale committed view fails its rebuilt check. `make pending` prints the open items.

Each stage (cells, characterise, taps, signoff, unit, crosscheck) prints its time in seconds and exits with its own status, so `make` stops at the first stage that fails. PYTHON, KLAYOUT, SIGNOFF, PDK_ROOT and JOBS (the number of parallel jobs, by default the number of cores) can be set on the make command line.

### Progress and failures

Every ngspice run prints a line as it starts and as it ends, with its place in the command's count (for example `buf ss: grid 1 of 5 (1.5, 1.875 GHz) started`). The benches print these lines on stderr, because their stdout carries the figures for `signoff`.

Each of the project's commands (`python -m satlink.build STEP`, the layout script satlink/draw.py, the benches, `python -m satlink.benches.crosscheck` and `python -m satlink.taps`) reports a failure in one line that starts with the command's name, and exits non-zero. Such a line names an unknown cell or corner, a missing argument, a missing or unreadable GDS, a netlist that does not exist, or a PDK_ROOT that holds no kit. When ngspice fails, the line quotes ngspice's own first error line, and the whole output stays in run.log of the run's folder. A failing command writes nothing outside build/.

The commands that read the kit (the layout script, pin capacitance, the benches, the crosscheck and the tap check) fail when PDK_ROOT holds no ihp-sg13g2 folder. Before its transients, the bench checks the operating point. Each input and output pair of the buffer under test must sit in a CML state that follows its drive, with one side within 50 mV of VDD and the other at least 100 mV lower but above half of VDD. A floating input or an output pinned at a rail therefore fails at the DC step.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It is not part of this repository. |
| KLayout with the PCell library of the kit | Layout generation. The Makefile sets KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout. |
| ngspice with the OSDI models of the kit | Pin capacitances and the sign-off simulations |
| Magic and Netgen | Extraction and LVS, run by `signoff` |
| The kit's KLayout LVS (run_lvs.py) | The tap check, run by `make taps` |
| Yosys and OpenSTA | Liberty checks, run by `signoff` |
| Python 3 with the `klayout` module | Cell generators and view writers, set by PYTHON (default $PYTHON_EXE) |
| pytest | Unit tests |
| GNU make | Build |
| IHP SG13G2 PDK | Devices, models and rule decks, found under PDK_ROOT (default /opt/pdk) |

The last line printed by `signoff run` decides the result. Only SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that all checks that failed are listed in signoff/pending.

The CI script `.ci/run` installs pytest from PyPI and make from Debian, and checks that the other tools are present.

## Taps

Each cell ties its substrate with the kit's ptap1 device and its NWell with the kit's ntap1 device. `signoff` treats these ties as wires, so the project checks them with the kit's own KLayout LVS, which extracts each tie's area A and perimeter P from the layout and compares them with the schematic. You can run the check on some cells with:

```
python -m satlink.taps lvs satlink_buf_1
```

Each cell runs in its own folder under build/taps/, and as many cells run at once as there are cores. The command rewrites the committed schematic into the forms that the kit's LVS reads (M and R lines instead of X calls of device models) and passes it to run_lvs.py with the built GDS. The kit's script exits 0 even when the netlists don't match, so the command reads the comparison itself from the script's layout log and result database. It prints one line a cell with the taps compared, and exits 1 when a cell does not match, when a result is missing, truncated or unreadable, when the kit's script fails, or when it has not finished after 600 s.

`make taps` runs the check on every cell and writes the tap report, build/doc/taps.md, which `make views` copies to doc/taps.md. The report gives each cell's ptap1 and ntap1 count, their A and P, and the transistors per tap.

## Using Satlink in OpenROAD-flow-scripts

Satlink cells can be placed beside the standard cells of the kit in an OpenROAD-flow-scripts design on the ihp-sg13g2 platform. Set these variables in the design's config.mk, with paths into this repository:

| Variable | Value |
|---|---|
| ADDITIONAL_LEFS | lef/satlink.lef first, then the LEF of each cell (lef/satlink_buf_1.lef) |
| ADDITIONAL_LIBS | lib/satlink_tt.lib, or lib/satlink_ss.lib for the slow corner |
| ADDITIONAL_GDS | build/gds/*.gds, after you have run `make` |
| ADDITIONAL_SITES | satlink_site |
| SYNTH_NETLIST_FILES | your structural netlist |
| DONT_BUFFER_PORTS | 1 |

The design must be given as a structural netlist of Satlink and kit cells, because CML nets must not be synthesised or buffered. For the same reason, timing repair must not act on CML nets.

Each Satlink cell spans one R0 row of the kit and the MX row above it, so the first Satlink row must be placed on an R0 row. The rails lie on the row boundaries of the kit, where the platform draws its Metal1 follow-pin straps:

| Rail | Layer | Position in the cell |
|---|---|---|
| VSS | Metal1 | bottom edge (y = 0) and top edge (y = 7.56 um) |
| VDD | Metal1 | middle (y = 3.78 um) |

Each differential input pair (A and A_N) is two pins that always switch together. Connect A to the true output of the driving cell and A_N to its complement. The router treats the two as separate nets.

VBN is an ordinary net, routed to the Metal3 pin of each cell. It is driven by the bias cell `satlink_bias_1`. Until that cell exists, you must drive VBN with a bias source of your own.

Gaps between Satlink cells can be filled with the fill cells sg13g2_fill_1 and sg13g2_fill_2 and the decap cells sg13g2_decap_4 and sg13g2_decap_8. The abutment check of sign-off places these cells beside each Satlink cell.

The demonstration block of the Satlink architecture is not built yet, and this repository holds no routed design.

## Electrical levels

A CML output is high at VDD and low at VDD less its swing. The architecture targets a single-ended swing of 0.30 VDD at a chain's fixed point (360 mV at tt and 324 mV at ss) and a tail current of at most 265 uA. The specification's limits are 250 to 400 mV and 140 to 280 uA.

The benches and sign-off drive inputs at CML levels from 0.70 VDD to VDD. The present buffer swings 359.2 mV at tt and 316.6 mV at ss at a chain's fixed point, so it stays 7 mV under the target at ss, where it steers 96.1% of its tail current.

Each output has a 1.5 kohm rppd load (1502 ohm typical), and VBN sets the tail current. Until `satlink_bias_1` exists, sign-off and the benches drive VBN from an ideal replica loop, a copy of the buffer's stage whose differential output a behavioural amplifier holds at 0.30 VDD. signoff/pending lists it until the bias cell replaces it. In a block of your own, you must drive VBN with a bias source that holds the same swing.
