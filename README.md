# Satlink

Satlink is a library of current-mode logic (CML) cells for the IHP SG13G2 process. Each gate is a source-coupled pair of sg13_lv_nmos transistors with rppd load resistors to VDD, fed by an sg13_lv_nmos tail transistor whose gate is the bias net VBN, and the cells run at 1.2 V. Every logic and bias cell is a double-height row cell, 7.56 um tall (two rows of the kit), drawn on the 0.48 um site `satlink_site`. The line termination is a block that you place as a macro. Each cell comes with layout, schematic, LEF, Liberty and Verilog views.

## Cells

Five cells are built at present: the buffer `satlink_buf_1`, the D-latch `satlink_latch_1`, the 2:1 multiplexer `satlink_mux2_1`, the bias reference `satlink_bias_1` and the line termination `satlink_term_1`.

### satlink_buf_1

`satlink_buf_1` is a buffer (Y = A) with these ports:

| Port | Direction | Layer | Function |
|---|---|---|---|
| A | input | Metal1 | true input |
| A_N | input | Metal1 | complement of A |
| Y | output | Metal2 | true output |
| Y_N | output | Metal2 | complement of Y |
| VBN | input | Metal3 | tail bias |
| VDD | power | Metal1 | middle rail |
| VSS | ground | Metal1 | bottom and top rails |

The table below gives every figure of the buffer that you need to place it and to bias it. The electrical figures are taken after extraction, at the fixed point of a chain of 24 like cells, with 5 fF of wiring on every net between cells and VBN from the extracted `satlink_bias_1` (section Electrical levels). Each range covers the chain at the bias cell's VSS and with the buffers' VSS 2 mV above it, the most that a bias domain allows. Each pin capacitance is the charge that the pin draws over a full CML swing with its complement moving oppositely, divided by that swing, as the mean over every state of the other inputs with the outputs open and VBN at the bias cell's operating point (for VBN itself, over a 50 mV step about that point). The last column names the run that made each figure.

| Figure | tt | ss | Limit | Run |
|---|---|---|---|---|
| Width | 15.84 um (33 sites) | | | lef/satlink_buf_1.lef, written by `make cells` |
| Single-ended swing | 362.2 to 371.7 mV | 282.4 to 291.7 mV | 250 to 400 mV | `make signoff` at commit 4c5877d |
| Tail current | 256.0 to 261.5 uA | 204.7 to 208.5 uA | 140 to 280 uA | `make signoff` at commit 4c5877d |
| Steering (share of the tail current in the on device) | 98.45 to 98.67% | 92.86 to 93.48% | at least 95%, not met at ss | `make signoff` at commit 4c5877d |
| Tail current over the bias cell's replica's | 1.033 to 1.056 | 1.027 to 1.046 | 0.95 to 1.05, not met at tt | `make signoff` at commit 4c5877d |
| Delay | 22.0 ps | 25.7 ps | at most 30 ps | `make signoff` at commit 4c5877d |
| fmax | 5.71 GHz | 3.22 GHz | at least 10 GHz, not met | `make signoff` at commit 4c5877d |
| Swing and tail current with VSS 5 mV above the bias cell's | 347.9 mV, 247.8 uA | 268.2 mV, 199.1 uA | shown, not judged | `make signoff` at commit 4c5877d |
| Pin capacitance of A and of A_N | 7.6 fF | 7.2 fF | | lib/satlink_tt.lib and lib/satlink_ss.lib, written by `make views` at commit 34bda63 |
| Pin capacitance of VBN | 81.7 fF | 75.8 fF | | as above |
| Load resistance (R1 and R2, rppd w = 0.5 um, l = 2.6 um) | 1476 ohm | | | the rppd sheet and head resistance in satlink/circuit.py, 1.1% over the kit's model (signoff/pending) |

The Satlink design notes (section satlink_buf_1) say how each figure is measured and why fmax is not met.

### satlink_latch_1

`satlink_latch_1` is a D-latch, transparent while CLK is high. Inside it, a clock pre-stage turns CLK and CLK_N into a wider swing for the latch's clock pair, so each clock input loads its driver like a buffer's input. Its ports are these:

| Port | Direction | Layer | Function |
|---|---|---|---|
| D | input | Metal1 | true data input |
| D_N | input | Metal1 | complement of D |
| CLK | input | Metal1 | true clock; the latch passes D while CLK is high and holds while it is low |
| CLK_N | input | Metal1 | complement of CLK |
| Q | output | Metal2 | true output |
| Q_N | output | Metal2 | complement of Q |
| VBN | input | Metal3 | tail bias of the latch and of its pre-stage |
| VDD | power | Metal1 | middle rail |
| VSS | ground | Metal1 | bottom and top rails |

The table below gives the latch's figures after extraction, with VBN from the extracted `satlink_bias_1`. The DC figures are taken with D and CLK from chains of buffers and Q loaded by a like latch, holding against an opposite D and passing D, each also with the latch's VSS raised 2 mV, and each cell gives the range over those four states. fmax is the highest clock frequency at which two latches divide by 2 with their clock through 24 buffers. The Satlink design notes (section satlink_latch_1) say how each figure is measured and why three of them miss their limits. The review runs of the latch on its extracted netlist (`python -m satlink.studies.latch_review`, about 90 s a corner on two cores, outside `make` and CI) split its delays and repeat the review's cases on its data driver and its start-up, with the ideal replica loop.

| Figure | tt | ss | Limit | Run |
|---|---|---|---|---|
| Width | 44.16 um (92 sites) | | | lef/satlink_latch_1.lef, written by `make cells` |
| Single-ended swing | 349.7 to 360.2 mV | 298.5 to 305.3 mV | 250 to 400 mV | `make signoff` at commit 4c5877d |
| Core tail current | 241.7 to 247.7 uA | 193.8 to 197.7 uA | 140 to 280 uA | `make signoff` at commit 4c5877d |
| Pre-stage tail current | 184.8 to 189.5 uA | 148.6 to 151.9 uA | 140 to 280 uA | `make signoff` at commit 4c5877d |
| Supply current | 426.6 to 437.1 uA | 342.8 to 349.2 uA | | `make signoff` at commit 4c5877d |
| Steering | 99.49 to 99.82% | 97.73 to 97.94% | at least 95% | `make signoff` at commit 4c5877d |
| Least tail margin (drain less saturation voltage) | 240.8 mV | 103.5 mV | at least 50 mV | `make signoff` at commit 4c5877d |
| Core tail over the bias cell's replica's | 0.978 to 1.000 | 0.972 to 0.995 | 0.95 to 1.05 | `make signoff` at commit 4c5877d |
| D to Q, while transparent | 62.2 ps | 71.7 ps | at most 40 ps, not met | `make signoff` at commit 4c5877d |
| CLK to Q | 147.0 to 152.7 ps | 164.1 to 170.4 ps | at most 45 ps, not met | `make signoff` at commit 4c5877d |
| fmax, as a divide-by-2 | 4.42 GHz | 2.69 GHz | at least 5 GHz, not met | `make signoff` at commit 4c5877d |
| Pin capacitance of D and D_N | 10.7 and 10.6 fF | 11.0 and 10.5 fF | | lib/satlink_tt.lib and lib/satlink_ss.lib, written by `make views` at commit 34bda63 |
| Pin capacitance of CLK and CLK_N | 7.0 and 7.2 fF | 6.6 and 6.8 fF | | as above |
| Pin capacitance of VBN | 143.0 fF | 133.3 fF | | as above |

### satlink_mux2_1

`satlink_mux2_1` is a 2:1 multiplexer, Y = S ? B : A. It is the latch's circuit with the hold pair's gates taken out to the A inputs, so a select pre-stage inside the cell turns S and S_N into a wider swing for the select pair, as the latch's clock pre-stage does. Its ports are these:

| Port | Direction | Layer | Function |
|---|---|---|---|
| A | input | Metal1 | true data input, passed while S is low |
| A_N | input | Metal1 | complement of A |
| B | input | Metal1 | true data input, passed while S is high |
| B_N | input | Metal1 | complement of B |
| S | input | Metal1 | true select |
| S_N | input | Metal1 | complement of S |
| Y | output | Metal2 | true output |
| Y_N | output | Metal2 | complement of Y |
| VBN | input | Metal3 | tail bias of the multiplexer and of its pre-stage |
| VDD | power | Metal1 | middle rail |
| VSS | ground | Metal1 | bottom and top rails |

The table below gives the multiplexer's figures after extraction, with VBN from the extracted `satlink_bias_1`. The DC figures come from chains of 8 multiplexers through A (S low) and through B (S high), with the other data input held high and held low by a buffer, in both states, each also with every cell's VSS raised 2 mV above the bias cell's. So each cell gives the range over all eight input vectors. The delays are taken in chains of 8 like cells, the data delays at 1.5 GHz and the select delay at 0.5 GHz. fmax is the highest frequency at which a 24-cell chain through S settles with 200 mV in every period and its last two stages within 1%, and chains through A and through B pass at that frequency. The Satlink design notes (section satlink_mux2_1) say how each figure is measured and why three of them miss their limits.

| Figure | tt | ss | Limit | Run |
|---|---|---|---|---|
| Width | 44.16 um (92 sites) | | | lef/satlink_mux2_1.lef, written by `make cells` |
| Single-ended swing | 351.9 to 360.0 mV | 301.3 to 309.9 mV | 250 to 400 mV | `make signoff` at commit 88d4c39 |
| Core tail current | 242.6 to 247.9 uA | 195.0 to 198.7 uA | 140 to 280 uA | as above |
| Pre-stage tail current | 185.4 to 189.3 uA | 149.6 to 152.2 uA | 140 to 280 uA | as above |
| Steering | 99.67 to 99.72% | 98.02 to 98.46% | at least 95% | as above |
| Least tail margin (drain less saturation voltage) | 239.8 mV | 107.3 mV | at least 50 mV | as above |
| Core tail over the bias cell's replica's | 0.979 to 1.001 | 0.979 to 0.997 | 0.95 to 1.05 | as above |
| Data delay, A or B to Y, the greatest | 51.0 ps | 58.7 ps | at most 40 ps, not met | as above |
| Select delay, S to Y, the greatest | 146.2 ps | 170.8 ps | at most 45 ps, not met | as above |
| fmax, the least over A, B and S (on S) | 1.43 GHz | 1.22 GHz | at least 8 GHz, not met | as above |
| Pin capacitance of A and A_N | 11.4 and 11.8 fF | 11.0 and 11.3 fF | | lib/satlink_tt.lib and lib/satlink_ss.lib, written by `make views` at commit 34bda63 |
| Pin capacitance of B and B_N | 11.4 and 11.8 fF | 10.9 and 11.2 fF | | as above |
| Pin capacitance of S and S_N | 7.1 and 7.2 fF | 6.6 and 6.8 fF | | as above |
| Pin capacitance of VBN | 141.1 fF | 129.3 fF | | as above |

### satlink_bias_1

`satlink_bias_1` makes VBN for up to 32 drive-1 tails (a latch counts as two) on up to 200 um of Metal3. A replica of the latch's current path at 2/13 of its widths carries the current that VBN sets, and an amplifier drives VBN until the replica's on-side output sits at REF, 0.70 VDD from a divider inside the cell, so that every tail that copies the replica's current density swings 0.30 VDD. It has no logic: its Verilog module declares VBN and REF and drives neither, and its Liberty pins carry no function. Its ports are these:

| Port | Direction | Layer | Function |
|---|---|---|---|
| VBN | output | Metal3 | tail bias of every cell of the domain |
| REF | output | Metal2 | the reference; leave it open in a block |
| VDD | power | Metal1 | middle rail |
| VSS | ground | Metal1 | bottom and top rails, joined inside the cell |

The table gives its figures after extraction, at tt and ss, at one buffer's tail with short wiring and at the rated load of 16 latches behind 200 um of Metal3. The Satlink design notes (section satlink_bias_1) say how each is measured, and the design review (rows X1 to X3) what its review found.

| Figure | tt | ss | Limit | Run |
|---|---|---|---|---|
| Width | 95.04 um (198 sites) | | | lef/satlink_bias_1.lef, written by `make cells` |
| A buffer chain's swing with VBN from the cell, rated load | 371.7 mV | 291.7 mV | 250 to 400 mV | `make signoff` at commit 63187d3 |
| The cell's own current | 164.2 uA | 112.5 uA | at most 300 uA | `make signoff` at commit 63187d3 |
| Settling after a 10 ns VDD ramp, to 2%, one tail and rated load | 18.7 and 33.5 ns | 32.0 and 69.4 ns | at most 200 ns | `make signoff` at commit 63187d3 |
| Overshoot after a 50 mV step on REF, one tail and rated load | 3.65% and 0% | 0.01% and 0% | at most 10% | `make signoff` at commit 63187d3 |
| Phase margin, one tail and rated load | 65.5 and 83.1 degrees | 74.0 and 85.6 degrees | at least 45 degrees (project's rule) | `make signoff` at commit 63187d3 |
| VBN | 470.0 mV | 468.8 mV | | the bias bench's log at commit 63187d3 |
| The replica's rp - rn as a share of 0.30 VDD, rated load | 99.79% | 98.04% | 99 to 101% (project's rule), not met at ss | `make signoff` at commit 4c5877d |

The replica regulates its on side, so the off side's droop and the amplifier's offset leave its swing 1.95% short at ss, and mismatch spreads it by 2.3 to 2.5% (one sigma, in the design review's 200 mismatch runs of the schematic a corner); signoff/pending lists both.

### satlink_term_1

`satlink_term_1` ends a differential line in 50 ohm from each side to VDD. It holds one rppd resistor, 10 um wide and 1.655 um long, from P to VDD and one from N to VDD, so that each side carries the 6 mA that the architecture's 300 mV drop draws. It is a block (LEF CLASS BLOCK) rather than a row cell, and it has no logic: its Verilog module declares P and N as inouts and drives neither, and its Liberty pins carry a direction only. Its ports are these:

| Port | Direction | Layer | Function |
|---|---|---|---|
| P | inout | Metal5 | true line end, 50 ohm to VDD |
| N | inout | Metal5 | complement line end, 50 ohm to VDD |
| VDD | power | Metal5 | supply of both resistors |
| VSS | ground | Metal1 | substrate tie along the left side |

The table gives its figures. The resistance is taken on the extracted cell with P and N held 300 mV under VDD. The Satlink design notes (section satlink_term_1) say how the cell is drawn and how each figure is checked.

| Figure | tt | ss | Limit | Run |
|---|---|---|---|---|
| Size | 13.44 by 27.43 um | | | lef/satlink_term_1.lef, written by `make cells` at commit db686d6 |
| Resistance, P to VDD and N to VDD | 49.98 ohm each | 54.60 ohm each | 40 to 60 ohm | `signoff sim` of the bench term at commit db686d6 |
| Current of each side at a 300 mV drop | 6.003 mA | 5.495 mA | | the bench term's ngspice output at commit db686d6 |
| Resistance by the kit's sheet and head figures | 49.98 ohm | 54.59 ohm | within 2% of the bench | `python -m satlink.benches.crosscheck satlink_term_1` at commit db686d6 |
| Narrow side of the Metal5 pins | 6 um (P and N), 12 um (VDD) | | 6 and 12 um at 1 mA/um | lef/satlink_term_1.lef |
| Via cuts on each resistor head, each of Via1 to Via4 | 24 (9.6 mA at 0.4 mA a cut) | | 15 for 6 mA | tests/test_term_cell.py at commit db686d6 |
| Wiring capacitance after extraction | 22.37 fF | | | `signoff run` with the pex check at commit db686d6 |

VDD carries both sides' current, 12 mA at tt, so its pin is 12 um wide on its narrow side.

The other cells that the library plans (the multiplexer and the second-wave logic) are not built yet, and signoff/pending lists each of them. The Liberty files give pin capacitances but hold no timing tables yet.

The Design review (the project's review table) keeps every finding on the design with the test or run that covers it. The buffer's sizes come from the gate study, which you run with `python -m satlink.studies.gate` (about 30 minutes on 8 cores, outside `make` and CI). Its table is doc/gate_study.md. The latch scheme study (`python -m satlink.studies.latch`, about 30 minutes on 8 cores, also outside `make` and CI) chose the three-level scheme with a clock pre-stage that the stacked cells will use, and its table is doc/latch_study.md.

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

`make` builds all views of all cells. If you need only the layout, `make cells` is enough: it writes build/gds/CELL.gds with the schematic, LEF and Verilog views. The layout is drawn with KLayout and the PCells of the kit. The schematic and Verilog views are written from the same cell description, and the LEF abstract from the layout. Each cell is then extracted with `signoff extract`, its pin capacitances are simulated with ngspice, and the Liberty files are written. The taps of each cell are checked with the kit's LVS (section Taps), which writes the tap report. Finally `signoff run signoff/satlink.toml` judges the result.

The tests are run with:

```
make test
```

`make test` runs the unit tests of the project's Python code with pytest, then everything that `make` does, and then `make crosscheck`, which compares the figures of the buffer, the latch and the multiplexer at tt, and those of the bias cell and the termination, with a hand calculation or a second simulation.

After a change to a cell or a writer, run `make views` and commit the refreshed views with the change. `make views` builds, extracts, characterises and checks the taps of every cell against the schematics just built in build/spice, and only when all of that has passed does it copy every built view over its committed copy. When any step fails, no committed file is touched. Sign-off compares each committed view with the copy just built, so a stale committed view fails its rebuilt check. `make pending` prints the open items.

Each stage (cells, characterise, taps, signoff, unit, crosscheck) prints its time in seconds and exits with its own status, so `make` stops at the first stage that fails. PYTHON, KLAYOUT, SIGNOFF, PDK_ROOT and JOBS (the number of parallel jobs, by default the number of cores) can be set on the make command line.

### Progress and failures

Every ngspice run prints a line as it starts and as it ends, with what it simulates (for example `buf ss: fmax at 3.7689 GHz started`). The benches print these lines on stderr, because their stdout carries the figures for `signoff`.

Each of the project's commands reports a failure in one line on stderr that starts with the command's name, and exits non-zero:

| Command | Its failure line starts with |
|---|---|
| `python -m satlink.build STEP` | `python -m satlink.build:` |
| `klayout -zz -r satlink/draw.py -rd cell=CELL -rd out=PATH` | `satlink/draw.py:` |
| `python3 -m satlink.benches.buf` (a bench that `signoff` runs) | `python3 -m satlink.benches.buf:` |
| `python -m satlink.benches.crosscheck CELL` | `python -m satlink.benches.crosscheck: CELL:` |
| `python -m satlink.taps lvs CELL...` | `python -m satlink.taps:` |

Such a line names an unknown cell or corner, a missing argument, a missing or unreadable GDS, a netlist that does not exist, or a PDK_ROOT that holds no kit. A usage error also prints the usage, so `python -m satlink.build` alone lists its steps. When ngspice fails, the line quotes ngspice's own first error line, and the whole output stays in run.log of the run's folder. A failing command writes nothing outside build/.

The commands that read the kit (the layout script, pin capacitance, the benches, the crosscheck and the tap check) fail when PDK_ROOT holds no ihp-sg13g2 folder, and every ngspice run fails before it starts when the kit lacks a file that it loads (the kit's .spiceinit, its OSDI models or the corner libraries).

Every deck runs on one thread (`set num_threads=1`), because ngspice ignores OMP_NUM_THREADS and its idle threads spin on a loaded machine. No run has a limit in seconds, which would fail a valid run on a loaded machine. Instead each transient stops after ten time points for each maximum step of its span (`stop after` in the deck), where the buffer bench's chain decks took 1.1 to 1.3 in the sign-off run at commit ecc2127, and ngspice's own iteration and stepping counts bound the operating point. A run stopped at its count fails and says so. Before its transients, the bench checks the operating point. Each input and output pair of the buffer under test must sit in a CML state that follows its drive, with one side within 50 mV of VDD and the other at least 100 mV lower but above half of VDD. A floating input or an output pinned at a rail therefore fails at the DC step.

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

The CI script `.ci/run` installs pytest from PyPI and make and git from Debian (the tests copy the project with git's file list), and checks that the other tools are present.

## Taps

Each cell ties its substrate with the kit's ptap1 device and its NWell with the kit's ntap1 device. `signoff` treats these ties as wires, so the project checks them with the kit's own KLayout LVS, which extracts each tie's area A and perimeter P from the layout and compares them with the schematic. You can run the check on some cells with:

```
python -m satlink.taps lvs satlink_buf_1
```

Each cell runs in its own folder under build/taps/, and as many cells run at once as there are cores. The command rewrites the committed schematic into the forms that the kit's LVS reads (M and R lines instead of X calls of device models) and passes it to run_lvs.py with the built GDS. The kit's script exits 0 even when the netlists don't match, so the command reads the comparison itself from the script's layout log and result database. It prints one line a cell with the taps compared, and exits 1 when a cell does not match, when a tap stands in the layout or the schematic only, when the layout or the schematic holds no ptap1, when a cell whose layout draws NWell lacks an ntap1 on either side, when a result is missing, truncated or unreadable, or when the kit's script fails. The kit's comparison alone passes a cell that lacks a tie on both sides, which is why the command counts the ties itself. The check has no time limit.

`make taps` runs the check on every cell and writes the tap report, build/doc/taps.md, which `make views` copies to doc/taps.md. The report gives each cell's ptap1 and ntap1 count, their A and P, and the transistors per tap.

## Using Satlink in OpenROAD-flow-scripts

Satlink cells can be placed beside the standard cells of the kit in an OpenROAD-flow-scripts design on the ihp-sg13g2 platform. Set these variables in the design's config.mk, with paths into this repository:

| Variable | Value |
|---|---|
| ADDITIONAL_LEFS | lef/satlink.lef first, then the LEF of each cell (lef/satlink_buf_1.lef, lef/satlink_latch_1.lef, lef/satlink_mux2_1.lef, lef/satlink_bias_1.lef, lef/satlink_term_1.lef) |
| ADDITIONAL_LIBS | lib/satlink_tt.lib, or lib/satlink_ss.lib for the slow corner |
| ADDITIONAL_GDS | build/gds/*.gds, after you have run `make cells` |
| ADDITIONAL_SITES | satlink_site |
| SYNTH_NETLIST_FILES | your structural netlist |
| DONT_BUFFER_PORTS | 1 |

The design must be given as a structural netlist of Satlink and kit cells, because CML nets must not be synthesised or buffered. For the same reason, timing repair must not act on CML nets. Keep each CML net at 5 fF of wiring or less, because the delay figures of section Cells and their limits assume no more.

Each Satlink row cell spans one R0 row of the kit and the MX row above it, so the first Satlink row must be placed on an R0 row. The rails lie on the row boundaries of the kit, where the platform draws its Metal1 follow-pin straps:

| Rail | Layer | Position in the cell |
|---|---|---|
| VSS | Metal1 | bottom edge (y = 0) and top edge (y = 7.56 um) |
| VDD | Metal1 | middle (y = 3.78 um) |

Each differential input pair (A and A_N) is two pins that always switch together. Connect A to the true output of the driving cell and A_N to its complement. The router treats the two as separate nets.

VBN is an ordinary net, routed to the Metal3 pin of each cell. One `satlink_bias_1` drives it for up to 32 drive-1 tails, a latch or a multiplexer counting as two, on up to 200 um of Metal3. Leave its REF pin open.

`satlink_term_1` is a block with no site. Place it as a macro near the pads of its line, and connect P, N and VDD on Metal5 with wires at least 6 um wide (12 um for VDD), and VSS on Metal1.

Gaps between Satlink cells can be filled with the fill cells sg13g2_fill_1 and sg13g2_fill_2 and the decap cells sg13g2_decap_4 and sg13g2_decap_8. The abutment check of sign-off places these cells beside each Satlink cell.

The demonstration block of the Satlink architecture is not built yet, and this repository holds no routed design.

## Electrical levels

A CML output is high at VDD and low at VDD less its swing. The architecture targets a single-ended swing of 0.30 VDD at a chain's fixed point (360 mV at tt and 324 mV at ss) and a tail current of at most 265 uA. The specification's limits are 250 to 400 mV and 140 to 280 uA.

The benches and sign-off drive inputs at CML levels from 0.70 VDD to VDD. The buffer's measured swing, steering, tail current, load resistance and VBN are in the table of section Cells.

Each output has an rppd load, and VBN sets the tail current. In a block, drive VBN from `satlink_bias_1`, one bias cell for every 32 drive-1 tails or fewer (a latch or a multiplexer counts as two), and keep every cell's VSS within 2 mV of the bias cell's. Sign-off and every cell bench do the same: they simulate the extracted bias cell on VBN through 200 um of Metal3, with no more than 32 tails on it. A buffer whose VSS sits 5 mV above the bias cell's loses 4.5% of its tail current at ss. When a chain starts toggling, VBN dips by about 4 mV and recovers within about 30 ns, so the first periods of a burst after an idle spell swing a little less than the figures of section Cells, which are taken after that time. The gate study, the latch scheme study and the latch's review runs still bias their cells from an ideal replica loop on a copy of the buffer's stage.
