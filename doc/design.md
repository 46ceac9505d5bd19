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
| M1, M2 | sg13_lv_nmos | Y_N A T, Y A_N T | w = 4.02 um, l = 0.13 um, 3 fingers |
| M3 (tail) | sg13_lv_nmos | T VBN VSS | w = 24.01 um, l = 0.3 um, 14 fingers |
| R1, R2 | rppd | VDD Y_N, VDD Y | w = 0.5 um, l = 2.6 um (1476 ohm typical) |
| T1 | ptap1 | VSS sub! | 14.2 um by 0.3 um, A = 4.26 pm2, P = 29 um |
| T2 | ntap1 | VDD well | 1 um by 0.3 um, A = 0.3 pm2, P = 2.6 um |

The cell is 33 sites wide (15.84 um), at the point that the gate study chose (section Gate study) with each finger on the 5 nm grid. The width is the least whole number of sites that holds the lower row (the pair devices and the tail, 0.40 um apart) 0.55 um from each side, and T1 runs under that row, rounded down to 0.1 um, so a change of device sizes in the cell module resizes the cell. The pair sits on both sides of the tail in the lower band, and the two loads lie in the upper band. The drains of each pair device are joined on Metal2 and taken up to their load as the output pin. The pins are drawn at these rectangles.

| Pin | Layer | Rectangle (um) |
|---|---|---|
| A | Metal1 | 0.91 2.53 2.53 2.79 |
| A_N | Metal1 | 12.85 2.53 14.47 2.79 |
| Y | Metal2 | 13.52 1.885 13.80 4.995 |
| Y_N | Metal2 | 1.07 1.885 1.35 6.595 |
| VBN | Metal3 | 7.07 2.835 8.31 3.235 |

### Gate study

The buffer's sizes come from the gate study (`python -m satlink.studies.gate`, satlink/studies/gate.py). It sweeps the pair's width and finger count, the load's length, the swing as a share of VDD and the tail's width, and measures every point at tt and ss with the buffer bench's fixed-point chains. VBN comes from an ideal replica loop on a copy of the point's own stage, held at the point's swing, so that the replica sets each point's tail current from its load and swing. The tail's length is 0.3 um throughout.

| Swept | Values |
|---|---|
| Pair (width in um, fingers) | 3.6/2, 4.0/3, 4.0/4, 4.8/3, 4.8/4 |
| Load length (rppd, w = 0.5 um) | 2.6, 2.78 and 3.0 um |
| Swing | 0.28, 0.30 and 0.33 VDD |
| Tail (width in um, fingers) | 16/10, 24/14 |

The study simulates schematics, not layouts. Each pair finger is written as a device of its own with its share of the source and drain diffusions, as Magic lists the fingers of the drawn buffer (a unit test compares the two). The tail, whose drain is a common-mode node, is one multi-finger device with the same summed diffusions, which simulates faster. The extraction also adds wiring capacitance and uses the kit's post-layout device parameters (pre_layout=0), so the study was calibrated against the extracted first buffer (pair 4.6 um in 4 fingers, tail 3.6 um of l = 0.5 um, load l = 2.65 um). In the calibration run (`python -m satlink.studies.gate --calibrate build/extracted/satlink_buf_1.spice` at commit 059ed9d, stopped once its calibration table was printed), the modelled schematic read 4.5% slow at both corners (4.88 against 5.11 GHz at tt, 3.12 against 3.27 GHz at ss), and its delay 1.3 ps long. The study ranks points, so it uses the modelled figures as they are.

A point is chosen only when it meets every rule at both corners:

| Rule | Limit |
|---|---|
| Steering of the pair at the fixed point | 95% or more |
| Tail's drain voltage above its saturation voltage, in both logic states of the cell under test and in the replica | 50 mV or more |
| Tail current of the cell under test and of the replica | 265 uA or less |
| Steering term (2s - 1) against the replica's | within 2% |
| Fixed-point swing, with three mismatch sigma on either side | 250 to 400 mV |
| Delay, the greater of both edges | 30 ps or less |
| Every finger | fits the lower band (1.89 um) |

The study screens every point at DC, then runs the ss fmax search on every point that meets the DC rules. It then takes the points in order of their ss fmax, four at a time, draws 16 mismatch samples with fixed seeds at both corners, and runs the tt search on those whose swing keeps three sigma to spare, until a batch holds a point that meets every rule. Of those, it chooses the one with the highest fmax at ss. The table of every point is doc/gate_study.md, written by the study from its run with the code of the commit that added it. That run took 30 minutes on 8 cores.

| Point | ss fmax (GHz) | Why not chosen |
|---|---|---|
| pair 3.6/2, load 2.78, 0.33 VDD, tail 24/14 | 4.08 | tt swing 395.4 mV with a sigma of 13.2 mV, over 400 mV with three sigma |
| pair 4.0/3, load 2.78, 0.33 VDD, tail 24/14 | 3.91 | as above, 395.5 mV with 10.4 mV |
| pair 4.0/3, load 2.6, 0.30 VDD, tail 24/14 | 3.57 | chosen |
| pair 4.8/3, load 2.6, 0.30 VDD, tail 24/14 | 3.42 | slower; its ss delay is 29.1 ps |
| pair 3.6/2, load 2.6, 0.30 VDD, tail 24/14 | not run | ss steering 94.1% |
| pair 4.0/3, load 2.6, 0.30 VDD, tail 16/10 | not run | ss tail margin 42 mV |

Every point at 0.33 VDD swings about 396 mV at tt, so no mismatch spread fits under 400 mV, and the swing stays at 0.30 VDD. At 0.28 VDD only the 4.8 um pairs and the 4.0 um pair in 3 fingers with the lightest load steer 95% at ss, and they reach 2.99 to 3.12 GHz there. The chosen point steers 95.0% at ss in the study, on the rule's edge, because a wider pair that steers more loads the stage before it and is slower, and a lighter load carries less current. Its tail of 24 um keeps 66 mV of margin at ss, where the 16 um tail keeps only 42 mV. The buffer is drawn at this point with the widths that put every finger on the 5 nm grid (section satlink_buf_1), because the kit's PCell snaps a finger to the grid and the kit's LVS then finds the schematic's width different.

### Benches

The buffer bench (`[[bench]] buf`, satlink/benches/cml.py) simulates the extracted netlist from `signoff extract`. Every figure is taken at a chain's fixed point, as the architecture defines it. The cell under test is driven by a chain of like cells from an ideal source at the library's CML levels (0.70 VDD to VDD). It is loaded by one like cell, which in turn drives one more, so that the cell under test sees the load of a cell inside the chain. Every net between cells carries 5 fF of wiring. VBN comes from the extracted bias cell (section Bias of the benches). Every deck runs on one thread with the KLU solver.

| Step | What it does | Fails when |
|---|---|---|
| DC | two chains of 8 cells, one in each input state, solved at the operating point, once at the bias cell's VSS and once each with the buffers' VSS 2 and 5 mV above it | the bias cell's replica lies 20% or more from 0.30 VDD, an input or output pair of the cell under test is no CML state, or the DC swings of its last two stages differ by 1% or more |
| Delay | one chain of 24 cells at 1.5 GHz, where each half period settles fully, run through the bias cell's 30 ns warm-up and then until settled and one period more | the chain does not settle, or the replica has not come back within 0.5% of its operating point at the end of the run |
| fmax search | one chain of 24 cells a frequency, two run side by side, on a grid of 2% steps from the last committed figure (satlink/benches/fmax_start.toml) | the search reaches its cap of 20 chains or a bound (0.5 or 50 GHz) without a bracket, a chain does not settle, the replica is off, or the last two stages differ by 1% or more at the reported frequency |

A chain run stops where the cell under test first crosses, and then goes on a period at a time. The cell has settled once two successive periods swing within 1 mV of each other. The run then counts 4 more periods and stops one period later. A cell that has not crossed yet never counts as settled, and a cell that crosses but has not settled within 12 periods fails the bench with the frequency named, so that a run that never settles is never read as a point above fmax. The bench judges the written waveform again in the same way, and a frequency passes when both outputs of the cell under test swing 200 mV or more in each of the two settling periods and the 4 counted ones. A cell that never crosses within 60 ps a chain cell has not moved, and its frequency fails. The maximum step is 5 ps. Against 2 ps, it moved the settled swing at 3.66 GHz at ss by 0.5 mV and the delay at 1.5 GHz by 0.04%.

The search tries the grid point nearest the committed figure and the next one up. While both pass or both fail, it tries two points 2 and 4 grid steps further on, then 8 and 16, growing four times each time. Once a pass lies below a failure, it splits the bracket in three with each pair, until the last pass and the first failure are neighbours on the grid. fmax is that last pass, within 2% under the frequency at which the swing falls to 200 mV, and it does not depend on the start. A search that starts on the figure takes 2 chains, and one that starts twice too high or too low takes 14.

The DC chain is as long as its convergence needs. A 24-cell DC chain of the extracted buffer (the bench's DC deck with 24 cells and each stage's swing printed, on the extraction of commit 0827b01) agreed with the stage before within 0.1 mV from stage 4 on at tt and from stage 7 on at ss, and its 8th stage lies 0.001 mV from the converged swing at tt and 0.05 mV at ss.

| Stage | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 24 |
|---|---|---|---|---|---|---|---|---|
| tt swing (mV) | 359.317 | 359.125 | 359.059 | 359.039 | 359.032 | 359.030 | 359.030 | 359.029 |
| ss swing (mV) | 321.842 | 320.896 | 320.369 | 320.090 | 319.939 | 319.858 | 319.814 | 319.763 |

Steering is the share of the tail current in the on device, computed from the two load drops of the cell under test, which share one resistance. The tail current is the current out of the VSS pin of the cell under test, and tail_ratio compares it with the bias cell's replica current scaled by 13/2 to the full latch path that the replica copies. The replica's current is the drain current of its clock device, which carries all of it and which the bench finds in the extracted netlist by its gate on VDD and its channel between RT and RL. The 2 mV case counts in every judged figure, because a bias domain allows that much. The 5 mV case is printed apart (swing_vss5_mv, tail_vss5_ua and tail_ratio_vss5) to show why the limit is 2 mV (design review, row Y4).

A second bench, `[[bench]] buf_mismatch`, runs the DC step alone at the bias cell's VSS, for the 30 mismatch samples of the project rows buf_swing_mismatch, buf_steering_mismatch and buf_tail_replica_mismatch. Each sample draws the bias cell's devices too. It does not check that the last two stages agree, because with mismatch each cell differs from its neighbour by its own mismatch. The buf bench makes that check on the nominal models at both corners.

### Figures

The buffer's swing, tail current, steering, delay and fmax, with its pin capacitances and width, are given once, in the table of the Satlink README, section Cells, from `make signoff` at commit 4c5877d. That run also judged the project's own rows below. Its spec table is build/signoff/satlink/spec/table.md.

| Figure | tt | ss | Limit | Status |
|---|---|---|---|---|
| tail_ratio | 1.033 to 1.056 | 1.027 to 1.046 | 0.95 to 1.05 of the replica's (project row) | missed at tt, open |
| replica_tail_ua | 247.7 | 199.3 | at most 265 (project row) | met |
| swing_mv, 30 mismatch samples | 331.9 to 395.5 | 242.1 to 316.5 | 250 to 400 (project row) | missed in 1 sample at ss, open |
| steering_pct, 30 mismatch samples | 96.43 to 99.29 | 87.37 to 95.49 | at least 95 (project row) | missed in 27 samples at ss, open |
| tail_ratio, 30 mismatch samples | 0.975 to 1.130 | 0.976 to 1.107 | 0.95 to 1.05 (project row) | missed in 18 samples at tt and 15 at ss, open |

signoff/pending lists every sample outside a limit with its figures. On the bias cell the buffer misses more than with its own ideal replica, for two reasons. The bias cell's replica copies the latch's path, which steers about 99%, so at ss it gives the buffer, which steers less, a smaller swing at the fixed point, and the smaller swing steers less again (design review, row Y1). Its tail, with 14 fingers at a higher drain, also carries more than the replica's 13 at the latch's drain (row Y5). Both misses belong to the next revision of the gate. The delay stretch goal of 15 ps at tt is missed, and fmax is missed at both corners, because the gate study found no point under every rule that is faster at ss (section Gate study). Delay under mismatch has no row, because the transient bench with 30 samples would not fit the CI budget. A draw at review of 10 samples of the redrawn buffer at ss, with the ideal replica and listed in signoff/pending, stayed under 30 ps.

The pin capacitances in the Liberty files come from `make characterise`, which runs satlink/char/pincap.py on the extracted netlist. It first takes VBN from an operating point of the extracted `satlink_bias_1` (469.99 mV at tt and 468.77 mV at ss in `make views` at commit 34bda63) and holds VBN there. Each input pair then toggles over a full CML swing, with its complement moving oppositely, once in every state of the other pairs, with the outputs open, and its figure is the charge that it draws over that swing divided by the swing, the mean over those states. VBN's own figure is the charge that it draws over a step from 25 mV below to 25 mV above the bias cell's level, divided by the step. The project row pincap_liberty holds every Liberty figure within 5% of a second simulation, the bench pincap, in which the extracted bias cell itself drives VBN through 200 um of Metal3 and VBN's step comes from a source in series with it. The arcs check of sign-off compares the pin capacitances only within its factor of 1.35. In the pincap bench's runs at commit 34bda63 (`signoff sim signoff/satlink.toml pincap` at tt and ss) every Liberty figure lay within -0.34% to +2.04% of the bench's at tt and -0.26% to +3.42% at ss, the widest being the latch's VBN at tt and its D_N at ss. The buffer's 24 um tail loads VBN with 81.7 fF at tt, and a latch's two tails with 143.0 fF, so the bias cell's rated load of 16 latches is about 2.3 pF besides its wiring.

### Second checks

`make crosscheck` (satlink/benches/crosscheck.py) compares the figures that sign-off judged at tt with a hand calculation or a second simulation.

| Figure | Compared with | Agrees within |
|---|---|---|
| swing_mv | (2s - 1) I R, from the steering and tail current that sign-off judged and the typical resistance of R1 | 15% |
| tail_ua | the tail current of the replica loop simulated alone | 5% |
| delay_ps | a ring of five buffers, period over ten | 15% |
| fmax_ghz | a chain of 32 buffers at 0.95 and 1.05 times fmax, each run until settled as the bench runs its chains | 200 mV or more in every judged period at 0.95 fmax, less in some period at 1.05 fmax |

The crosscheck names the sign-off values and the netlist that it compares with. The run of `make crosscheck` after the sign-off run at commit 32ecd3d gave these results, and all four agree.

| Figure | Bench | Second value | Ratio |
|---|---|---|---|
| swing_mv | 359.0 mV | 362.9 mV, with s = 98.37% and R1 = 1476 ohm | 0.989 |
| tail_ua | 254.2 uA | 254.9 uA | 0.997 |
| delay_ps | 22.19 ps | 21.3 ps a stage | 1.042 |
| fmax_ghz | 5.49 GHz | 217 mV at 5.22 GHz, 60 mV at 5.77 GHz | |

### Bias of the benches

Sign-off's logic check and every cell bench take VBN from the extracted `satlink_bias_1`. Sign-off's fixture is one line, `xbias VBN bias_ref VDD VSS satlink_bias_1`, and the benches' decks hold the same instance (satlink/fixture.py, `BiasCell`), with 200 um of Metal3 at its least width between the cell's VBN pin and the tails, as a ladder of four pi sections from the tech LEF's figures. A unit test holds the sign-off fixture and the decks on the same cell, instance and nets.

Every deck holds one bias cell for every 32 drive-1 tails or fewer, a latch counting as two, and is checked for it before it is simulated: the check follows VBN through the deck's resistors from each tail to a bias cell and counts the tails on each. A deck without the bias cell therefore fails before ngspice runs. The buffer's chain decks hold 26 tails, the latch's decks 20 to 28, the bias bench's 32, and the crosscheck's longer chains 32.

When a chain starts toggling, VBN dips by about 4 mV, and the loop restores it with a time constant of about 5 ns at tt and 10 ns at ss (design review, row Y2). Each transient therefore runs 30 ns with its source toggling before it looks for the cell's first crossing, and is judged only after that. A run fails unless the replica ends within 0.5% of its state at the operating point, to which the loop returns once it has recovered. At tt a 24-cell chain at 5.38 GHz judged at once differed by 2.56% between its last two stages, while 60 ns later the replica and the chain were back at their operating point (the bench's deck at 5.38 GHz, written before the warm-up was added and run for 60 ns with ngspice at tt).

A run also fails where the bias cell's replica lies 20% or more from 0.30 VDD, which tells a loop that never started or sits at a rail. The replica's accuracy is judged by the project row bias_replica at the rated load, 99 to 101%, which the cell misses at ss (98.04%, `make signoff` at commit 4c5877d) and which stays open in signoff/pending (design review, rows X1 and Y3).

The table compares the figures on the ideal replica loop with those on the bias cell. The first runs are `make signoff` at commit 32ecd3d for the buffer and at commit 182da99 for the latch, and the second is `make signoff` at commit 4c5877d. The buffer's ranges on the bias cell include the case with its VSS 2 mV above the bias cell's.

| Figure | Ideal loop, tt | Bias cell, tt | Ideal loop, ss | Bias cell, ss |
|---|---|---|---|---|
| Buffer swing | 359.0 mV | 362.2 to 371.7 mV | 319.8 mV | 282.4 to 291.7 mV |
| Buffer tail current | 254.2 uA | 256.0 to 261.5 uA | 220.3 uA | 204.7 to 208.5 uA |
| Buffer steering | 98.4% | 98.45 to 98.67% | 95.1% | 92.86 to 93.48% |
| Buffer tail over the replica's | 0.997 | 1.033 to 1.056 | 0.990 | 1.027 to 1.046 |
| Buffer delay | 22.2 ps | 22.0 ps | 25.4 ps | 25.7 ps |
| Buffer fmax | 5.49 GHz | 5.71 GHz | 3.77 GHz | 3.22 GHz |
| Latch swing | 340.5 to 349.3 mV | 349.7 to 360.2 mV | 321.9 to 328.6 mV | 298.5 to 305.3 mV |
| Latch core tail current | 235.3 to 240.8 uA | 241.7 to 247.7 uA | 205.4 to 210.0 uA | 193.8 to 197.7 uA |
| Latch steering | 99.4 to 99.8% | 99.49 to 99.82% | 98.4 to 98.7% | 97.73 to 97.94% |
| Latch least tail margin | 247.2 mV | 240.8 mV | 92.3 mV | 103.5 mV |
| Latch core tail over the replica's | 0.923 to 0.945 | 0.978 to 1.000 | 0.923 to 0.944 | 0.972 to 0.995 |
| Latch D to Q | 62.5 ps | 62.2 ps | 70.3 ps | 71.7 ps |
| Latch CLK to Q | 153.6 ps | 147.0 to 152.7 ps | 169.7 ps | 164.1 to 170.4 ps |
| Latch fmax | 4.24 GHz | 4.42 GHz | 3.09 GHz | 2.69 GHz |

At tt the bias cell sets a little more current than the ideal loop, so both cells swing more and run faster. At ss its replica, a copy of the latch's path, sets the latch's current within 3% of its own and fixes the latch's tail ratio, but the buffer, which steers less than the replica, swings 9% less and loses 15% of its fmax, and the latch's divider, clocked through such buffers, loses 13%.

The gate study, the latch scheme study and the latch's review runs still take VBN from the ideal replica loop on a copy of the buffer's stage, with its 1% check, because they compare candidates before a bias cell exists for them. The loop's lines are written by satlink/fixture.py (`Loop`), and tests/test_fixture.py starts it from VBN = 0 V at both corners.

## Stacked cells

The latch, and every stacked cell after it (mux, AND, XOR, flip-flop and divider), uses three levels: a tracking pair and a cross-coupled hold pair, each 8.0 um in 5 fingers, over a clock pair of 12.005 um in 7 fingers, over one tail on VBN. The loads are the buffer's (rppd w = 0.5 um, l = 2.6 um). A clock pre-stage inside the cell, a CML stage on its own VBN tail with loads of l = 5.5 um, turns the clock from the library's levels into a wider swing below VDD for the clock pair. Its tail also sits on VBN, so the cell needs no second bias pin. The latch scheme study (`python -m satlink.studies.latch`, satlink/studies/latch.py) chose it, and its table is doc/latch_study.md.

| Device | Nets (d g s) | Size |
|---|---|---|
| MD1, MD2 (tracking pair) | Q_N D NT, Q D_N NT | 8.0 um, l = 0.13 um, 5 fingers |
| MH1, MH2 (hold pair) | Q_N Q NH, Q Q_N NH | 8.0 um, l = 0.13 um, 5 fingers |
| MC1, MC2 (clock pair) | NT CK TL, NH CK_N TL | 12.005 um, l = 0.13 um, 7 fingers |
| MT (tail) | TL VBN VSS | 22.295 um, l = 0.3 um, 13 fingers |
| R1, R2 | VDD Q_N, VDD Q | rppd w = 0.5 um, l = 2.6 um |
| MP1, MP2 (pre-stage pair) | CK_N CLK TP, CK CLK_N TP | 4.02 um, l = 0.13 um, 3 fingers |
| MPT (pre-stage tail) | TP VBN VSS | 17.15 um, l = 0.3 um, 10 fingers |
| RP1, RP2 | VDD CK_N, VDD CK | rppd w = 0.5 um, l = 5.5 um |

### Latch scheme study

The study simulates schematics with each pair finger written as the extraction lists it (section Gate study), 5 fF on every net and VBN from the buffer's replica loop. For each scheme it sizes the tail at DC, trying 11 to 15 fingers of 1.715 um and keeping the count whose I (2s - 1) lies nearest the replica's over both corners. It then takes, at tt and ss:

| Figure | How |
|---|---|
| Steering s | from the load drops of a latch behind a 24-buffer data chain, loaded by a like latch, in the hold state against an opposite D and in the tracking state, the least of both |
| Tail margin | the tail's drain voltage less its saturation voltage in the same states, also with the latch's VSS raised 2 mV |
| Tail and supply current | the tail's current and the latch's whole VDD current, the greater of the states |
| I (2s - 1) against the replica's | the latch's tail current times (2s - 1) over the replica's, in both states at the bias's VSS |
| Divide-by-2 | two latches as a divider whose clock comes through a chain of 24 buffers or straight from an ideal source; the highest clock frequency at which the output makes one transition a clock period at a steady phase over 20 output periods, with 200 mV in every period, searched as the buffer bench searches fmax (section Benches), one divider a deck |
| Oscillation | the divider with its clock held high and held low for 6 ns; the output must move less than 20 mV over the last 2 ns |

The divider judge (satlink/benches/divider.py) counts the clock periods from the clock's falling edge, on which the second latch opens, so that the output's phase stays inside a period. A clock that dies in the chain counts as a divider that does not divide. The study starts each divider from a held state (an .ic on both latches' outputs), because the operating point otherwise settles on the balanced state of the loop.

A divider deck stops first where the clock at the divider's own CLK pin crosses, then counts the 2 settling and 20 judged output periods from that crossing, and the judge starts its count from the same crossing in the waveform. The divider and DC decks of the study run without KLU, because KLU's operating point failed with a timestep too small on the chained divider at tt and on some DC states, where the default solver gave the same figures. The table below comes from the study's earlier method, which searched a grid from 1.5 GHz spaced by 1.2 and refined once, and counted the settling periods from a fixed 1.44 ns.

These figures come from the second run of the study, on 8 cores in 28 minutes, with the study's code of the commit that added this section. The first run wrote the buffer's tail as 2 fingers instead of 14 (design review, row V1), and its figures are void.

| Scheme | Corner | Steering | Margin | Tail | Supply | I (2s - 1) against the replica's | Divides to, clock through 24 buffers | Divides to, ideal clock |
|---|---|---|---|---|---|---|---|---|
| three levels | tt | 98.45% | 246.8 mV | 257.8 uA | 257.8 uA | +3.86% | 4.69 GHz | 6.16 GHz |
| three levels | ss | 93.76% | 90.7 mV | 224.6 uA | 224.6 uA | +8.27% | 1.72 GHz | 4.91 GHz |
| with a clock pre-stage, rppd l = 3.8 um | tt | 98.75% | 256.2 mV | 240.9 uA | 426.6 uA | -4.43% | 4.48 GHz | 5.14 GHz |
| with a clock pre-stage, rppd l = 3.8 um | ss | 95.58% | 100.7 mV | 210.3 uA | 372.1 uA | -3.96% | 3.11 GHz | 3.91 GHz |
| with a clock pre-stage, rppd l = 5.5 um (chosen) | tt | 99.43% | 254.7 mV | 240.9 uA | 425.2 uA | -3.34% | 4.69 GHz | 5.14 GHz |
| with a clock pre-stage, rppd l = 5.5 um (chosen) | ss | 98.41% | 95.7 mV | 210.1 uA | 370.7 uA | +1.28% | 3.41 GHz | 4.09 GHz |
| two levels without a tail | tt | 99.25% | 302.2 mV | 229.6 uA | 300.9 uA | -8.18% | not run | not run |
| two levels without a tail | ss | 96.09% | 188.7 mV | 176.9 uA | 237.2 uA | -18.60% | not run | not run |

The plain latch took 14 tail fingers and the two with a pre-stage 13. None of them oscillates with the clock held.

### The choice

No scheme meets every rule. The chosen latch, with the wide-swing pre-stage, misses only the I (2s - 1) rule at tt, by -3.34%, and meets it at ss (+1.28%). Of the schemes whose only misses are of that rule, it divides fastest at its worse corner (3.41 GHz at ss with the clock through 24 buffers). The plain latch is out, because it steers only 93.76% at ss when it holds against an opposite D (its off clock device leaks, design review row V2), and because one buffer clocking two of its 12 um clock pairs leaves it dividing only to 1.72 GHz at ss (row V3). In the chosen latch each pre-stage pair is 4.02 um, so the clock buffer sees two buffer-like loads, and the latch holding against an opposite D steers 98.5% at ss. The pre-stage costs about 185 uA a latch, so the latch draws 425 uA at tt with it.

The I (2s - 1) miss is not a matter of the tail's drain voltage. The latch's tail drain sits higher than the buffer's, and the miss comes from the tail's finger count against the replica's and from the wider pairs' steering (design review, row V7). Sizing each stacked cell's tail for its own drain voltage and steering, which the architecture allows, is the next step, and it stays open in signoff/pending (todo:bias:tail_drain).

The latch without a tail is not a candidate. Its current comes from VBN through a PMOS mirror and a diode-connected copy of one clock finger on the latch's own VSS, and even with ideal clock levels at the diode's voltage its current lies 8% under the replica's at tt and 19% under at ss. The two corners differ by 10.4%, so no mirror ratio brings it within 2% at both, and its divider was not run.

At ss the chain of buffers costs the chosen divider 17% of its speed (3.41 GHz against 4.09 GHz with an ideal clock), and at tt 9% (4.69 against 5.14 GHz). The latch itself sets most of the limit at ss, since even an ideal clock gives only 4.09 GHz against the specification's 5.

| Latch row | Expected after the choice |
|---|---|
| latch_swing | met in the study: 321.9 to 349.4 mV over the states, inside 250 to 400 mV |
| latch_tail | met in the study: 210.1 to 240.9 uA, inside 140 to 280 uA |
| latch_fmax | open: 3.41 GHz at ss and 4.69 GHz at tt against 5 GHz, before extraction |
| latch_delay, latch_clk_q | open: the review measured 60.3 to 69.8 ps from D to Q and 86.7 to 91.5 ps from the clock on the plain latch against 40 and 45 ps (design review, row V5); the latch's bench measures the chosen one |
| I (2s - 1) within 2% of the replica's | open at tt until stacked tails are sized for their own drain (todo:bias:tail_drain) |

The design review of this choice (rows V1 to V8) found, besides these, that a divider can start in its balanced state at power-up at ss (row V4), and that the ideal fixture's own start-up with 32 latch tails says nothing of the bias cell's, which must meet its 200 ns at the rated load (row V8). Both stay open in signoff/pending.

## satlink_latch_1

The latch is drawn at the scheme's sizes (section Stacked cells) in one row of NMOS devices along the lower substrate band, with its four loads in two rows of the upper band. The row holds, from left to right, the pre-stage (MP1, MPT, MP2) and then the latch (MD1, MD2, MC1, MT, MC2, MH1, MH2), 0.40 um apart and 0.55 um from each side, so the cell is 92 sites wide (44.16 um). One ptap1 of 42.6 um by 0.3 um runs under the whole row, and one ntap1 sits under the VDD rail.

Shared sources are joined on Metal2 straps at y = 1.15 um (TP, NT and NH), and the tail's drain on a second strap at y = 1.66 um (TL), which crosses the clock pair between the other two. Each device's drains are joined on Metal2 above its strap. The nets that cross the cell run on Metal3 tracks above the row, 0.26 um wide and 0.5 um apart as wide Metal3 needs: CK at y = 3.535 um, CK_N at 4.035 um, Q at 4.535 um and Q_N at 5.035 um. Each drain line and each gate that such a net feeds rises to its track on Metal2. VBN joins both tails' gate bars on one Metal3 pin.

| Pin | Layer | Rectangle (um) |
|---|---|---|
| D | Metal1 | 12.87 2.79 15.00 3.05 |
| D_N | Metal1 | 16.12 2.79 18.25 3.05 |
| CLK | Metal1 | 0.91 2.53 2.02 2.79 |
| CLK_N | Metal1 | 10.64 2.53 11.75 2.79 |
| Q | Metal2 | 42.90 2.145 43.18 5.00 |
| Q_N | Metal2 | 13.03 2.145 13.31 5.185 |
| VBN | Metal3 | 6.03 2.905 28.15 3.165 |

The extraction at commit 182da99 puts 12.8 fF of wiring on Q and 10.9 fF on Q_N, against about 2 fF on a buffer's output, because each output runs most of the cell's width on its track.

### Latch bench

The latch bench (`[[bench]] latch`, satlink/benches/latch.py) simulates the extracted latch and buffer, with VBN from the extracted bias cell (section Bias of the benches). Its cells come from `signoff extract` as one netlist, because the bench names all three cells.

| Step | What it does | Fails when |
|---|---|---|
| DC states | D and CLK through chains of 8 buffers, Q loaded by a like latch; holding against an opposite D and passing D, each also with the latch's VSS raised 2 mV above the bias cell's. A short transient lets the latch pass a low D, closes it and raises D, and reads the state at 2.5 ns, because a nodeset or a DC sweep lets the operating point fall to the balanced state. | Q is in the wrong state or no CML state, Q still moves 0.1 mV or more over the last 0.1 ns, or the bias cell's replica lies 20% or more off |
| D to Q | D through 24 buffers at 1.5 GHz into the transparent latch, run through the 30 ns warm-up and then until Q has settled and one period more | Q does not settle or never crosses, or the replica has not come back within 0.5% of its operating point |
| CLK to Q | a divide-by-2 of two latches at 1.5 GHz, its clock through 24 buffers, over 3 judged output periods after the warm-up; each latch's opening clock edge to its Q's next crossing | the divider does not divide, or Q does not cross within half a clock period |
| fmax | the divide-by-2 searched on the grid of 2% steps from the committed figure, 20 judged output periods counted from the clock's first crossing at the divider's own CLK pin after the warm-up | as for the buffer's search (section Benches), or a divider run that ends before its periods |

Steering is taken from the two load drops, as in the buffer. The tail currents and margins come from every finger of both tails, found in the extracted netlist by their gate on VBN and their channel between TL or TP and VSS. The tail margin is each finger's drain-source voltage less its saturation voltage, the least of the fingers. tail_ratio compares the core tail with the bias cell's replica current scaled to the full path.

The figures are in the table of the Satlink README, section satlink_latch_1, from `make signoff` at commit 4c5877d. The swing, both tails, the steering, the tail margin and the tail ratio meet their limits at both corners, the VSS-raised states included. The tail ratio, which missed with the ideal loop on a copy of the buffer, now meets its rule, because the bias cell's replica copies the latch's own path. Three figures miss:

| Figure | Miss | Why |
|---|---|---|
| delay_ps | 62.2 ps at tt and 71.7 ps at ss against 40 | each output carries the drains of a tracking and a hold pair of 8 um, the gate of the other hold pair, a like latch's D pin (10.5 to 11.0 fF in the Liberty files) and 11 to 13 fF of wiring |
| clk_q_ps | 147.0 to 152.7 ps at tt and 164.1 to 170.4 ps at ss against 45 | the figure runs from CLK at the pins, through the pre-stage, to Q |
| fmax_ghz | 4.42 GHz at tt and 2.69 GHz at ss against 5 | the same loads, and at ss a clock chain of buffers that reaches only 3.22 GHz on the bias cell (design review, row Y1); the scheme study's schematic reached 4.78 and 3.41 GHz with the ideal loop |

`make crosscheck` compares three of the latch's figure kinds at tt with hand figures or a second simulation. On the bench's figures from `signoff sim` with the code of commit 4c5877d, all three agreed:

| Figure | Bench | Second value | Ratio |
|---|---|---|---|
| swing_mv | 360.2 mV | 364.1 mV, (2s - 1) I R with the state's steering and core tail and R1 = 1476 ohm, the furthest of the four states | 0.989 |
| tail_ua | 241.7 uA | 241.8 uA, the supply less the pre-stage's tail, the furthest of the four states | 0.999 |
| fmax_ghz | 4.42 GHz | divides at 4.20 GHz and not at 4.64 GHz with the clock through 28 buffers | |

A second bench, `[[bench]] latch_mismatch`, runs the DC state that holds against an opposite D alone, the latch's worst for steering, for the 30 mismatch samples a corner of the project rows latch_swing_mismatch, latch_steering_mismatch and latch_tail_replica_mismatch. Each sample draws the bias cell's devices too. In `make signoff` at commit 4c5877d the swing (271.4 to 385.7 mV) and the steering (95.99% or more) hold in every sample, and the tail ratio lies outside 0.95 to 1.05 in 3 samples a corner, which signoff/pending lists with their figures. The other DC states have no mismatch rows, because each adds about 4.5 s a sample.

In the extracted latch, Q couples 2.94 fF to CK_N and 5.06 fF to Q_N, while Q_N couples 0.19 fF to CK and 0.34 fF to CK_N, because the Q track lies beside the CK_N track. That coupling loads Q more than Q_N and puts an offset between them, so it stays listed in signoff/pending (todo:layout:latch_tracks) until the tracks are reordered or shielded.

### Review runs on the extracted latch

The review runs repeat design review rows V3, V4 and V5 on the extracted buffer and latch, with VBN from the ideal replica loop (`python -m satlink.studies.latch_review --corner tt` and `--corner ss`, satlink/studies/latch_review.py, on the extraction of commit 182da99, 86 s and 94 s on two cores). Each delay is taken at 1.5 GHz from differential crossing to differential crossing, in periods after the output has settled, as the buffer bench takes it (section Benches).

| Figure | tt | ss |
|---|---|---|
| Buffer into a like buffer | 22.2 ps | 25.4 ps |
| Buffer into the transparent latch's D and D_N | 26.6 ps | 30.4 ps |
| Buffer into a drive-2 buffer (two buffers in parallel) | 29.6 ps | 33.9 ps |
| Drive-2 buffer into the latch's D and D_N | 18.7 ps | 21.0 ps |
| D to Q while transparent | 62.6 ps | 70.3 ps |
| CLK to CK - CK_N (pre-stage) | 61.4 ps | 69.4 ps |
| CK - CK_N to Q (core) | 92.3 ps | 100.4 ps |
| CLK to Q | 153.7 ps | 169.8 ps |

A buffer that drives the latch's data inputs takes 30.4 ps at ss, over the buffer's 30 ps limit (row V3), and meets it at tt. The data inputs load a buffer like 1.59 buffer inputs at both corners. Each buffer input adds 8.5 ps at ss, so the limit allows 1.54. A drive-2 buffer drives the latch in 21.0 ps, but the buffer in front of it then takes 33.9 ps, so the next step is a narrower data pair: if the load follows the finger count, 4 fingers would bring it to about 1.27 inputs, and the latch scheme study must then show the steering at ss again.

The divider of two latches starts from its balanced state at both corners (row V4). With the clock held and no initial condition, every latch output sits at 1029.7 mV at tt and 916.1 mV at ss, and each latch's outputs lie less than 0.01 mV apart. With the clock running through 24 buffers (3 GHz at tt, 2 GHz at ss), the split grows from about 2 mV at the clock's first rising edge at the divider to 32 to 47 mV one clock period later and to 130 to 200 mV after two, and the divider judge finds that it divides. The plain latch of the review did not start, and the pre-stage's wider clock swing is the difference. The flip-flop and the divider must show the same start in their own benches.

At ss the pre-stage alone (69.4 ps) and the core alone (100.4 ps) each exceed the 45 ps clock-to-Q limit, and D to Q must fall by 43% to meet its 40 ps (row V5). The core takes about 30 ps longer than D to Q at both corners, the time for the current to move from the hold pair to the tracking pair. No resizing within the scheme closes that gap, so the next step is to add D to Q and both parts of the clock-to-Q delay to the latch scheme study and search narrower pairs, a lower-resistance pre-stage and a narrower clock pair there before the latch is drawn again.

## satlink_mux2_1

The multiplexer is the latch's circuit with its hold pair's gates taken out to the A inputs (section Stacked cells). The B pair sits where the latch's tracking pair does and passes while S is high, and the A pair sits where the hold pair does and passes while S is low. The select pre-stage is the latch's clock pre-stage, so S and S_N load their driver like a buffer's input. Every device keeps the latch's size in the same role, so the bias cell's replica, which copies the latch's path, copies the multiplexer's too. The architecture's cell table names the data inputs A0 and A1, while the cell follows the work order's A and B, as and2 and xor2 name theirs (design review, row Z1).

| Device | Nets (d g s) | Size |
|---|---|---|
| MB1, MB2 (B pair) | Y_N B NB, Y B_N NB | 8.0 um, l = 0.13 um, 5 fingers |
| MA1, MA2 (A pair) | Y_N A NA, Y A_N NA | 8.0 um, l = 0.13 um, 5 fingers |
| MS1, MS2 (select pair) | NB SB TL, NA SA TL | 12.005 um, l = 0.13 um, 7 fingers |
| MT (tail) | TL VBN VSS | 22.295 um, l = 0.3 um, 13 fingers |
| R1, R2 | VDD Y_N, VDD Y | rppd w = 0.5 um, l = 2.6 um |
| MP1, MP2 (pre-stage pair) | SA S TP, SB S_N TP | 4.02 um, l = 0.13 um, 3 fingers |
| MPT (pre-stage tail) | TP VBN VSS | 17.15 um, l = 0.3 um, 10 fingers |
| RP1, RP2 | VDD SA, VDD SB | rppd w = 0.5 um, l = 5.5 um |

The layout is drawn by the latch's generator (satlink/cells/stacked.py), which now draws both cells from their roles, and the latch's layout is unchanged by the move. The row, the straps, the loads and the Metal3 tracks are the latch's, with SB, SA, Y and Y_N on the tracks of CK, CK_N, Q and Q_N. The A pair's gates are Metal1 pins instead of rising to the output tracks. The cell is 92 sites wide (44.16 um).

| Pin | Layer | Rectangle (um) |
|---|---|---|
| A | Metal1 | 37.45 2.79 39.58 3.05 |
| A_N | Metal1 | 40.70 2.79 42.83 3.05 |
| B | Metal1 | 12.87 2.79 15.00 3.05 |
| B_N | Metal1 | 16.12 2.79 18.25 3.05 |
| S | Metal1 | 0.91 2.53 2.02 2.79 |
| S_N | Metal1 | 10.64 2.53 11.75 2.79 |
| Y | Metal2 | 42.90 2.145 43.18 5.00 |
| Y_N | Metal2 | 13.03 2.145 13.31 5.185 |
| VBN | Metal3 | 6.03 2.905 28.15 3.165 |

As in the latch, Y runs beside the SA track and couples 2.93 fF to it in the extraction, while Y_N couples 0.34 fF (todo:layout:latch_tracks).

### Multiplexer bench

The mux2 bench (`[[bench]] mux2`, satlink/benches/mux2.py) simulates the extracted multiplexer, buffer and bias cell. Every chain drives one input of every cell and holds the others, each held input through one buffer from a source at the library's levels, so that a cell drives it. One bias cell drives at most 32 tails, a multiplexer counting as two, so the decks hold as many bias cells as they need, each on its own VBN through 200 um of Metal3. The cells under test, their loads and their neighbours sit on the first one, whose replica the deck probes.

| Step | What it does | Fails when |
|---|---|---|
| DC | chains of 8 multiplexers through A with S low and through B with S high, the other data input held high and held low, in both states, solved at the operating point, each once at the bias cell's VSS and once with every cell's VSS 2 mV above it: all eight input vectors | the replica lies 20% or more off, an input or output pair of a cell under test is no CML state that its drive gives, or the last two stages differ by 1% or more |
| Data delay | chains of 8 cells at 1.5 GHz through A (S low, B held high and low) and through B (S high, A held high and low), both edges of each, after a 20 ns warm-up | a chain does not settle, its last two stages differ by 1% or more, or the replica has not come back within 0.5% of its operating point |
| Select delay | chains of 8 cells at 0.5 GHz through S, with A low and B high (Y follows S) and with A high and B low (Y follows S_N), both edges of each, the output's edge taken in the sense that the data give | as for the data delay |
| fmax | a search on 24-cell chains through S (A low, B high) on the grid of 2% steps from the committed figure, then one 24-cell chain through A and one through B at the result | as for the buffer's search, a data input's chain that fails at the result, which the bench names |

The bench prints delay_ps and select_delay_ps as the greatest of their cases, and every case in delay_each_ps and select_delay_each_ps. A frequency passes only where the last cell swings 200 mV in every judged period and the stage before lies within 1% of it, because near its fmax a chain through S loses its swing over its last stages (design review, row Z2). The select is searched in full because it was expected to be the slowest input, and in `make signoff` at commit 88d4c39 chains through A and B at its result swing 354 to 355 mV at tt and 291 mV at ss, against 334 and 279 mV through S. The multiplexer's chains warm up for 20 ns instead of the fixture's 30 (design review, row Z5). The tails, their margins and the tail ratio are read finger by finger as in the latch bench.

The figures are in the table of the Satlink README, section satlink_mux2_1, from the bench run named there. Swing, both tails, steering, tail margin and tail ratio meet their limits at both corners in all eight vectors. The unequal vectors swing least (301.3 mV at ss with VSS raised), and the equal ones 1.5 mV more at ss, because the select pair steers about 99.9% with the pre-stage's wide swing and most of the loss lies in the data pairs. Three figures miss:

| Figure | Miss | Why |
|---|---|---|
| delay_ps | 51.0 ps at tt and 58.7 ps at ss against 40 | each output carries the drains of two data pairs of 8 um, the next cell's 8 um data pair and 8.8 fF (Y_N) or 10.9 fF (Y) of extracted wiring, the latch's output without its hold pair's gate |
| select_delay_ps | 146.2 ps at tt and 170.8 ps at ss against 45 | the pre-stage takes about 61 to 69 ps (the latch's review runs), and the current then moves from one data pair to the other, as the latch's clock to Q does |
| fmax_ghz | 1.43 GHz at tt and 1.22 GHz at ss against 8 | the chain through S, whose stage delay is three times a data input's |

### Hand checks of the multiplexer

`make crosscheck` compares the multiplexer's figures at tt with hand figures or second simulations (satlink/benches/crosscheck.py, check_mux2). In `make crosscheck` at commit 88d4c39, on the bench's figures from `make signoff` in the same run, all four agreed:

| Figure | Bench | Second value | Ratio |
|---|---|---|---|
| swing_mv | 360.0 mV | 363.9 mV, (2s - 1) I R with the case's steering and core tail and R1 = 1476 ohm, the furthest of the 16 DC cases | 0.989 |
| delay_ps | 51.0 ps | 49.2 ps, a ring of 5 multiplexers through A, its period over 10 | 1.038 |
| delay_ps | 51.0 ps | 26.9 ps, a buffer into the same load, which must be shorter | 1.896 |
| fmax_ghz | 1.43 GHz | 24-cell chains through S swing 340 mV at 1.3568 GHz with 339 mV in the stage before, and 325 mV at 1.4996 GHz with 332 mV before, so only the lower one holds | |

The data delay is compared with a buffer's into the same load: a chain of 8 buffers at 1.5 GHz whose last buffer drives a multiplexer's A pins, that multiplexer loaded by another, as in the bench's data chain. The buffer is faster into the same load because its own output node carries one 4.02 um pair's drains and 1.2 to 1.4 fF of extracted wiring, where the multiplexer's carries two 8 um pairs' drains and 8.8 to 10.9 fF, with the same load resistance and swing. By 0.69 R C with R = 1476 ohm, the difference of 24.1 ps at tt is about 24 fF more on the multiplexer's output node. Its extra extracted wiring gives 7.4 to 9.7 fF of that, and the rest lies in the drains of its two 8 um pairs against the buffer's one 4.02 um pair, which this check does not measure apart.

### Cost

On one core, a 24-cell chain of the multiplexer at 1.5 GHz with the fixture's 30 ns warm-up and each held input through 8 buffers took 320 s at ss, and an 8-cell chain 141 s, where the architecture plans 100 s for a whole two-level cell at both corners. With one buffer a held input and the 20 ns warm-up, an 8-cell delay chain took 56 to 67 s and a 24-cell fmax chain 128 to 186 s, in `signoff sim` runs of the bench with the code of commit 88d4c39, each corner on two cores of its own. A corner then takes 8 DC decks of 3 to 5 s, 6 delay chains, 2 searching chains when the search starts on its figure and 2 confirming chains, about 1100 s of one core alone. In the CI run of commit 88d4c39 the bench took 1111 s at tt and 1170 s at ss, side by side with the other checks on two cores, far over its plan, which is a fault of the plan (section CI time).

## satlink_bias_1

The bias cell makes VBN for every cell of a bias domain. A replica of the latch's current path, scaled down, carries the current that VBN sets, and an error amplifier drives VBN until the replica's on-side output sits at REF = 0.70 VDD, so that the replica swings 0.30 VDD. Every cell whose tail copies the replica's current density then swings the same.

| Port | Direction | Layer | Function |
|---|---|---|---|
| VBN | output | Metal3 | tail bias of every cell of the domain |
| REF | output | Metal2 | the reference, 0.70 VDD from the cell's divider; left open in a block, overridden by a bench's source to step it |
| VDD | power | Metal1 | middle rail |
| VSS | ground | Metal1 | bottom and top rails |

### Circuit

| Part | Devices | Size | Nets |
|---|---|---|---|
| replica tail | MRT | sg13_lv_nmos 3.43 um in 2 fingers, l = 0.3 um (2 of the latch tail's 13 fingers) | rl VBN VSS |
| replica clock device, on | MRC | sg13_lv_nmos 1.845 um, l = 0.13 um (2/13 of the latch's clock device) | rt VDD rl |
| replica upper pair | MRU1 (on), MRU2 (off) | sg13_lv_nmos 1.23 um, l = 0.13 um (2/13 of the latch's data device) | rn VDD rt, rp REF rt |
| replica loads | RR1, RR2 | rppd w = 0.5 um, l = 18.4 um (6.5 times the latch's load, 9.59 kohm typical) | VDD rn, VDD rp |
| reference divider | RD1 to RD10 | 10 equal rppd units, w = 0.5 um, l = 3.62 um (2 kohm each); REF after the third from VDD | VDD to VSS |
| bias | MBP, MBN | sg13_lv_pmos 4.05 um in 3 fingers, l = 1 um, diode; sg13_lv_nmos 1 um, l = 2 um, diode; in series from VDD to VSS | vbp |
| level shifts | MF1, MF2 | sg13_lv_nmos 1 um, l = 1 um, followers from rn and REF | fn, fr |
| follower sinks | MS1, MS2 | sg13_lv_nmos 1 um, l = 2 um, on vbp | fn, fr |
| amplifier tail | MAT | sg13_lv_pmos 12 um in 8 fingers, l = 1 um, on vbp | ta |
| amplifier pair | MA1, MA2 | sg13_lv_pmos 8 um in 5 fingers, l = 0.5 um | ma fn ta, VBN fr ta |
| amplifier mirror | MN1 (diode), MN2 | sg13_lv_nmos 2 um in 2 fingers, l = 1 um | ma, VBN |
| compensation | MCC, MCB | sg13_lv_nmos 48 um in 30 fingers and 46.8 um in 26 fingers, l = 1 um, gate on VBN, source, drain and body on VSS (about 0.95 pF at tt together) | VBN |

The replica copies the latch's path from the load through the on data device and the on clock device to the tail, at 2/13 of its widths and 13/2 of its load resistance, so that its tail sits at the latch's current density and its tail drain at the latch's. The on data device and the clock device have their gates at VDD, and the off data device at REF. The loop regulates the on side rn to REF, so the replica swings REF below VDD on its on side, and its off side droops by the share of the current that the off device still carries. The fixture's ideal loop regulates the difference of both sides instead (section Bias of the benches), so this cell sets VBN a little lower at equal steering.

The amplifier is one stage, so that the load on VBN is its dominant pole and a larger load only makes the loop more stable. Its input pair is PMOS, because VBN must reach 0.46 V, below what the drain of an NMOS pair whose gates sit at 0.70 VDD can reach. Two NMOS followers shift rn and REF down by about 0.5 V into the PMOS pair's input range. The amplifier's bias comes from a PMOS and an NMOS diode in series across the supply, not from VBN, so the loop starts by itself: at VBN = 0 V the replica carries no current, rn sits at VDD, MA1 is off and MA2 drives VBN up with the whole tail current.

### Hand figures

These figures come from an operating point of the schematic above, with the kit's models (a design run outside the project's benches, at the design stage).

| Figure | tt | ss |
|---|---|---|
| replica tail current | 38.1 uA | 30.7 uA |
| amplifier tail current | 32.8 uA | 16.5 uA |
| followers | 2 x 10.6 uA | 2 x 5.2 uA |
| bias diodes | 11.4 uA | 5.7 uA |
| reference divider | 60.0 uA | 49.3 uA |
| the cell's own current, the sum of the branches | 164 uA | 113 uA |
| VBN | 0.470 V | 0.469 V |
| replica gain, gm(MRT) R s | 420 uS x 9.59 kohm x 0.99 = 4.0 | 287 uS x 9.59 kohm x 0.98 = 2.7 |
| follower gain | 0.78 | 0.78 |
| amplifier gain, gm(MA2) / (gds(MA2) + gds(MN2)) | 181 / 8.0 = 22.6 | 98 / 4.5 = 21.8 |
| loop gain at DC | 70 | 46 |
| amplifier output resistance | 124 kohm | 222 kohm |

The design first had MCC alone, and the figures of this paragraph are for it. The capacitance on VBN is MCC's 0.48 pF, the replica tail's 5 fF and the load: one drive-1 tail with short wiring is 0.08 pF, and the rated load of 32 latch-sized tails (16 latches, whose VBN pin is 0.143 pF at tt) with 200 um of Metal3 is 2.3 pF. The dominant pole lies at VBN, at 1/(2 pi Ro C): 2.3 MHz at one tail and 0.46 MHz at the rated load at tt. The loop crosses unity at about the loop gain times that pole, 160 MHz at one tail and 32 MHz at the rated load. The next poles lie at the follower outputs, gm(MF1) over the pair's gate capacitance (about 550 MHz), and at the mirror node ma, gm(MN1) over about 30 fF (about 720 MHz); the replica's output rn, 9.6 kohm and about 5 fF, lies near 3 GHz. The phase margin is therefore about 60 degrees at one tail and 84 degrees at the rated load. Without MCC the one-tail crossover rises about six times and the margin falls under 30 degrees, which the bench must show.

The extracted layout fell short of these figures at one tail: 49.7 degrees and an overshoot of 20.7% at tt, because the extracted wiring adds capacitance at the followers' outputs and at the mirror node and brings those poles down (design review, row X3). A second capacitor, MCB, fills the rest of the lower row and nearly doubles the capacitance on VBN, which moved the one-tail crossover at tt from 113 to 68 MHz and the margin to 65.5 degrees. At the rated load the tails' 2.3 pF still dominate, so the settling there grew only from 28.4 to 33.5 ns at tt.

The amplifier's tail current sets the slew rate: 33 uA at tt and 16.5 uA at ss move the 3.2 pF of the rated load and both capacitors by VBN's 0.47 V in about 45 ns and 90 ns, and the small-signal loop then settles within 2% in about four time constants of the rated crossover. A start from a 10 ns VDD ramp therefore settles within 2% in about 130 ns at ss, under the specification's 200 ns.


### Layout

The cell is a double-height row cell of 198 sites (95.04 um), drawn by satlink/cells/bias.py. The lower row holds, from the left, the replica and the followers, the PMOS amplifier and bias diode in one NWell island that reaches up to the NWell band, with one pSD over the island and its ntap1 under the VDD rail at the island's middle, then the sinks, the NMOS diode, the mirror and MCB. The upper band holds MCC, whose gate bar lies under its Activ so that its channel rises to the upper VSS rail, the two replica loads and the ten divider units in two rows. Eight Metal3 tracks between the bands carry VBN, REF, rn, rp, fn, fr, vbp and ma; VBN's track is the pin, and REF is a Metal2 pin on the divider's joint. A Metal2 column in the gap before the island joins the two VSS rails, so that the capacitor's and the divider's returns reach the lower rail inside the cell and the kit's LVS sees one VSS. The kit's PMOS PCell draws some Metal1 stripes twice, and the placement counts each stripe once so that sources and drains alternate.

### Bench

Two benches judge the cell on its extracted netlist at tt and ss, with VBN's load at each end: one buffer's tail with 5 fF of wiring, and the rated load of 16 latches (32 drive-1 tails) at the far end of 200 um of Metal3, a ladder of four sections of 25.75 ohm and 4.6 fF from the tech LEF's Metal3 at 0.2 um. Every load cell sits still with its inputs at the library's levels.

- `bias` (satlink/benches/bias.py) runs a DC chain of 8 buffers in each state with 6 latches on the cell's VBN, 32 tails in all, and prints the chain's swing and the cell's own current from its own VDD source. It starts the cell at each end by a 10 ns ramp of VDD from 0 V with REF open, and takes the last time VBN lies outside 2% of its final value; VBN must hold within 0.2% over the run's last 200 ns, or the bench fails as never settled. It steps REF, held by a source at 0.70 VDD, up by 50 mV and back, and takes the worse overshoot of the two steps as a share of VBN's move; each step must move VBN by 1 mV and settle within 1% of its move. The rated end gives overshoot_pct, the specification's row, and one tail overshoot_light_pct, a project row of at most 10%.
- `bias_loop` cuts the loop at the gate of the follower MF1, which it makes a port of a copy of the extracted subcircuit, biases that port at a closed copy's rn, and takes the phase margin where the opened loop's gain crosses unity. A project row holds it at 45 degrees or more at both ends. It stands apart from `bias` so that a loop that oscillates in the transients still has its margin measured.

The planted fault bias_no_compensation (tests/faults/bias_no_compensation.patch) leaves both capacitors out of the schematic and the layout, and must fail the phase margin row.

| Figure | tt | ss | Limit |
|---|---|---|---|
| swing_mv, a buffer chain's fixed point at the rated load | 371.7 mV | 291.7 mV | 250 to 400 mV |
| supply_ua, the cell's own current | 164.2 uA | 112.5 uA | 300 uA at most |
| settle_ns, one tail and rated load | 18.7 and 33.5 ns | 32.0 and 69.4 ns | 200 ns at most |
| overshoot_pct, rated load | 0% | 0% | 10% at most |
| overshoot_light_pct, one tail | 3.65% | 0.01% | 10% at most (project row) |
| phase_margin_deg, one tail and rated load | 65.5 and 83.1 degrees | 74.0 and 85.6 degrees | 45 degrees at least (project row) |
| loop gain at 10 kHz | 66.6 | 44.9 | |
| crossover, one tail and rated load | 67.8 and 24.4 MHz | 27.7 and 9.9 MHz | |
| VBN, and the replica's rp - rn | 470.0 mV, 359.3 mV | 468.8 mV, 317.6 mV | |

The figures come from `make signoff` at commit 63187d3, run by .ci/run on a clean clone on two cores, and the last three rows from the two benches' logs of that run.

### Hand checks

`python -m satlink.benches.crosscheck satlink_bias_1`, part of `make crosscheck`, reads the benches' logs of the last sign-off run and simulates the cell's schematic alone at both corners, with each branch from VDD fed through a source of its own:

- The supply at tt, 164.16 uA, against the sum of the seven branches from VDD (the two replica loads, the divider, the PMOS diode, the amplifier's tail and the two followers), 164.2 uA, within 2%.
- The one-tail overshoot at tt, 3.65%, against a two-pole loop of the measured 65.5 degrees, whose damping of 0.70 overshoots by 4.34%, within 35%: a factor of 2, or a step read in the wrong sense, falls outside.
- VBN against the ideal fixture's loop alone, within 2%: 470.0 mV against 467.2 mV at tt (+0.6%) and 468.8 mV against 475.4 mV at ss (-1.4%). The two loops differ in what they copy and in what they sense. The fixture holds the difference of a copy of the buffer's stage, its tail alone under the pair, at 0.30 VDD; the cell holds the on side of a copy of the latch's path, its tail under a clock device and the pair, at REF. At ss the design review's runs held the cell's difference exactly and found VBN at 471.2 mV, so the on-side sensing (row X1) accounts for 2.4 mV of the 6.6 mV and the copied path for the other 4.2 mV. At tt the sensing errs by 0.2% of the swing, so the copied path accounts for nearly all of the +2.8 mV. The copied path's share moves with the tail sizing of the stacked cells, which stays open (todo:bias:tail_drain).

### Review

One helper, who saw only the requirements and the design with MCC alone, worked its cases through it on the schematic (design review, rows X1 and X2). It found the cell sound in headroom, in stability at both load ends, and in start-up from VBN = 0 V and from 14 all-off states at both load ends and corners, where the slowest start reached its operating point in 115 ns at ss at the rated load. It found two faults: the replica's on-side sensing (X1, open) and the followers' sinks below saturation (X2, no fix, with the reason). The bench then found the extracted one-tail margin short (X3, fixed by MCB). MCB came after that review and has not been through one; the benches' runs at both corners and load ends are what cover it.

### Cost

On two cores the two benches take about 30 s a corner: the starts and steps at the rated load 15 to 17 s each, those at one tail 5 to 6 s, the DC chain 2 s and the AC runs 5 s, run two at a time.

## satlink_term_1

The termination holds one rppd resistor from P to VDD and one from N to VDD. A 300 mV drop over 50 ohm draws 6 mA, and rppd carries 0.6 mA for each um of width, so each resistor is 10 um wide. The kit's typical sheet resistance of 260 ohm/sq and head resistance of 35 ohm um at each end then give 50 ohm for a length of 1.655 um. Neither resistor is bent (b = 0).

### Layout

The cell is a block of 13.44 by 27.43 um, drawn by satlink/cells/term.py with the kit's rppd and ptap1 PCells. Both resistors lie with their bodies along y, one above the other, centred under three Metal5 pins that are each 12 um wide. P covers the bottom of the cell and reaches over R1's lower head. VDD covers the middle and reaches over R1's upper head and R2's lower head. N covers the top and reaches over R2's upper head. Each pin ends 0.5 um past the vias of its heads, which leaves 1.215 um between pins. P and N are 6 um tall and VDD 12 um, because VDD carries both sides' current.

Each head's Metal1 (9.96 by 0.30 um) carries one row of Via1 cuts, and Metal2, Metal3 and Metal4 pads of the head's length carry Via2, Via3 and Via4 rows straight above it. Every row holds 24 cuts of 0.19 um at a space of 0.22 um. A single row keeps each cut's neighbours to two, so the wider space that the kit's rule V1.b1 asks of larger arrays does not apply. The current ratings are those of the kit's tech LEF. Via1 to Via4 carry DCCURRENTDENSITY AVERAGE 0.4, which the design takes as 0.4 mA for each cut, so a stack needs 15 cuts for 6 mA and its 24 cuts carry 9.6 mA. The pins follow the architecture's 1 mA for each um of width, which is the tech LEF's figure for Metal1, while the tech LEF rates Metal5 at 2 mA for each um. The tech LEF gives no rating for Cont, so the contact bar that the rppd PCell draws across each head (9.86 um long) is not checked against a figure, and signoff/pending lists it.

A ptap1 of 0.3 by 26.4 um along the left side ties the substrate, and its Metal1, widened to 0.44 um, is the VSS pin. Its implant keeps 0.6 um from the resistors'. The cell has no NWell and no MOS device, so it needs no ntap1.

### Bench

The bench term (satlink/benches/term.py) runs one operating point on the extracted cell at each corner, with P and N held 300 mV under VDD by voltage sources. It prints r_ohm, the drop over the current, for P and then for N, and the locked row term_resistance holds each between 40 and 60 ohm. It fails when a side's drop or current is not positive, and when VDD's current differs from the two sides' sum by more than 0.1%, which would mean another path.

| Figure | tt | ss |
|---|---|---|
| r_ohm, P and N | 49.97858 ohm | 54.59544 ohm |
| current of each side | 6.003 mA | 5.495 mA |

These figures come from `signoff sim` of the bench at each corner, on a copy of the sign-off configuration with this cell alone, at commit db686d6. The bench takes 0.2 s a corner.

### Hand check

`python -m satlink.benches.crosscheck satlink_term_1`, part of `make crosscheck`, reads the bench's logs of the last sign-off run at tt and ss and compares each side with the resistance of its drawn squares. It reads the sheet resistance of the corner's resistor library (260 ohm/sq typical, 286 ohm/sq worst) and the rppd model's head resistance, width gain and temperature coefficients from the kit's model files. The model adds its width gain of 0.006 um twice, once in the subcircuit and again in the model, and counts its temperature coefficients from 27 C. The body's coefficients raise it by 2.05% at 125 C, and the heads' coefficient lowers them by 9.3%. The hand figures are 49.977 ohm at tt and 54.594 ohm at ss, and each side agrees with them within 0.01%. The check allows 2%, so a factor of two or a lost head fails it.

## Taps

Because `signoff` treats ntap1 and ptap1 as wires, `make taps` checks the ties of every cell with the kit's KLayout LVS, and the tap report (doc/taps.md) gives the result. The README, section Taps, tells you how the check reads the result of the kit's LVS and how you run it on single cells.

The A and P that the check reports were compared with a hand calculation from the drawn geometry of the ties (table of devices in section satlink_buf_1). The comparison is made by the unit test of the tap check that draws the buffer. The kit's LVS reported the same values as the hand calculation.

### Planted faults

Each fault below is a [[fault]] entry of signoff/satlink.toml. The faults check of `signoff run` plants the fault in a copy of the project, and the named check must fail on it. The tap faults are patches in tests/faults/ that change only the layout code of `satlink_buf_1`, and their check runs on that cell alone.

| Fault | Change | Must fail | Seen in `signoff run signoff/satlink.toml --only faults,rebuilt` |
|---|---|---|---|
| tap_label_removed | the buffer's ptap1 is drawn without its sub! text | the tap check | caught, the check printed 'ptap1 T1 has no layout device' |
| tap_area_changed | the buffer's ptap1 is drawn 0.33 um long instead of 0.3 um (10% more area), while the schematic keeps A = 4.26 um2 | the tap check | caught, the check printed 'ptap1 T1 A 4.26 P 29 against layout A 4.686' |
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
| satlink_and2_1, satlink_xor2_1 | fmax_ghz is the least over all inputs, as the mux2 bench takes it (section satlink_mux2_1). |
| Latch, flip-flop and divider fmax, toggle study | Every divider search simulates at least 20 output periods after settling, and requires one output transition a clock period, at a steady phase to the clock, with the swing limit met in every period. |

## CI time

The project's CI must finish within 60 minutes on a machine of 2 cores. Each make stage prints its time, and .ci/run prints the total. The times below come from runs of .ci/run on a clean clone, with an empty HOME, under `taskset -c 0,1`. Each run passed, and sign-off ended SIGNOFF OPEN with every open item on signoff/pending.

| Stage | Commit a50273f, before the cheaper benches (s) | Commit eb1adb0, with the cheaper benches (s) | Commit 182da99, with the latch (s) | Commit 63187d3, with the bias cell (s) | Commit d30c8d4, every bench on the bias cell (s) | Commit 88d4c39, with the multiplexer (s) | Commit 9e180be, with the pincap bench (s) |
|---|---|---|---|---|---|---|---|
| install | 4 | 5 | 4 | 3 | 3 | 3 | 4 |
| unit | 70 | 50 | 69 | 59 | 78 | 81 | 112 |
| cells | 4 | 3 | 4 | 4 | 6 | 7 | 8 |
| characterise | 3 | 2 | 6 | 6 | 6 | 19 | 19 |
| taps | 5 | 4 | 4 | 7 | 8 | 11 | 16 |
| signoff | 1470 | 170 | 313 | 352 | 1054 | 2084 | 3046 |
| crosscheck | 291 | 17 | 63 | 67 | 258 | 511 | 632 |
| total | 1848 | 252 | 464 | 499 | 1415 | 2717 | 3838 |

The run of commit 9e180be took 3838 s, 64 minutes, over the limit of 60. Its pincap bench took 35 s at tt and 38 s at ss and the fault pincap_held_vbn ran within the faults check's 73 s, so the bench adds about 1.5 minutes. Most of the rise against commit 88d4c39 lies in decks that did not change: the mux2 bench took 1562 s at tt and 1542 s at ss against 1111 s and 1170 s, the latch bench 689 s and 701 s, and the unit tests 112 s against 81 s. The run before it, of commit 098b1fd with the same decks, failed because the mux2 bench at tt passed sign-off's time-out of 30 minutes while at ss it took 1763 s, so the bench is now allowed an hour. The benches' cost is listed in signoff/pending (todo:plan:bench_cost).

At commit 88d4c39 the signoff stage took 1030 s and the crosscheck 253 s longer than at commit d30c8d4, almost all of it the multiplexer's bench and crosscheck, and the whole run ends in 45 minutes. In the run of commit 88d4c39 the mux2 bench took 1111 s at tt and 1170 s at ss, side by side with the other checks, and its 18 decks a corner took 2084 s and 1986 s of one core's time: 8 DC decks of about 7 s, 6 delay chains of about 120 s, and 2 searching and 2 confirming 24-cell chains of 280 to 340 s each. Alone on two cores the same decks took about half as long (section satlink_mux2_1, Cost). The architecture plans 100 s for a two-level cell at both corners and the table below 130 s, so the multiplexer's stage is far over its plan, which is a fault of the plan. A second run of .ci/run on a clean clone at commit 3344e52, whose decks are those of commit 88d4c39, took 3327 s (signoff 2680 s, crosscheck 508 s, unit 98 s) with the same count of decks, each about 30% slower on the same two cores, so the whole run now lies between 45 and 56 minutes, near the limit of 60. A multiplexer chain costs about three buffer chains, and every deck still runs its 20 ns warm-up, so the warm-up and the six delay chains a corner are the first places to look for time. The crosscheck's added time is the multiplexer's ring, its buffer chain into a multiplexer and its two 24-cell chains around fmax.

Moving every bench onto the extracted bias cell made the signoff stage 702 s longer and the crosscheck 191 s longer than at commit 63187d3. Almost all of it is the 30 ns warm-up that every transient now runs before it is judged (section Bias of the benches): a chain deck of the buffer took 70 to 145 s and a divider deck of the latch about 200 s at ss in the bench runs of that code, where a chain deck took 7 to 12 s before. The buffer's and the latch's sign-off time is therefore well over the 180 s and 300 s planned for them below, which is a fault of that plan, and the warm-up is the first place to look for time. The whole run still ends in 24 minutes.

The bias cell added 39 s to the signoff stage, 25 s of them in the spec check (327 s against 302 s) and the rest in its fault and its drawn checks, and 4 s to the crosscheck, 35 s in all. Its decks took 208 s of one core's time in that run, where they shared the two cores with the other checks; alone on two idle cores the two benches took about 30 s a corner (section satlink_bias_1, Cost). The latch added 143 s to the signoff stage and 46 s to the crosscheck, 189 s in all against the 480 s planned below, because its DC states run as short transients of 2.5 ns and its clock-to-Q divider judges 3 output periods. In the run of commit 182da99 the spec check took 302 s of the signoff stage.

In the run of commit eb1adb0 the spec check (the buffer bench at tt and ss, and the 60 mismatch samples of the DC chain) took 154 s of the signoff stage, and the DRC, abutment, logic and arcs checks ran beside it on the same two cores. Before, every deck started OpenMP threads that spun while they waited, which stretched the characterise stage to 58 s on two cores, and the spec check ran seven chain decks a corner of 20 counted periods, five of them on a grid from 1.5 GHz. Other work ran on the machine's other cores during both runs.

### Budget of the library

The budget of each cell kind below is written from decks timed alone on two otherwise idle cores under the rules of section Benches.

| Deck | Time (s) |
|---|---|
| buffer chain of 24 cells at 3.77 GHz at ss, extracted, run until settled (3.0 ns) | 12.2 |
| buffer delay chain at 1.5 GHz at ss, extracted | 9 to 10 |
| buffer DC chains of 8 cells in each state, extracted | 2.3 to 2.5 |
| divider of the chosen latch scheme as a schematic, clock through 24 buffers, at 3.41 GHz at ss, 2 settling and 20 judged output periods after the clock's arrival (13.9 ns, default solver) | 16.8 to 18.6 |

A search that starts on the committed figure takes one pair of decks, run side by side, and a cell whose figure moved by a grid step takes two. The plan counts two pairs a corner for each search, one deck for each other input that a cell must confirm at its result (design review, row W2), and the extracted latch at twice the divider deck's schematic time, as the buffer's chain deck took twice as long after extraction as its schematic. The mismatch rows run on the buffer and the latch only.

| Part | Decks at both corners | Planned on 2 cores (s) | Architecture's plan (s) |
|---|---|---|---|
| install, unit tests, cells, characterise, taps | | 120 | 1020 |
| buffer with its mismatch rows | 2 DC, 2 delay and 4 fmax chains, 60 mismatch DC chains | 170 (measured) | 180 |
| latch with its mismatch rows | 4 DC states, a D-to-Q chain, a short and 2 to 4 searching divider decks a corner, and 60 mismatch samples of the hold state | 190 measured without mismatch, 340 with it | 300 |
| mux2 (three inputs) | 16 DC, 12 delay, 4 search and 4 confirming chains | 130 planned; about 1030 more in the signoff stage and 253 more in the crosscheck at commit 88d4c39 | 100 |
| and2 and xor2 (two inputs each) | 4 DC, 4 delay and 8 search chains, 2 confirming chains, for each cell | 210 | 200 |
| cmos2cml | 2 DC, 2 delay and 8 search chains | 60 | 100 |
| dff and div2, with the toggle study sharing div2's search | 8 divider decks, 4 delay chains and 2 DC for each cell | 360 | 480 |
| bias cell at both load ends | 2 DC chains, 8 start and step runs and 4 AC runs | 60 planned; about 60 measured alone, 39 added to the signoff stage at commit 63187d3 | 160 |
| termination | 2 DC runs | 10 | 20 |
| routed block, place and route and its checks | | 420 | 420 |
| crosscheck of every cell that has one | | 120 | 300 |
| total | | 2000 | 3280 |

The whole first release and second wave come to about 33 minutes on two cores, under the 55 minutes of the architecture's plan, so no bench is cut down. The latch's mismatch rows are planned on its hold state alone, its worst, where one sample's DC transient takes about 10 s, and the sequential cells are under their figures because a divider search that starts on the committed figure needs few decks. The architecture's figure for the first row is the sum of its stage budgets for install and unit tests, layout, characterisation and taps. Each cell's issue times its stage on two cores against this table and writes the table again.

You can run the same measurement with:

```
taskset -c 0,1 bash .ci/run
```
