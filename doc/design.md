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

The cell is 18 sites wide (8.64 um). The pair sits on both sides of the tail in the lower band, and the two loads lie in the upper band. The drains of each pair device are joined on Metal2 and taken up to their load as the output pin. The pins are drawn at these rectangles.

| Pin | Layer | Rectangle (um) |
|---|---|---|
| A | Metal1 | 0.91 2.34 3.04 2.60 |
| A_N | Metal1 | 5.60 2.34 7.73 2.60 |
| Y | Metal2 | 7.29 1.695 7.57 4.995 |
| Y_N | Metal2 | 1.07 1.695 1.35 6.595 |
| VBN | Metal3 | 3.70 2.92 4.94 3.32 |

### Pair width

A narrow pair does not steer its whole tail current with an input of 0.28 VDD, and the chained swing falls as a result. A wide pair loads the stage before it. The pair width was chosen with the pair-width study. You can run it with `python3 -m satlink.studies.pair_width`, which runs the buffer bench on the schematic at both corners and prints the table below. The schematic has no layout parasitics, but the bench adds 5 fF of wiring on each net between the driver, the buffer under test and the load.

| Pair width | Corner | Swing (mV) | Tail (uA) | Delay (ps) | fmax (GHz) |
|---|---|---|---|---|---|
| 4.2 um | tt | 289.3 | 208.1 | 22.0 | 8.58 |
| 4.2 um | ss | 254.1 | 179.5 | 24.3 | 6.58 |
| 4.6 um | tt | 294.6 | 209.0 | 23.2 | 8.38 |
| 4.6 um | ss | 264.9 | 182.2 | 25.6 | 6.65 |
| 5.4 um | tt | 302.1 | 210.4 | 25.5 | 7.93 |
| 5.4 um | ss | 281.7 | 186.5 | 28.1 | 6.59 |

A width of 4.6 um meets the swing and delay limits at ss with some margin for the parasitics of the layout. The layout adds about 3.5 ps of delay at ss, mostly from the junction capacitance of the drains, which the schematic leaves out (see the extracted figures in section Figures). A width of 5.4 um swings more but misses the delay limit after extraction. An earlier sign-off run of that width gave 31.7 ps at ss.

### Figures

The buffer bench (`[[bench]] buf`, satlink/benches/cml.py) simulates the extracted netlist from `signoff extract`. The buffer under test is driven by a source through a driving buffer and is loaded by a loading buffer. Each net between these cells carries 5 fF of wiring. The figures are measured as follows:

- Swing is the least single-ended swing of Y and Y_N between the two input states at DC.
- Tail current is the current out of the VSS of the cell.
- Delay runs from the differential crossing of the buffer's input to that of its output, for both edges.
- fmax is the frequency at which the least single-ended swing falls to 200 mV. It is found on a grid of square waves from 2 to 20 GHz in one ngspice run and interpolated between grid points.

These figures come from `signoff run signoff/satlink.toml`, whose spec table is build/signoff/satlink/spec/table.md.

| Figure | tt | ss | Limit | Status |
|---|---|---|---|---|
| swing_mv | 294.6 | 264.9 | 250 to 400 | met |
| tail_ua | 209.0 | 182.2 | 140 to 280 | met |
| delay_ps | 25.98 | 29.13 | at most 30 (15 at tt, a stretch goal) | met, stretch goal missed |
| fmax_ghz | 7.34 | 5.73 | at least 10 | missed, open |

The fmax limit is missed at both corners. The load of each output (1.5 kohm, about 1.7 kohm at ss) and the capacitance of its node form a pole near 3 GHz at ss, so a 10 GHz square wave settles to only part of its swing. A smaller load with a larger tail current (up to the specification's 280 uA) would raise fmax. Because that changes the load and current of the architecture, the item is left open with the design review, row P1.

The pin capacitances in the Liberty files come from `make characterise`. It runs satlink/char/pincap.py, which takes charge over swing on the extracted netlist.

| Pin | tt | ss |
|---|---|---|
| A and A_N | 7.08 fF | 6.61 fF |
| VBN | 18.0 fF | 17.2 fF |

The arcs check of sign-off simulates the pin capacitances again and compares them within its factor of 1.35.

### Second checks

`make crosscheck` (satlink/benches/crosscheck.py) compares the figures that sign-off judged at tt with a hand calculation or a second simulation. It fails when a figure differs by more than 15%.

| Figure | Compared with | Result |
|---|---|---|
| swing_mv | tail current times the typical resistance of R1 | ratio 0.939 |
| tail_ua | the reference current of the fixture, mirrored one to one | ratio 0.933 |
| delay_ps | a ring of five buffers, period over ten | 23.8 ps a stage, ratio 1.094 |
| fmax_ghz | square waves at 0.9 and 1.1 fmax over 20 periods | 220 mV and 183 mV |

The swing lies 6% under I R because the pair steers about 97% of the tail current with a chained input. The tail current lies 7% under the reference because the drain of the tail sits lower than that of the diode.

### Bias until satlink_bias_1 exists

Sign-off drives VBN from a fixture that forces a current of 224 uA into a diode-connected sg13_lv_nmos of the same size as the tail (M3). The same fixture lines stand in signoff/satlink.toml and satlink/corners.py, and a unit test holds them equal. The fixture does not follow rppd over the corners as the replica will. The tail drain of the buffer is not yet brought to that of a stacked cell either. Both items stay open in signoff/pending.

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

The project's CI must finish within 60 minutes on a machine of 2 cores. Each make stage prints its time, and .ci/run prints the total. The times below come from one run of .ci/run on a clean clone of commit 4ced78c, with an empty HOME, under `taskset -c 0,1`. The run passed, and sign-off ended SIGNOFF OPEN with every open item on signoff/pending.

| Stage | Time (s) |
|---|---|
| install | 7 |
| unit | 64 |
| cells | 5 |
| characterise | 60 |
| taps | 8 |
| signoff | 220 |
| crosscheck | 13 |
| total | 377 |

Within the signoff stage, the spec check (the buffer bench at tt and ss) and the arcs, logic, DRC and abutment checks run side by side and take most of the time. You can run the same measurement with:

```
taskset -c 0,1 bash .ci/run
```

