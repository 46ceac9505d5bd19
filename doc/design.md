# Satlink design notes

These notes record how each Satlink cell is built and why, with the figures that chose it. Each figure names the run that made it. The limits are the specification's, as locked in signoff/satlink.limits.toml.

## Row cell frame

Every cell is a double-height row cell on `satlink_site` (0.48 by 7.56 um). The frame below is drawn by the same code for every cell (`Canvas.frame` and the band helpers in satlink/place.py), so cells abut each other and the kit's fill and decap cells.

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

The NMOS Activ starts 0.99 um above the cell's bottom, so that the gate poly keeps 0.30 um from the tie's pSD (rule pSD.j). Its top stays at or below 2.88 um, so that the Metal1 of the poly contact bar keeps 0.22 um from the VDD rail (rule M1.e). A finger is therefore at most 1.89 um long. The ptap1's Activ starts at y = 0.36 um, 0.21 um above the Activ of a kit tap in the row below, which reaches 0.15 um into the cell.

A resistor's pSD and EXTBlock keep 0.48 um from the cell's sides, because a kit decap draws pSD 0.16 um past its side. n+ Activ keeps 0.55 um and a ptap1 0.48 um from the sides between y = 1.44 and 6.12 um, where a kit cell's NWell reaches 0.24 um into the cell. The ntap1 PCell also draws nBuLay, which no tie needs and which breaks NBL.a and NBL.e in a row cell, so the generator removes it after flattening.

Cells are written flat. The PCells' own pin shapes and labels are removed, and only the `sub!` and `well` texts of the ties stay, because the kit's LVS recognises the ties by them.

## satlink_buf_1

The buffer is one source-coupled pair with rppd loads and a tail, with its ties:

| Device | Kind | Nets (d g s, or a b) | Size |
|---|---|---|---|
| M1, M2 | sg13_lv_nmos | Y_N A T, Y A_N T | w = 4.6 um, l = 0.13 um, 4 fingers |
| M3 (tail) | sg13_lv_nmos | T VBN VSS | w = 3.6 um, l = 0.5 um, 2 fingers |
| R1, R2 | rppd | VDD Y_N, VDD Y | w = 0.5 um, l = 2.65 um (1502 ohm typical) |
| T1 | ptap1 | VSS sub! | 7.5 um by 0.3 um, A = 2.25 pm2, P = 15.6 um |
| T2 | ntap1 | VDD well | 1 um by 0.3 um, A = 0.3 pm2, P = 2.6 um |

The cell is 18 sites wide (8.64 um). The pair sits on both sides of the tail in the lower band, and the two loads lie in the upper band. The drains of each pair device are joined on Metal2 and taken up to their load as the output pin.

| Pin | Layer | Rectangle (um) |
|---|---|---|
| A | Metal1 | 0.91 2.34 3.04 2.60 |
| A_N | Metal1 | 5.60 2.34 7.73 2.60 |
| Y | Metal2 | 7.29 1.695 7.57 4.995 |
| Y_N | Metal2 | 1.07 1.695 1.35 6.595 |
| VBN | Metal3 | 3.70 2.92 4.94 3.32 |

### Pair width

A narrow pair does not steer its whole tail current with an input of 0.28 VDD, so the chained swing falls, while a wide pair loads the stage before it. The pair width was chosen with `python3 -m satlink.studies.pair_width`, which runs the buffer bench on the schematic (no layout parasitics, but 5 fF of wiring on every node) at both corners:

| Pair width | Corner | Swing (mV) | Tail (uA) | Delay (ps) | fmax (GHz) |
|---|---|---|---|---|---|
| 4.2 um | tt | 289.3 | 208.1 | 22.0 | 8.58 |
| 4.2 um | ss | 254.1 | 179.5 | 24.3 | 6.58 |
| 4.6 um | tt | 294.6 | 209.0 | 23.2 | 8.38 |
| 4.6 um | ss | 264.9 | 182.2 | 25.6 | 6.65 |
| 5.4 um | tt | 302.1 | 210.4 | 25.5 | 7.93 |
| 5.4 um | ss | 281.7 | 186.5 | 28.1 | 6.59 |

A width of 4.6 um meets the swing and delay limits at ss with some margin for the layout's parasitics. The layout adds about 3.5 ps of delay at ss, mostly the drains' junction capacitance, which the schematic leaves out (extracted figures below). A width of 5.4 um swings more but misses the delay limit after extraction (31.7 ps at ss in an earlier sign-off run of that width).

### Figures

The buffer bench (`[[bench]] buf`, satlink/benches/cml.py) simulates the extracted netlist of `signoff extract` with a source, a driving buffer, the buffer under test and a loading buffer, and 5 fF of wiring on each net between them. Swing is the least single-ended swing of Y and Y_N between the two input states at DC. Tail current is the current out of the cell's VSS. Delay runs from the differential crossing of the buffer's input to that of its output, for both edges. fmax is found on a grid of square waves from 2 to 20 GHz in one ngspice run, as the frequency at which the least single-ended swing falls to 200 mV, interpolated between grid points.

These figures come from `signoff run signoff/satlink.toml` (spec table, build/signoff/satlink/spec/table.md):

| Figure | tt | ss | Limit | Status |
|---|---|---|---|---|
| swing_mv | 294.6 | 264.9 | 250 to 400 | met |
| tail_ua | 209.0 | 182.2 | 140 to 280 | met |
| delay_ps | 25.98 | 29.13 | at most 30 (15 at tt, a stretch goal) | met, stretch goal missed |
| fmax_ghz | 7.34 | 5.73 | at least 10 | missed, open |

The fmax limit is missed at both corners. Each output's load (1.5 kohm, about 1.7 kohm at ss) and node capacitance form a pole near 3 GHz at ss, so a 10 GHz square wave settles to only part of its swing. A smaller load with a larger tail current (up to the specification's 280 uA) would raise fmax, but it changes the architecture's load and current, so it is left open with row P1 of doc/design_review.rst.

The pin capacitances in the Liberty files come from `make characterise` (satlink/char/pincap.py, charge over swing on the extracted netlist): A and A_N 7.08 fF at tt and 6.61 fF at ss, VBN 18.0 fF at tt and 17.2 fF at ss. Sign-off's arcs check simulates them again and compares within its factor of 1.35.

### Second checks

`make crosscheck` (satlink/benches/crosscheck.py) compares the figures that sign-off judged at tt with a hand calculation or a second simulation, and fails when one differs by more than 15%:

| Figure | Compared with | Result |
|---|---|---|
| swing_mv | tail current times R1's typical resistance (1502 ohm) | ratio 0.939 |
| tail_ua | the fixture's 224 uA reference, mirrored one to one | ratio 0.933 |
| delay_ps | a ring of five buffers, period over ten | 23.8 ps a stage, ratio 1.094 |
| fmax_ghz | square waves at 0.9 and 1.1 fmax over 20 periods | 220 mV and 183 mV |

The swing lies 6% under I R because the pair steers about 97% of the tail current with a chained input. The tail current lies 7% under the reference because the tail's drain sits lower than the diode's.

### Bias until satlink_bias_1 exists

Sign-off drives VBN from a fixture, a 224 uA current into a diode-connected sg13_lv_nmos of the tail's size (w = 3.6 um, l = 0.5 um, 2 fingers). The same lines stand in signoff/satlink.toml and satlink/corners.py, and a unit test holds them equal. The fixture does not follow rppd over the corners as the replica will, and the buffer's tail drain is not yet brought to a stacked cell's, so both stay open in signoff/pending.

## Taps

`signoff` treats ntap1 and ptap1 as wires, so `make taps` checks the ties of every cell with the kit's own KLayout LVS, and the tap report gives the result. The README (section Taps) says how the check reads the kit's result and how you run it on single cells.

The A and P that the check reports were compared with a hand calculation from the drawn geometry (the unit test of the tap check that draws the buffer). The buffer's ptap1 tie is drawn 7.5 um by 0.3 um, which gives A = 2.25 um2 and P = 15.6 um, and its ntap1 tie 1 um by 0.3 um, which gives A = 0.3 um2 and P = 2.6 um. The kit's LVS reported the same values.

### Planted faults

Each fault below is a [[fault]] entry of signoff/satlink.toml. The faults check of `signoff run` plants it in a copy of the project, and it must fail the named check. The tap faults are patches in tests/faults/ that change only the layout code of `satlink_buf_1`, and their check runs on that cell alone.

| Fault | Change | Must fail | Seen in `signoff run signoff/satlink.toml --only faults,rebuilt` |
|---|---|---|---|
| tap_label_removed | the buffer's ptap1 is drawn without its sub! text | the tap check | caught, the check printed 'ptap1 T1 has no layout device' |
| tap_area_changed | the buffer's ptap1 is drawn 0.33 um long instead of 0.3 um (10% more area), while the schematic keeps A = 2.25 um2 | the tap check | caught, the check printed 'ptap1 T1 A 2.25 P 15.6 against layout A 2.475' |
| rebuilt_lef_pin | pin A of the committed lef/satlink_buf_1.lef moves 0.48 um along x | rebuilt | caught, lef/satlink_buf_1.lef differs from the LEF just built |

A tap tied to the wrong supply is the third tap fault of the architecture. It comes with the tap rule decks, and it is listed in signoff/pending until then.

## Liberty and Verilog

Each differential input pair is two Liberty input pins. The true pin carries `complementary_pin` naming its complement (`complementary_pin : "A_N"` on pin A), as the Liberty reference defines the attribute for the non-inverting pin of a differential input. VBN is an input pin with a capacitance and no arcs. The Verilog model gives the function only. Its `specify` block comes with the timing tables.

## Rules for cells not built yet

These rules come from a second review of the plan and bind the cells and benches that follow.

| Part | Rule |
|---|---|
| satlink_bias_1 | The loop is stable with any load from one drive-1 tail with short wiring up to the rated load (32 tails and 200 um of Metal3). The settling and overshoot benches run at both ends of that range against the same limits. |
| satlink_and2_1, satlink_xor2_1 | delay_ps is the greatest over both inputs, both edges and each value of the other input that lets the edge through. |
| satlink_and2_1, satlink_xor2_1, satlink_mux2_1 | fmax_ghz is the least over all inputs, the select input included. |
| Latch, flip-flop and divider fmax, toggle study | Every divider search simulates at least 20 output periods after settling, and requires one output transition a clock period, at a steady phase to the clock, with the swing limit met in every period. |
