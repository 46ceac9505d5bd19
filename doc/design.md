# Satlink design notes

Every Satlink cell is drawn in one row cell frame, and the first cell, `satlink_buf_1`, is a source-coupled pair with rppd loads and a tail. Each figure in these notes names the run that made it. Each limit is the specification's, as locked in signoff/satlink.limits.toml.

## Row cell frame

Every cell is a double-height row cell on `satlink_site` (0.48 by 7.56 um). The frame is drawn by the same code for every cell (`Canvas.frame` in satlink/layout.py and the band helpers in satlink/place.py), so that cells abut each other and the kit's fill and decap cells.

| Item | Layer | Position (um) |
|---|---|---|
| VSS rails | Metal1 | y = -0.22 to 0.22 and 7.34 to 7.78, full width |
| VDD rail | Metal1 | y = 3.56 to 4.00, full width |
| Edge implant | pSD | y = -0.18 to 0.18 and 7.38 to 7.74, 0.07 past both sides |
| NWell band | NWell | y = 3.39 to 4.17, where the kit's R0 and MX rows both have NWell |
| Substrate tie | ptap1 | Activ from y = 0.36, joined to the lower VSS rail by Metal1 |
| Well tie | ntap1 | 1 um by 0.3 um, under the VDD rail |
| NMOS | nmos PCell | lower band, Activ from y = 0.99 to at most 2.88 |
| Loads | rppd PCell | upper band, lying along x |

The lower end of the NMOS Activ keeps the gate poly 0.30 um from the tie's pSD (rule pSD.j). The upper end keeps the Metal1 of the poly contact bar 0.22 um from the VDD rail (rule M1.e). A finger is therefore at most 1.89 um long. The Activ of the ptap1 starts 0.21 um above the Activ of a kit tap in the row below, which reaches 0.15 um into the cell.

A resistor's pSD and EXTBlock keep 0.48 um from the sides of the cell, because a kit decap draws pSD 0.16 um past its side. Between y = 1.44 and 6.12 um, where the NWell of a kit cell reaches 0.24 um into the cell, n+ Activ keeps 0.55 um and a ptap1 0.48 um from the sides. The ntap1 PCell also draws nBuLay. The generator removes it after flattening, because no tie needs it and it breaks NBL.a and NBL.e in a row cell.

Cells are written flat. The pin shapes and labels of the PCells are removed. Only the `sub!` and `well` texts of the ties stay, because the kit's LVS recognises the ties by them.

## satlink_buf_1

The buffer is one source-coupled pair with rppd loads and a tail. Its devices and ties are listed below.

| Device | Kind | Nets (d g s, or a b) | Size |
|---|---|---|---|
| M1, M2 | sg13_lv_nmos | Y_N A T, Y A_N T | w = 4.6 um, l = 0.13 um, 4 fingers |
| M3 (tail) | sg13_lv_nmos | T VBN VSS | w = 3.6 um, l = 0.5 um, 2 fingers |
| R1, R2 | rppd | VDD Y_N, VDD Y | w = 0.5 um, l = 2.65 um (1502 ohm typical) |
| T1 | ptap1 | VSS sub! | 7.5 um by 0.3 um, A = 2.25 pm2, P = 15.6 um |
| T2 | ntap1 | VDD well | 1 um by 0.3 um, A = 0.3 pm2, P = 2.6 um |

The cell is 18 sites wide (8.64 um). The width is the least whole number of sites that holds the lower row (the pair devices and the tail, 0.40 um apart) 0.55 um from each side, and T1 runs under that row, rounded down to 0.1 um, so a change of device sizes in the cell module resizes the cell. The pair sits on both sides of the tail in the lower band, and the two loads lie in the upper band. The drains of each pair device are joined on Metal2 and taken up to their load as the output pin. The pins are drawn at these rectangles.

| Pin | Layer | Rectangle (um) |
|---|---|---|
| A | Metal1 | 0.91 2.34 3.04 2.60 |
| A_N | Metal1 | 5.60 2.34 7.73 2.60 |
| Y | Metal2 | 7.29 1.695 7.57 4.995 |
| Y_N | Metal2 | 1.07 1.695 1.35 6.595 |
| VBN | Metal3 | 3.70 2.92 4.94 3.32 |

### Pair width

A narrow pair does not steer its whole tail current, and the chained swing falls as a result. A wide pair loads the stage before it. The pair width of 4.6 um was chosen with the pair-width study (`python3 -m satlink.studies.pair_width`), which runs the buffer bench on the schematic at both corners. Its table was made with the earlier bench, which drove the buffer through one driver from CML levels of 0.72 VDD to VDD, with VBN from a fixed reference current of 224 uA, so it does not show figures at a chain's fixed point.

| Pair width | Corner | Swing (mV) | Tail (uA) | Delay (ps) | fmax (GHz) |
|---|---|---|---|---|---|
| 4.2 um | tt | 289.3 | 208.1 | 22.0 | 8.58 |
| 4.2 um | ss | 254.1 | 179.5 | 24.3 | 6.58 |
| 4.6 um | tt | 294.6 | 209.0 | 23.2 | 8.38 |
| 4.6 um | ss | 264.9 | 182.2 | 25.6 | 6.65 |
| 5.4 um | tt | 302.1 | 210.4 | 25.5 | 7.93 |
| 5.4 um | ss | 281.7 | 186.5 | 28.1 | 6.59 |

The speed study of the revised gate on extracted netlists replaces this study and is open in signoff/pending (todo:study:gate_speed).

### Benches

The buffer bench (`[[bench]] buf`, satlink/benches/cml.py) simulates the extracted netlist from `signoff extract`. Every figure is taken at a chain's fixed point, as the architecture defines it. The buffer under test is the 24th cell of a chain of like cells, driven by an ideal source at the library's CML levels (0.70 VDD to VDD). It is loaded by one like cell, which in turn drives one more, so that the buffer under test sees the load of a cell inside the chain. Every net between cells carries 5 fF of wiring. VBN comes from the ideal replica loop (section Bias until satlink_bias_1 exists).

| Step | What it does | Fails when |
|---|---|---|
| DC | two chains, one in each input state, solved at the operating point | the replica's output lies more than 1% from 0.30 VDD, an input or output pair of the buffer under test is no CML state, or the DC swings of stages 23 and 24 differ by 1% or more |
| Grid | square waves at 9 frequencies from 1.5 to 8.94 GHz, spaced by a ratio of 1.25, two chains a deck, spread over the cores | the lowest frequency already misses 200 mV, the highest still meets it, or the replica is off at the end of a run |
| Refinement | 4 frequencies spaced by equal ratios between the last passing and the first failing grid frequency | as for the grid, or stages 23 and 24 differ by 1% or more at the reported frequency |

A frequency passes when both outputs of the 24th cell swing 200 mV or more in each of 20 periods. The periods are counted after a settling time of 60 ps a cell of the chain (1.44 ns), which is twice a cell's delay at ss. fmax is the highest passing frequency below the first failing one, so it lies at most 4.6% under the frequency at which the swing falls to 200 mV. The delay is taken in the slowest grid chain after settling, from the differential crossing of the 23rd cell's output to that of the 24th, for both edges. The transient runs use a step of 2 ps, which resolves the 10 ps edges of the source. A run at 1 ps moved no swing by more than 0.2 mV in a trial at 5 GHz on the extracted buffer.

Steering is the share of the tail current in the on device, computed from the two load drops of the buffer under test, which share one resistance. The tail current is the current out of the VSS pin of the buffer under test, and tail_ratio compares it with the replica's tail current.

A second bench, `[[bench]] buf_mismatch`, runs the DC step alone, for the 30 mismatch samples of the project row buf_swing_mismatch. It does not check that stages 23 and 24 agree, because with mismatch each cell differs from its neighbour by its own mismatch. The buf bench makes that check on the nominal models at both corners.

### Figures

These figures come from `make signoff` (the sign-off run of signoff/satlink.toml) on the change that introduced the chain benches and the replica fixture. Its spec table is build/signoff/satlink/spec/table.md.

| Figure | tt | ss | Limit | Status |
|---|---|---|---|---|
| swing_mv | 359.2 | 316.6 | 250 to 400 | met |
| tail_ua | 247.4 | 209.7 | 140 to 280 | met |
| delay_ps | 24.28 | 28.27 | at most 30 (15 at tt, a stretch goal) | met, stretch goal missed |
| fmax_ghz | 5.23 | 3.20 | at least 10 | missed, open |
| steering_pct | 98.9 | 96.1 | at least 95 (project row) | met |
| tail_ratio | 0.999 | 0.985 | 0.95 to 1.05 of the replica's (project row) | met |
| replica_tail_ua | 247.7 | 212.9 | at most 265 (project row, added after this run; tail_ua over tail_ratio) | met |
| swing_mv, 30 mismatch samples | 339.9 to 377.8 | 292.6 and up | 250 to 400 (project row) | met |

The swing at ss stays 7 mV under its target of 324 mV, because the buffer steers 96.1% at ss while the replica, whose other gate sits at the full 0.30 VDD, steers a little more. fmax is missed at both corners. Within the 24-cell chain, the last cell at ss swings 239 mV at 2.93 GHz and 167 mV at 3.66 GHz. The load's RC (about 1.7 kohm at ss with the output node's capacitance) sets it, and the speed study of the next gate is to raise it (design review, rows P1 and T3).

A draw at review of 6 mismatch samples at ss with the earlier bench gave a swing of 249.6 to 274.9 mV (one sample under 250 mV) and a delay of 27.7 to 30.9 ps (samples over 30 ps). The swing row with 30 samples at both corners now runs in sign-off on the chain bench. The tt samples come from the sign-off run above. The ss samples come from a run of `signoff run` with the ss corner added to that row, before it was added to signoff/satlink.toml, and their least swing is 292.6 mV, so the review's swing miss is not seen at the fixed point. Delay under mismatch has no row, because the transient bench with 30 samples would not fit the CI budget, so the review's delay miss stands in signoff/pending.

The pin capacitances in the Liberty files come from `make characterise`. It runs satlink/char/pincap.py, which takes charge over swing on the extracted netlist.

| Pin | tt | ss |
|---|---|---|
| A and A_N | 6.97 fF | 6.51 fF |
| VBN | 18.0 fF | 17.2 fF |

The arcs check of sign-off simulates the pin capacitances again and compares them within its factor of 1.35.

### Second checks

`make crosscheck` (satlink/benches/crosscheck.py) compares the figures that sign-off judged at tt with a hand calculation or a second simulation.

| Figure | Compared with | Agrees within |
|---|---|---|
| swing_mv | (2s - 1) I R, from the steering and tail current that sign-off judged and the typical resistance of R1 | 15% |
| tail_ua | the tail current of the replica loop simulated alone | 5% |
| delay_ps | a ring of five buffers, period over ten | 15% |
| fmax_ghz | a chain of 32 buffers at 0.95 and 1.05 times fmax, over 20 periods | 200 mV or more in every period at 0.95 fmax, less in some period at 1.05 fmax |

The run of `make crosscheck` after the sign-off run above gave these results, and all four agree.

| Figure | Bench | Second value | Ratio |
|---|---|---|---|
| swing_mv | 359.2 mV | 363.1 mV, with s = 98.88% and R1 = 1502 ohm | 0.989 |
| tail_ua | 247.4 uA | 247.7 uA | 0.999 |
| delay_ps | 24.28 ps | 23.0 ps a stage | 1.055 |
| fmax_ghz | 5.23 GHz | 226 mV at 4.97 GHz, 176 mV at 5.50 GHz | |

### Bias until satlink_bias_1 exists

Sign-off and every bench drive VBN from an ideal replica loop. The replica is a copy of the buffer's stage (M1, M2, M3, R1 and R2 with the buffer's sizes), with the gate of M1 at VDD and that of M2 at 0.70 VDD. It is not cross-coupled. A behavioural amplifier drives VBN through a dominant pole of 5 kohm and 100 pF until the replica's output Y less Y_N equals 0.30 VDD. Its output is clamped between 0 V and VDD by a tanh, and its gain of 2000 leaves an error of under 0.5 mV. The 100 pF is far larger than the tail gates of every bench, so the pole does not move with the load on VBN.

| Item | tt | ss |
|---|---|---|
| VBN | 0.772 V | 0.911 V |
| Replica output | 359.8 mV | 323.5 mV |
| Replica tail current | 247.7 uA | 212.9 uA |

VBN and the replica's output are those 2 us after a start from VBN = 0 V, in the start-up runs of satlink/fixture.py that tests/test_fixture.py makes at both corners. The replica's tail current is the buffer's tail current over tail_ratio in the sign-off run. The benches start each transient from the operating point, where the loop already holds its target, and check the replica at the end of every run. The same lines stand in signoff/satlink.toml and are written by satlink/fixture.py, and a unit test holds them equal. The buffer's tail drain is not yet brought to that of a stacked cell, and satlink_bias_1 does not exist yet. Both items stay open in signoff/pending.

## Taps

Because `signoff` treats ntap1 and ptap1 as wires, `make taps` checks the ties of every cell with the kit's KLayout LVS, and the tap report (doc/taps.md) gives the result. The README, section Taps, tells you how the check reads the result of the kit's LVS and how you run it on single cells.

The A and P that the check reports were compared with a hand calculation from the drawn geometry of the ties (table of devices in section satlink_buf_1). The comparison is made by the unit test of the tap check that draws the buffer. The kit's LVS reported the same values as the hand calculation.

### Planted faults

Each fault below is a [[fault]] entry of signoff/satlink.toml. The faults check of `signoff run` plants the fault in a copy of the project, and the named check must fail on it. The tap faults are patches in tests/faults/ that change only the layout code of `satlink_buf_1`, and their check runs on that cell alone.

| Fault | Change | Must fail | Seen in `signoff run signoff/satlink.toml --only faults,rebuilt` |
|---|---|---|---|
| tap_label_removed | the buffer's ptap1 is drawn without its sub! text | the tap check | caught, the check printed 'ptap1 T1 has no layout device' |
| tap_area_changed | the buffer's ptap1 is drawn 0.33 um long instead of 0.3 um (10% more area), while the schematic keeps A = 2.25 um2 | the tap check | caught, the check printed 'ptap1 T1 A 2.25 P 15.6 against layout A 2.475' |
| rebuilt_lef_pin | pin A of the committed lef/satlink_buf_1.lef moves 0.48 um along x | rebuilt | caught, lef/satlink_buf_1.lef differs from the LEF just built |

A tap tied to the wrong supply is the third tap fault of the architecture. It comes with the tap rule decks and is listed in signoff/pending until then.

## Liberty and Verilog

Each differential input pair is two Liberty input pins. The true pin carries `complementary_pin` naming its complement (`complementary_pin : "A_N"` on pin A), as the Liberty reference defines the attribute for the non-inverting pin of a differential input. VBN is an input pin with a capacitance and no arcs. The Verilog model gives the function only, and its `specify` block comes with the timing tables.

## Rules for cells not built yet

These rules come from a second review of the plan (the design review, rows S1 to S3) and bind the cells and benches that follow.

| Part | Rule |
|---|---|
| satlink_bias_1 | The loop is stable with any load from one drive-1 tail with short wiring up to the rated load (32 tails and 200 um of Metal3). The settling and overshoot benches run at both ends of that range against the same limits. |
| satlink_and2_1, satlink_xor2_1 | delay_ps is the greatest over both inputs, both edges and each value of the other input that lets the edge through. |
| satlink_and2_1, satlink_xor2_1, satlink_mux2_1 | fmax_ghz is the least over all inputs, the select input included. |
| Latch, flip-flop and divider fmax, toggle study | Every divider search simulates at least 20 output periods after settling, and requires one output transition a clock period, at a steady phase to the clock, with the swing limit met in every period. |

## CI time

The project's CI must finish within 60 minutes on a machine of 2 cores. Each make stage prints its time, and .ci/run prints the total. The times below come from one run of .ci/run on a clean clone of commit dacda8f, with an empty HOME, under `taskset -c 0,1`. The run passed, and sign-off ended SIGNOFF OPEN with every open item on signoff/pending.

| Stage | Time (s) |
|---|---|
| install | 4 |
| unit | 43 |
| cells | 2 |
| characterise | 58 |
| taps | 4 |
| signoff | 479 |
| crosscheck | 90 |
| total | 681 |

Within the signoff stage, the spec check (the buffer bench at tt and ss, and the 60 mismatch samples of the DC chain) took 467 s and the abutment check 419 s, side by side. The other checks took less than a minute.

The longest chain run of the buffer bench is the first grid deck at ss, which simulates two 24-cell chains of the extracted buffer at 1.5 and 1.875 GHz over 14.8 ns at a 2 ps step. Alone under `taskset -c 0,1`, on the extracted netlist of commit dacda8f, it took 97 s. Each corner's search runs seven such decks, five on the grid and two to refine, and the later ones are shorter because their slowest frequency is higher.

You can run the same measurement with:

```
taskset -c 0,1 bash .ci/run
```

