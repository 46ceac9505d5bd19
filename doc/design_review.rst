Design review
=============

This table keeps the review of the Satlink architecture. Rows R1 to R10 are the findings of the Design review of the architecture. Rows S1 to S3 are the cases of a second review of the plan, and rows P1 to P6 are cases found while the buffer and its checks were built. Rows T1 to T6 are the findings of the second round of the Design review of the architecture, on the revised gate. Rows U1 to U5 are the findings of its third round, on the replica and the latch candidates. Rows V1 to V8 are the findings of the review of the chosen latch scheme, made by one reviewer with only the specification's limits and the changed plan, who simulated concrete cases with the plan's netlists. Rows W1 to W5 are the findings of the fourth round of the Design review of the architecture, on cheaper benches and the bias cell, and row W6 is the budget that those benches were measured against. Rows X1 to X3 are the findings on satlink_bias_1: X1 and X2 of the review of its design, made by one reviewer who saw only the requirements and the design and simulated its schematic at both corners (headroom, stability at both load ends, start-up from VBN = 0 V and from 14 all-off states, mismatch), and X3 of its bench on the first extracted layout. Rows Y1 to Y5 are cases found while every bench was moved onto the extracted satlink_bias_1, each shown by a bench run on the extracted cells. Rows Z1 to Z6 are cases found while satlink_mux2_1 and its bench were built, each shown by a run or a test. Rows Q1 to Q5 are findings of reviews of the project as landed, which ran CI on two cores, audited the checks and their tests, and read the claims of the documents against the runs that stand behind them. A row stays open until the test or run that covers it exists and passes, and each open row has an entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - A stacked cell whose unselected branch pulls the other output swings (2s - 1) I R. At a target of 0.25 VDD with s = 85% it reaches 189 mV at ss, below the 250 mV limit.
     - high
     - Swing target of 0.28 VDD (302 mV at ss). Every stacked cell steers s >= 95% at every corner.
     - The latch bench at tt and ss on the extracted latch: the latch holding against an opposite D swings 321.9 mV at ss at worst, with VSS raised 2 mV, and steers 98.4% (make signoff at commit 182da99). The mux2 bench at tt and ss on the extracted multiplexer: 301.3 mV at ss at worst, with every cell's VSS raised 2 mV, steering 98.02% (make signoff at commit 88d4c39). The swing rows of and2 and xor2 come with those cells (todo:cell entries).
   * - R2
     - An NMOS source follower used as a level shift leaves the tail 0.0 to 0.1 V at ss, so its current falls to 98 to 114 uA.
     - high
     - No source followers. A stacked cell that needs a shift uses a pre-stage whose loads hang from one shared rppd resistor.
     - The latch bench's DC states at tt and ss: steering 98.4% or more, tail margin 92.3 mV or more (the pre-stage's tail included) and tails of 157.6 to 210.0 uA at ss, each also with the latch's VSS raised 2 mV (make signoff at commit 182da99).
   * - R3
     - A replica of a two-level stage sees a tail drain of 0.45 to 0.58 V, a stacked cell about 0.25 V, so stacked cells swing 234 to 241 mV at ss.
     - high
     - The replica copies a stacked cell's path, and two-level cells bring their tail drain to a stacked cell's.
     - Open. The buffer's tail drain is not matched yet (todo:bias:tail_drain). The tail_ua and swing rows of buffer and latch with satlink_bias_1 come with the bias cell.
   * - R4
     - Delay and toggle rate at ss. The buffer leaves about 4 fF for wiring, and a 10 GHz square wave gave 140 to 191 mV.
     - high
     - fmax is defined as a square-wave frequency, with 5 fF of wiring a node at ss. The latch uses smaller hold pairs.
     - The buf bench on the extracted buffer meets the delay limit at ss (29.1 ps) and misses fmax (row P1).
   * - R5
     - CI on 2 cores. About 900 ngspice runs of two threads came to about 161 minutes.
     - high
     - Budget set for 2 cores. One ngspice run an arc, one thread a run, fixed counts of steps.
     - Each make stage prints its time, and .ci/run prints the total. The run of .ci/run under taskset -c 0,1 on a clean clone is recorded in the Satlink design notes, section CI time.
   * - R6
     - Writers wrote into the committed folders, so rebuilt compared each file with itself.
     - medium
     - Writers write only under build/. make views copies them over the committed copies.
     - The rebuilt check passes on lef, spice, verilog, lib and doc/taps.md. The fault rebuilt_lef_pin moves one rectangle of pin A in the committed lef/satlink_buf_1.lef, and the faults check of signoff run shows rebuilt failing on it.
   * - R7
     - VBN declared as a logic input is driven to 0 V, and every output then sits at VDD.
     - medium
     - bias = {VBN = "open"}, with VBN driven by the fixture.
     - signoff run, logic check of satlink_buf_1 at tt and ss, passes.
   * - R8
     - The termination draws 6 mA a side, 6.8 times a 0.44 um Metal1 rail's rating.
     - medium
     - satlink_term_1 is a block with P, N and VDD pins on Metal5.
     - Open. Comes with satlink_term_1.
   * - R9
     - Kit fill and decap cells draw NWell 0.24 um past their sides, so Satlink n+ Activ and ptap1 near a side break NW.d and NW.f.
     - medium
     - Side margins of 0.55 um (n+ Activ) and 0.48 um (ptap1) between y = 1.44 and 6.12 um. The kit's fill and decap cells are named in library.abuts.
     - The abutment check of satlink_buf_1 beside sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4 and sg13g2_decap_8 passes. The routed-block DRC and instance comparison come with the block.
   * - R10
     - Static current on the rails. A 5 mV rise of a gate's VSS cuts its tail by about 6%.
     - medium
     - Straps every rail at a pitch that keeps each segment within its rating and VSS within 2 mV.
     - Open. The power-grid check comes with the block, and the buffer bench with VSS raised 2 mV is todo:bench:vss_rise.
   * - S1
     - The bias loop is checked only at the rated load of 32 tails. With one tail on VBN its dominant pole rises more than ten times, and the loop can ring.
     - high
     - The loop must be stable from one drive-1 tail with short wiring up to the rated load, and the settling and overshoot benches run at both ends against the same limits.
     - The bias benches at tt and ss on the extracted cell, at one buffer's tail with 5 fF of wiring and at 16 latches with 200 um of Metal3: settling 18.7 to 69.4 ns, overshoot 3.65% at most, phase margin 65.5 degrees at least (make signoff at commit 63187d3). The planted fault bias_no_compensation, the cell without its capacitors, fails the phase margin row with -4.0 degrees at tt.
   * - S2
     - and2 and xor2 delay and fmax can pass on the fast upper input alone, because the rows name no input.
     - medium
     - Delay of and2 and xor2 is the greatest over both inputs, both edges and each sensitising value. fmax of and2, xor2 and mux2 is the least over all inputs, select included.
     - The mux2 bench searches fmax on S and confirms A and B with one 24-cell chain each at the result, and fails with the input named when one of them fails there (tests/test_mux2_bench.py). and2 and xor2 come with the second wave (todo:case:two_input_worst).
   * - S3
     - A 1 ns transient holds about one period of a divided output, so a free-running CML divider can pass a swing and edge count.
     - high
     - Every divider search simulates 20 output periods after settling and requires one output transition a clock period at a steady phase, with the swing in every period.
     - The latch bench's fmax: the divider judge over 20 output periods, the settling counted from the clock's first crossing at the divider's own CLK pin (make signoff at commit 182da99). satlink_dff_1, satlink_div2_1 and the toggle study come later (todo:case:divider_periods).
   * - P1
     - Buffer fmax. After extraction, with 5 fF of wiring on each net, the buffer reaches 7.34 GHz at tt and 5.73 GHz at ss against 10 GHz. The load's RC (about 1.7 kohm at ss with the output node's capacitance) sets it, and a wider pair, which the swing at ss needs, lowers it further.
     - high
     - The revised gate (rows T1 to T6) and the gate study, which chose the pair, load, swing and tail with the highest fmax at ss under every rule. No point of the study reaches 10 GHz.
     - Open. The buf bench in signoff run measures it at the fixed point (satlink:spec:buf_fmax, 3.66 GHz at ss after the redraw), and make crosscheck holds the figure against a 32-cell chain at 0.95 and 1.05 fmax.
   * - P2
     - The nmos PCell draws a 2 um finger with its poly contact bar 0.18 um from the VDD rail, which breaks M1.e (0.22 um beside a wide rail), and its poly comes within 0.30 um of the tie's pSD (pSD.j).
     - low
     - Fingers of 1.89 um at most in a substrate band, starting 0.99 um above the cell's bottom. The pair fingers are 1.34 um and the tail fingers 1.715 um long.
     - The drc check of satlink_buf_1 passes.
   * - P3
     - The kit's run_lvs.py exits 0 when the netlists don't match, and it reads devices only from M and R lines, so it drops the X calls of the committed schematic. A tap check that trusts the exit status passes a cell whose ptap1 lost its sub! text or whose tie area changed.
     - high
     - The tap check rewrites the schematic into M and R lines, and decides from the kit's layout log and result database, which must both say match. A missing, truncated or unreadable result and a crash fail. The check has no time limit (row Q1).
     - tests/test_taps.py, and the faults tap_label_removed and tap_area_changed, which the tap check catches in the faults check of signoff run.
   * - P4
     - Two KLayout layout runs that start together, as the faults check starts them and make -j will once the library has several cells, race on the kit's PCell library, which writes a preprocessed module to a fixed file in the temporary folder and deletes it. One run then stops with FileNotFoundError, and a fault's build fails.
     - medium
     - Each layout run gets its own TMPDIR under build/tmp.
     - The faults check of signoff run in .ci/run, whose two tap faults redraw the buffer at the same time.
   * - P5
     - A failed middle stage was lost. The stage suffix of the Makefile dropped the sub-make's status, so make cells without a kit and make characterise on a garbled netlist exited 0, and make views copied whatever stood in build/ over the committed views.
     - high
     - Every stage exits with its own status. make views builds and characterises against the schematics just built, and copies the views only when all of that passed, and then only once every view is present.
     - tests/test_make.py runs make cells, make characterise and make views on a copy of the project with PDK_ROOT on a folder that holds no kit or with a garbled netlist, and checks the exit status and that no committed file changed.
   * - P6
     - The bench read figures from any operating point. A floating input or an output pinned at a rail still gave a swing, and the failure showed only after the transient, if at all.
     - medium
     - The bench checks at the DC step that each input and output pair of the cell under test sits in a CML state that follows its drive, and fails in one line before any transient runs.
     - tests/test_operating_point.py (limits, and DC runs of a buffer with a floating gate and one with Y shorted to VSS) and tests/test_commands.py, which runs the bench command on them.
   * - T1
     - A cell measured right after one driver flatters itself. At ss the first buffer swung 265 mV after one driver and 246 mV after eight, and toggled at 5.7 GHz after one driver and 2.14 GHz deep in a chain. A 16-cell chain still reads up to 0.23 GHz high.
     - high
     - The cell under test is the 24th cell of a chain of like cells, loaded by one like cell that drives a further cell, with 5 fF on every net between cells. The bench fails when the last two stages differ by 1% or more at DC or at the reported fmax.
     - The buf bench in signoff run at tt and ss. tests/test_cml_bench.py and tests/test_measure.py (a chain just past 1%, a period just under 200 mV). make crosscheck runs a 32-cell chain at 0.95 and 1.05 times fmax.
   * - T2
     - A cross-coupled replica has a balanced and a mirror solution besides the intended one, on which the loop sets twice the current or runs VBN to a rail.
     - high
     - The fixture's replica is the buffer's stage with one gate at VDD and the other at VDD less 0.30 VDD, not cross-coupled, and the loop regulates its differential output. Every bench fails when that output lies more than 1% from 0.30 VDD at the end of a run.
     - tests/test_fixture.py starts the loop from VBN = 0 V at tt and ss and checks its output within 1%, and shows a stuck amplifier failing. satlink_bias_1's replica is not cross-coupled either; the bias bench starts it from a 10 ns VDD ramp at both load ends and corners, within 2% after 18.7 to 69.4 ns (make signoff at commit 63187d3), and its design review started it from 14 all-off states (row X1's review).
   * - T3
     - The revised gate misses the locked fmax rows by about two times. A 10 GHz square wave at ss leaves 50 ps to reach 200 of 324 mV.
     - high
     - No limit is changed. The speed study maximises fmax at ss within the other limits, and every fmax row that it cannot meet stays open with its measured figure.
     - Open. The fastest point of the gate study under every rule reaches 3.57 GHz at ss as a schematic (its 4.08 GHz points break the tt swing rule), and the redrawn buffer reaches 3.66 GHz at ss and 5.47 GHz at tt in the buf bench (satlink:spec:buf_fmax in signoff/pending).
   * - T4
     - Fixed-point chains and 20-period counts make each fmax run several times longer than a short bench, and the CI budget assumed transients of about 1 ns.
     - medium
     - Each chain runs in a deck of its own until its cell under test has settled and swung a fixed count of periods more, at a step of at most 5 ps with KLU, and the fmax search starts from the committed figure on a grid of 2% steps (rows W1 to W6).
     - The stage times of .ci/run under taskset -c 0,1 on a clean clone, 1848 s at commit a50273f and 252 s with the cheaper benches at commit eb1adb0, and the budget of every cell kind planned from timed chain and divider decks, in the Satlink design notes, section CI time.
   * - T5
     - With the replica at 270 uA and every cell within 5% of it, a cell may carry 283.5 uA against the specification's 280 uA.
     - medium
     - The replica's tail is capped at 265 uA at every corner, so that a cell within 5% of it stays at 278 uA or less.
     - The project rows buf_replica_tail (at most 265 uA) and buf_tail_replica (0.95 to 1.05 of the replica's) in signoff run at tt and ss.
   * - T6
     - An amplifier without dynamics left a 24-cell DC chain at 467 mV at tt and 235 mV at ss in the transient, while its own operating point was right. A replica that pulls only its low output to a reference set VBN lower at ss.
     - high
     - The fixture's amplifier is clamped between 0 V and VDD by a tanh and has a dominant pole (5 kohm and 100 pF). Every bench checks the replica at the end of each run.
     - tests/test_fixture.py, and the replica check at the end of every DC and transient run of the buf bench in signoff run. The gate study keeps only points that steer 95% or more with the tail 50 mV above saturation at both corners (Satlink design notes, section Gate study), and the buf bench measures steering_pct at both corners (95.1% at ss).
   * - U1
     - One replica cannot serve pairs that steer differently. The loop sets R I (2s - 1) from the replica's pair, and a cell whose pair steers less swings less. A buffer at s = 0.95 under a replica at s = 0.995 settles near 220 mV at ss.
     - high
     - Every gate's steering term (2s - 1) at the replica's input levels lies within 2% of the replica's at every corner. The fixture copies the buffer's stage.
     - The gate study keeps only points within 2% (the chosen point is 0.36% under the replica's at ss). The stacked cells' benches come with the latch (todo:cell:satlink_latch_1).
   * - U2
     - A narrow buffer pair may not steer 95% at ss at 0.30 VDD. Scaled from the first buffer, a 3.2 um pair at 265 uA steers 0.87 to 0.92 at 324 mV.
     - high
     - The speed study settles the pair under the steering rule at ss first, and keeps a narrow pair only if it steers.
     - The gate study at tt and ss, where the 3.6 um pairs steer 95% at ss only with the lightest loads, and the buf bench's steering_pct at both corners (98.4% at tt, 95.1% at ss after extraction).
   * - U3
     - A tail-less latch's current moves with its VSS. With the clock's high level made as a drop from VDD, 2 mV of VSS rise and the chain's clock level give 280 to 289 uA against 280.
     - high
     - The clock's high level comes from a diode-connected copy of the clock device on the latch's own VSS, fed from a current that VBN sets. The latch's DC bench runs with VSS raised 2 mV and the clock from a chain.
     - The latch bench runs both DC states also with the latch's VSS raised 2 mV and its clock from a chain of buffers: the core tail falls from 210.0 to 206.3 uA at ss and the steering stays at 98.4% (make signoff at commit 182da99). The tail-less latch was not chosen.
   * - U4
     - VBC had no source or handling in sign-off: no ideal loop in the fixture, no bias declaration, no ports, rated load or benches, and no share of the bias cell's 300 uA.
     - medium
     - VBC is declared open, driven by a second ideal loop, listed in every using cell's ports, given a rated load and benches, and budgeted in the bias cell.
     - Open. Needed only if the chosen latch scheme has a pre-stage with its own bias (todo:cell:satlink_latch_1).
   * - U5
     - The latch candidates were judged at ss only. The wide three-level latch reached 5 GHz at tt but 4.0 to 5.0 at ss, and the tail-less latch the reverse.
     - medium
     - The latch is chosen on both corners, and the tail-less latch's faster ss corner is explained first.
     - Open. Comes with the latch scheme study (todo:cell:satlink_latch_1).
   * - V1
     - The latch study wrote the buffer with its 24 um tail as 2 fingers instead of 14. At the replica's VBN that buffer draws 379.5 uA at tt and 314.8 uA at ss and swings 500.7 and 419.2 mV, so every data and clock chain of the study was stronger than the real buffer.
     - high
     - The study's drawn point takes the buffer's own finger count, and the latch study ran again.
     - tests/test_gate_study.py compares the drawn point with the buffer's circuit. The second run of the latch study (Satlink design notes, section Stacked cells).
   * - V2
     - The latch holding against an opposite D steers 92.9% at ss at the replica's levels, and 94.3% with D from a latch, the clock from a buffer and VSS raised 2 mV, against 95%. The off clock device, at 0.44 V of gate-source voltage at 125 C, leaks 7.6 uA, 3.7% of the tail.
     - high
     - A larger clock swing: the chosen latch has a clock pre-stage with loads of l = 5.5 um.
     - The second run of the latch study: the plain latch steers 93.76% at ss in the hold state, the chosen latch 98.41% at worst. The extracted latch steers 98.4% at worst at ss in its bench (make signoff at commit 182da99).
   * - V3
     - One buffer drives 24 um of clock-pair gate on each net, six times its like load. At that node a 4 GHz clock keeps 168 mV at tt and a 2.5 GHz clock 198 mV at ss. A divider clocked through 24 buffers and loaded by one latch divides at 3.5 GHz but not at 4.0 GHz at tt, and at 2.0 GHz but not at 2.5 GHz at ss. A buffer driving an 8 um data pair takes 33.0 ps at ss against 30.
     - high
     - The chosen latch's pre-stage makes each latch's clock input a 4.02 um pair. Data nets of stacked cells still need drivers sized for their 8 um pairs.
     - Open (todo:case:clock_driver). The review runs on the extracted cells (python -m satlink.studies.latch_review): a buffer driving the latch's data inputs takes 30.4 ps at ss and 26.6 ps at tt, and the inputs load it like 1.59 buffer inputs (Satlink design notes, section satlink_latch_1).
   * - V4
     - At power-up at ss, with the clock from buffers, the divider starts in its balanced state (every output at 915.1 mV), and kicks of up to 0.75 fC die away at 1 and 2 GHz, so it does not divide. A kick of 2.5 fC starts it. With three clock buffers in parallel, or at tt, 25 aC starts it.
     - high
     - The pre-stage's wider clock swing. The drawn latch's divider starts from its balanced state by itself.
     - The review runs on the extracted cells (python -m satlink.studies.latch_review): from the balanced state at both corners the split grows to 130 to 200 mV within two clock periods and the divider divides. The flip-flop and divider cells repeat the case (todo:case:divider_startup).
   * - V5
     - Delays that the plan did not state. D to Q, driven by a buffer and loaded by one latch, takes 60.3 ps at tt and 69.8 ps at ss against 40. The clock to Q takes 86.7 and 91.5 ps against 45, and the same with an ideal clock. A mux of the same sizes takes 41.1 to 42.8 ps at tt and 44.7 to 52.1 ps at ss from data to Y against 40.
     - high
     - None yet. Less capacitance or resistance on the output node, with the delays shown at both corners before a stacked cell is drawn.
     - Open (satlink:spec:latch_delay and satlink:spec:latch_clk_q). The latch bench on the extracted latch gives 70.3 ps from D to Q and 169.7 ps from CLK to Q at ss, and the review runs split the latter into 69.4 ps in the pre-stage and 100.4 ps in the core (Satlink design notes, section satlink_latch_1).
   * - V6
     - The plan's own figures at ss miss the 5 GHz rows of the latch, the flip-flop and the divider, and the plan did not name the miss. With an ideal clock and a latch load the divider passes at 3.5 GHz and fails at 3.75 GHz at ss.
     - high
     - The miss is named in the design notes and in signoff/pending (satlink:spec:latch_fmax), with the figures of the study.
     - satlink:spec:latch_fmax in signoff/pending: 3.09 GHz at ss and 4.24 GHz at tt on the extracted latch (make signoff at commit 182da99).
   * - V7
     - The plan gave the wrong cause for the I (2s - 1) miss. The latch's tail drain sits higher than the buffer's, not lower (431.3 against 399.2 mV at tt, 323.1 against 289.3 mV at ss). The causes are the tail of 13 fingers against the replica's 14 (-5.3% and -4.8% of current) and the wider pair's steering (+2.8% and +7.8%). A series device cannot raise the buffer's tail drain, and one that drops more than 30 mV breaks the buffer's margin at ss (80.1 mV).
     - medium
     - The design notes give the measured causes. The fix is to size each stacked cell's tail for its own drain voltage and steering, which the architecture allows, rather than to move the buffer's tail drain.
     - Open (todo:bias:tail_drain, and satlink:spec:latch_tail_replica with the extracted latch's 0.923 to 0.945 of the replica's current).
   * - V8
     - The fixture's loop, started by a 10 ns VDD ramp with 32 latch tails on VBN, brings VBN within 2% only after 418 ns at ss and 481 ns at tt, against the 200 ns limit of the bias cell, because of its 5 kohm and 100 pF pole.
     - medium
     - The ideal fixture is not the bias cell and its start-up is not a sign-off figure. satlink_bias_1 must meet 200 ns at its rated load, which is now 32 latch tails of about 0.07 pF each.
     - The bias bench's start from a 10 ns VDD ramp at the rated load of 16 latches and 200 um of Metal3: within 2% after 33.5 ns at tt and 69.4 ns at ss (make signoff at commit 63187d3).
   * - Q1
     - CI failed on two cores. ngspice ignores OMP_NUM_THREADS and starts OpenMP threads that spin while they wait, so the two pin-capacitance runs took 56.5 s side by side instead of 0.54 s, and sign-off's arcs and abutment checks took over 900 s. A 600 s guard then killed a valid chain deck of the buffer bench, and sign-off failed.
     - high
     - Every deck sets one thread in its control section, and the ngspice runner refuses a deck without that line. .ci/run and the Makefile export OMP_WAIT_POLICY=passive for the tools that the project does not write. No run has a limit in seconds. Each transient stops after ten time points for each maximum step of its span, and the operating point is bounded by ngspice's own iteration counts. The tap check has no time limit.
     - tests/test_bench_decks.py (every deck writer's text), tests/test_ngspice.py (a deck without the thread line or the count fails before ngspice starts, and a run cut short at its count fails), and .ci/run on a clean clone under taskset -c 0,1, whose stage times are in the Satlink design notes, section CI time.
   * - Q2
     - The tap check passed a cell with no taps. Its verdict took all() over the taps compared, so a cell with no ptap1 and no ntap1 in either netlist matched, and the kit's LVS also matches when both sides lack a tie.
     - high
     - The check counts the ties on both sides. A cell whose layout or schematic holds no ptap1 fails, a cell whose layout draws NWell fails without an ntap1 on both sides, and a tap on one side only fails by name.
     - tests/test_taps.py, which runs the kit's LVS on a copy of the buffer with its ptap1 removed from layout and schematic (the kit says match, the check fails), and kit results with a tap on one side only, a result without the cell and a log without its end line.
   * - Q3
     - Claims that no run showed. The design notes credited VBN to tests that neither printed nor checked it, the fixture claimed a crossover near 1 GHz, the design notes gave a VBN settling time with 32 latch tails, and the tap check claimed a run time of about 10 s.
     - low
     - Each figure is shown by a named test or run, or removed. The fixture's start-up test checks VBN within 1 mV at both corners. The crossover, the settling time and the run time are removed, and the fixture states its pole from its two values.
     - tests/test_fixture.py (VBN of 0.467 V at tt and 0.475 V at ss), and the Satlink README, section Cells, which names the run of every figure of the buffer.
   * - Q4
     - Pin capacitances taken at VBN = 0.60 V, not the bias cell's 0.47 V, read up to 32% high, inside sign-off's factor of 1.35.
     - medium
     - VBN sits at the extracted bias cell's operating point.
     - Row pincap_liberty (5%) and fault pincap_held_vbn.
   * - Q5
     - The README hid that delay figures assume 5 fF a net and that pin capacitances average other inputs' states.
     - low
     - The README states both and limits CML nets to 5 fF.
     - Satlink README, sections Cells and Using Satlink in OpenROAD-flow-scripts.
   * - W1
     - Settling counted from t = 0 passes a cell that has not moved. At ss fmax the 24th buffer shows 0 mV for two periods before the first edge arrives near 1.2 ns, so its chain counts as settled and stops before anything arrives. A divider that settles 2 output periods from t = 0 counts before its clock has crossed 24 buffers.
     - high
     - A chain is judged only from the first crossing of its cell under test, and settles once two successive periods swing within 1 mV. A cell that never crosses has not moved and its frequency fails. A divider counts its 2 settling periods from the first clock crossing at its own CLK pin, in the deck and in the judge.
     - tests/test_measure.py (a waveform that starts flat and moves late, one that never crosses), tests/test_cml_bench.py, and tests/test_divider.py (a clock that starts flat and crosses late). The latch's own bench comes with satlink_latch_1.
   * - W2
     - The budget of each cell kind ignored the inputs and the divider's length. fmax is the least over every input, so AND and XOR need two searches and mux2 three, and a divider deck runs 44 clock periods and its clock chain.
     - high
     - A cell with several inputs searches fully on the input expected to be slowest and confirms each other input with one deck at the result. Each kind's budget is written again from one measured chain deck and one measured divider deck.
     - The budget in the Satlink design notes, section CI time, from a chain deck and a divider deck timed on two cores. Each later cell's issue records its two-core stage time against it.
   * - W3
     - A run that never settles read as a point above fmax. Near fmax at ss the last cell carries a 105 mV near-sine, and with a 10 ps step a 1 mV judge may never fire, so fmax comes out a halving low without a word.
     - high
     - A cell that crosses but has not settled within 12 periods fails the bench with the frequency named. The maximum step is 5 ps.
     - tests/test_measure.py (an output that never settles, one that settles at period 12 and one at 13) and tests/test_cml_bench.py (a chain that never settles fails the bench, naming the frequency).
   * - W4
     - A wrong bracket breaks resolution and independence. With the bracket at 3.66 GHz plus or minus 2.5% and a cell really at 4.03 GHz, two widenings exhaust a fixed count of decks at a 10% bracket. The converter can never be bracketed in a chain of converters.
     - medium
     - The search runs on a fixed grid of 2% steps from the last committed figure, widens geometrically, and splits its bracket in three until the last pass and the first failure are neighbours. It fails at its cap of 20 chains, or at 0.5 or 50 GHz without a bracket, and names the figure it started from. The converter's chain is a CMOS source, the converter and 24 buffers.
     - tests/test_measure.py (the same fmax from a start twice too high, twice too low and exact, a start that exhausts the cap, every point passing and every point failing). The converter's bench comes with satlink_cmos2cml_1.
   * - W5
     - Sequential decks can overload one bias cell. A constraint deck of 18 latches puts about 3.6 pF on VBN, up to 2.2 times the rated load, and the ideal fixture's 100 pF hides that.
     - medium
     - A deck holds one bias cell for every 32 drive-1 tails or fewer, a latch counting as two. Every bench deck is checked for it before it is simulated (satlink.fixture.check_bias), and the crosscheck's longer chains hold 30 buffers, and its dividers' clock chains 28, to stay within one bias cell.
     - tests/test_bench_decks.py counts the tails and bias cells of every deck that the benches and the crosscheck build, and shows 32 tails passing and 33 failing, 16 latches passing and 16 latches with a buffer failing, and a deck without the bias cell failing before ngspice runs.
   * - W6
     - The plan with the latch came to 3372 s on two cores against 3600 s, with the buffer's sign-off stage at 1352 s and its crosscheck at 240 s, so the first release and the second wave could not fit.
     - high
     - KLU in every deck where it converges, one chain a deck stopped a fixed count of periods after settling, a 5 ps step, a search from the committed figure, and a DC chain of 8 cells.
     - .ci/run on a clean clone under taskset -c 0,1, with the stage times and the budget of every cell kind in the Satlink design notes, section CI time.
   * - X1
     - The bias cell regulates its replica's on side to REF, while the architecture and the fixture regulate the difference of both sides. The off side's droop (1.05 mV at tt, 3.92 mV at ss) and the amplifier's systematic offset (-0.36 and +2.39 mV at rn, from the mirror's drains 42 mV apart at ss) leave rp - rn at 99.8% of 0.30 VDD at tt and 98.05% at ss, under the fixture's 1%. Mismatch adds about 8 mV of offset at rn (sigma over 200 samples a corner), 2.3 to 2.5% of the swing, the worst sample at 0.914 of the target at ss. A chain at the replica's scale swings 2.4% low at ss with this VBN.
     - medium
     - No fix yet. Sensing the difference needs a second input pair whose inputs, followers of rp and VDD, sit about 0.8 V below VDD to share the amplifier's range; a 0.3 um by 4 um follower at 5 uA drops 0.89 V at tt and 1.04 V at ss (operating points of that follower alone with the kit's models, at the design stage), so no single follower serves both corners, and a resistive shift adds its current's mismatch to the offset. The error is written down and the chain's swing with this VBN is a sign-off figure.
     - Open (todo:bias:replica_difference, todo:bias:offset). The bias bench's swing row, a DC chain of buffers on the cell's VBN at the rated load: 371.7 mV at tt and 291.7 mV at ss (make signoff at commit 63187d3).
   * - X2
     - The followers' sinks MS1 and MS2 sit below saturation: a drain of 0.304 V against 0.310 V at tt, and 0.276 V against 0.316 V at ss, 77 mV short with REF 50 mV lower.
     - low
     - No fix. Both sinks see equal drains once the loop balances, so their triode operation adds no offset; it lowers the followers' gain to 0.78, which the opened loop's AC run includes. A fix that the reviewer checked, the sinks on a diode of their own, costs 13 uA.
     - The bias_loop bench's phase margin and loop gain at both load ends and corners, and the bias bench's steps of 50 mV on REF in both directions (make signoff at commit 63187d3).
   * - X3
     - On the first extracted layout the loop at one buffer's tail had 49.7 degrees of phase margin at tt and overshot by 20.7% after a 50 mV step on REF, against 10%, while the schematic gave about 63 degrees: the extracted wiring lowers the poles at the followers' outputs and the mirror.
     - high
     - A second capacitor MCB, 46.8 um of sg13_lv_nmos in 26 fingers, fills the rest of the lower row, which brings VBN's capacitance to about 0.95 pF and the one-tail crossover from 113 to 68 MHz at tt.
     - The bias_loop bench: 65.5 degrees at tt and 74.0 degrees at ss at one tail; the bias bench: overshoot 3.65% at tt and 0.01% at ss at one tail (make signoff at commit 63187d3). The fault bias_no_compensation fails the phase margin row.
   * - Y1
     - The bias cell's replica copies the latch's path, which steers about 99%, while the buffer steers less at ss. On the bias cell the buffer's chain settles at 291.8 mV at ss instead of 319.8 mV with its own ideal replica, steers 93.48% against 95, and reaches 3.22 GHz instead of 3.77 GHz. The latch's divider, clocked through buffers, falls from 3.09 to 2.69 GHz at ss.
     - high
     - No fix yet. This is row U1's case, now measured: the buffer's (2s - 1) must come within 2% of the replica's, which the next gate revision takes.
     - Open (satlink:spec:buf_steering, satlink:spec:buf_fmax, satlink:spec:latch_fmax). The buf and latch benches on the extracted bias cell at both corners.
   * - Y2
     - A chain that starts toggling kicks VBN down by about 4 mV, and the loop restores it with a time constant of about 5 ns at tt and 10 ns at ss. A bench that judged the first periods measured the kicked bias. At tt the buffer's chain at 5.38 GHz then differed by 2.56% between its last two stages, and the replica lay 3.8% low at the end of the run, while 60 ns later both were back at their operating point.
     - medium
     - Every transient on the bias cell first runs 30 ns with its source toggling, then judges only the periods after that, and fails unless the replica ends within 0.5% of its state at the operating point, to which the loop returns. A burst after idle still sees the dip, which the block's users should know.
     - tests/test_cml_bench.py and tests/test_latch_bench.py (the warm-up in every chain, transparent and divider deck, crossings during the warm-up ignored, a replica just past 0.5% from its operating point failing in both directions). The buf and latch benches at both corners end within the 0.5%.
   * - Y3
     - The ideal fixture's check that the replica lies within 1% of 0.30 VDD cannot hold the bias cell, which sits at 98.04% at ss and, with its offset under mismatch, 5 to 7% off in some samples. Applied to every run, it would fail the ss benches and drop the mismatch samples whose figures matter most.
     - medium
     - The replica's accuracy is the project row bias_replica (99 to 101% at the rated load), which misses at ss and is pending. The benches fail a run only where the replica lies 20% or more off, a loop that never started or sits at a rail. A first value of 5% failed 11 of the 120 mismatch runs on real offsets, and was widened for that reason.
     - Open (satlink:spec:bias_replica). tests/test_fixture.py holds both checks just inside and just past their limits.
   * - Y4
     - With the gates' VSS 2 mV above the bias cell's, the buffer's tail falls 1.8% and its swing 3.2% at ss (204.7 against 208.5 uA, 282.4 against 291.8 mV). At 5 mV the tail falls 4.5% (199.1 uA) and the swing 8.1% (268.2 mV), almost the whole 5% band of the tail rule, which is why the block keeps VSS within 2 mV.
     - low
     - The 2 mV case is judged by every buffer row, and the 5 mV case is printed apart (swing_vss5_mv, tail_vss5_ua, tail_ratio_vss5).
     - The buf bench at both corners.
   * - Y5
     - The buffer's tail carries 1.0557 of the replica's current at tt, because its 14 fingers sit at a higher drain than the replica's 13 at the latch's drain.
     - medium
     - No fix yet (todo:bias:tail_drain). The latch, whose path the replica copies, now lies within 0.978 to 1.000 at tt and 0.972 to 0.995 at ss.
     - Open (satlink:spec:buf_tail_replica). The buf and latch benches at both corners.
   * - Z1
     - The architecture's cell table names the multiplexer's data inputs A0 and A1 (Y = S ? A1 : A0), while the work order names them A and B (Y = S ? B : A).
     - low
     - The cell takes A and B, as and2 and xor2 name their inputs. The architecture's table still reads A0 and A1.
     - tests/test_mux2_cell.py (ports), and the logic check of satlink_mux2_1 at tt and ss against its Verilog and Liberty function.
   * - Z2
     - A chain through S loses its swing over its last stages near its fmax. At tt the search's last pass on 200 mV alone swung 212.2 mV at 1.67 GHz against 268.1 mV in the stage before, so the bench failed its 1% rule at the reported frequency, and at 1.49 GHz the last two stages still differed by 1.7% with 329 mV.
     - high
     - A frequency passes only where the last cell swings 200 mV in every period and the stage before lies within 1% of it, which keeps the search below every frequency without a fixed point. The crosscheck judges its chains at 0.95 and 1.05 times fmax the same way.
     - tests/test_mux2_bench.py and tests/test_crosscheck_mux2.py; the mux2 bench at tt and ss, 1.43 and 1.22 GHz on S (make signoff at commit 88d4c39).
   * - Z3
     - The fixture's check of a deck's bias counted tails only for the cells in its table and skipped any other cell on VBN, so a deck of multiplexers passed with any count of them on one bias cell.
     - high
     - The multiplexer counts two tails, and a cell on VBN that the table does not know fails the deck.
     - tests/test_fixture.py.
   * - Z4
     - A cell without inputs wrote its pin capacitance file before any run had made build/char, so a clean parallel build failed when the termination came first.
     - medium
     - The writer makes the folder itself.
     - tests/test_pincap.py.
   * - Z5
     - A 24-cell chain of the extracted multiplexer at 1.5 GHz took 320 s at ss on one core with the 30 ns warm-up and each held input through 8 buffers, against the 100 s that the architecture plans for a whole two-level cell at both corners.
     - high
     - Each held input comes through one buffer, the delay chains hold 8 cells with their last two stages checked within 1%, and the multiplexer's chains warm up for 20 ns, where the replica was back within 0.41% of its operating point in a 24-cell chain at ss. The bench is still far over the plan, which is a fault of the plan.
     - Open as a fault of the plan (todo:plan:bench_cost). The CI run of commit 88d4c39 on two cores: the mux2 bench took 1111 s at tt and 1170 s at ss, and CI 2717 s in all (Satlink design notes, section CI time), and the CI run of commit 9e180be: 1562 s and 1542 s, and CI 3838 s, over the limit of 3600 s.
   * - Z6
     - The select's delay, about 150 ps, leaves a 1.5 GHz half period unsettled. At 0.75 GHz the last two stages of an 8-cell chain through S still differed by 1.01% at ss.
     - medium
     - The select delay is taken at 0.5 GHz.
     - The mux2 bench at tt and ss (make signoff at commit 88d4c39).
