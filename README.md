# dapath

dapath checks OpenSTA's timing of IHP SG13G2 paths against ngspice. It characterises sg13g2_stdcell cells at transistor level, writes its own Liberty for them, and (in later steps) builds short register-to-register paths with their wires, times each in OpenSTA and in ngspice, and reports stage by stage where the two disagree. Every number it writes comes from its own ngspice runs or from kit data whose file and line it names. The kit's shipped Liberty tables are a reference to compare with, never an input to a model.

## 1 Design

The flow is a chain of commands of one C++17 binary, `dapath`. Each command reads what the ones before it wrote under `build/` and can be run alone.

| command | state | reads | writes |
|---|---|---|---|
| `dapath corners` | built | the six kit Liberty headers, `cornerMOSlv.lib` | `build/corners/pairing.csv`, `idsat.csv` |
| `dapath calibrate` | built | pairing, kit cell netlist, calibration chains, pin capacitance of record | `build/calibrate/` stage errors, ranking and choice; with `--record`, `lib/input_model.toml` and `signoff/input_model.toml` |
| `dapath characterise` | built | pairing, `lib/input_model.toml`, kit cell netlist, kit arc lists and index grids, cell LEF | `build/lib/CORNER/*.lib`, one file a cell in `cells/` |
| `dapath place` | built, in CI | own design and SDC, kit LEFs, written Liberty | `build/place/layer_rc.csv`, mapped and placed netlist, DEF, placement SPEF, timing report |
| `dapath paths` | built, in CI | placed design, placement SPEF, written Liberty, `lib/input_model.toml` | `build/paths/CORNER/` path list, `stages.csv` with OpenSTA and ngspice arrivals, `selection.txt`; with `--through CELL`, `build/paths_through_CELL/CORNER/` |
| `dapath wireloads` | not built | placement SPEF, gcd nets | wire-load Liberty |
| `dapath correlate` | column D built, in CI | placement, `build/paths/CORNER/`, written Liberty | `build/paths/CORNER/column_d/` arrivals, stages, findings, per-path SDF |

`dapath run` runs the built commands in order with `dapath.toml`. The parts not built yet stand on `signoff/pending`.

### 1.1 Corner pairing

`dapath corners` takes the process word, supply and temperature from each kit Liberty name, checks them against the header, and pairs typ, slow and fast with the device sections `mos_tt`, `mos_ss` and `mos_ff`. One ngspice session then measures IDSAT of `sg13_lv_nmos` and `sg13_lv_pmos` (W = 1 um, L = 0.13 um) under every section at every corner's supply and temperature. A corner is confirmed when its section gives the extreme current that its word claims for both devices, and when the corners of each supply family are ordered slow, typical, fast. The command exits 1 when a corner is unconfirmed.

### 1.2 Deck engine

`dapath characterise` splits the work into shards of one cell, one related pin and one corner, each run by a worker with its own run folder under `build/runs/characterise/` and one single-threaded ngspice process in pipe mode. A session loads `mos_tt` once and switches corner with `alterparam` on every section parameter and `vdd`, then `reset`, then `option temp`. Slews and loads change by `alter` inside the corner. Every result line repeats v(VDD) and the temperature in force, and a line whose values differ from the corner's is refused. Decks are rendered from the templates in `decks/`, whose `{{FIELD}}` placeholders are all filled by one function. The rendered deck in a run folder runs in ngspice as it is (with `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside it). Every command sent is kept in `session.ctl`, a script (`*ng_script`) that `source session.ctl` runs again against the loaded deck. Such a replay of an sg13g2_inv_1 shard at typ_1p20V_25C gave every result line at 27 C instead of 25 C, because `option temp` after `reset` did not take in the script as it does in the pipe session, so its lines are refused by the readers as off the corner.

Each table starts on the kit table's own index. Every point is two transients, one for each edge of a straight ramp whose 20 to 80% time equals the index slew, driven into the related pin. Each transient starts from the DC operating point of the input level before its edge. The nodes between stacked devices of a held state drift for microseconds, so an edge run straight after the other one would draw a charge that depends on the time between them (sg13g2_nor3_2 A with B and C low at slow_1p08V_125C). The maximum step is one tenth of the shortest of the ramp and the two output transitions expected from the nearest point already measured (a short first run gives the first), and at most one twentieth of the shorter expected delay, counted as 40 ps where it is shorter. The delay term was added because a221oi_1 C1 at 2.2 ns and 3.8 fF, with a 29 ps step, moved its delay by 0.6% when the step was halved. Every tenth point of a session runs again at half the step and must agree within 0.5% or 0.2 ps. A transient that ngspice stops early (a221oi_1 C1 at fast_1p65V_m40C stopped at a ramp corner with "timestep too small") leaves a value missing from its result line, and it runs once more at 0.7 times the step. A second stop fails the point. The centre of every grid cell is a probe. Where bilinear interpolation misses a probe by more than half of 5% or 2 ps in a timing table, an index value is added on the axis that bends, up to 13 an axis, and a table whose probe still misses by the whole bound at that count is left out. The power tables refine a grid of their own from the kit's index in the same way, on the cycle energy of each power group (its `rise_power` plus `fall_power`) at half of 5% with no absolute floor, so that a bend of the energy takes no axis value that a timing table needs. Half the bound is used because the centre sees the mean of a cell's two edges, and the worse edge can miss by twice as much (mux2_2 A0 `rise_transition` at 0.48 ns and 3.5 fF missed an unseen point by 1.08 times the bound when cells were split at the whole bound). Five unseen points per arc, drawn from a fixed seed off the grid and one in the last interval, then judge all four timing tables of the arc at the whole bound, and five more, off the power grid, judge the cycle energy of its power group at 5%. A cell with a failed point or a missed bound is left out of that corner's library and listed with its measured error.

The arcs are the kit's, with their `when` and `timing_sense`. A shard simulates, at every point, every side state under which its related pin switches the output, counted from the cell's function (21 states for a221oi_1 over its five pins, 9 of them for C1, of which the kit's conditional arcs name 5). A conditional arc takes the state that its `when` fixes, and an arc without `when` takes, table by table, the slowest of its states. The internal_power group without `when` holds, entry by entry, the mean of its states' energies, so its `rise_power` plus `fall_power` is the mean cycle energy of its states at and between grid points. At the five unseen points of the power grid of every arc, that sum lies within 2.28% of the mean of the cycles that the shard measured for the states there, at every corner (run `20261221T211711Z-c57e991`). The edges of a non-unate arc (xor2_1, the S pin of mux2_2) follow the function at each state, and its positive and negative unate conditional arcs are written as the kit writes them. A `when` that no state satisfies, or a kit sense that the function contradicts, fails the shard.

Pin capacitance is the input source's charge over the swing. Leakage is the power that every source delivers, VDD and the inputs held high, at every state the kit lists, since gate leakage fed from an input is a third of sg13g2_nand2_1's leakage with both inputs high. A kit state that covers several input assignments (nor3_2 `B&C`) takes their mean, and the cell's leakage is the mean over all assignments. Internal energy is the supply energy of each edge over its window less leakage and, where the output rises, the charge that the load takes from VDD (C VDD times the swing reached). The deck integrates VDD's current into a 1 nF capacitor, so the charge is taken with the transient's own integration rule and does not move with the step as a trapezoid over the saved current points does. At sg13g2_mux2_2 S with A0 high at typ_1p20V_25C, 0.2517 ns and 0.42 pF, the shard's step of 32.5 ps and a quarter of it give both edges within 0.12% (test `Figures.SupplyChargeHoldsAcrossTheStep`). The leakage is VDD's current at the operating point of the input level before the edge until the input crosses its threshold, and of the level after it from there to the window's end. The window ends when the output has settled, twice the delay and four output transitions after the input edge plus 20 ps. The charge that the n-well junctions of a stack node draw later, while the node falls toward its operating point over microseconds, is not counted. For sg13g2_nor3_2 A with B and C low at slow_1p08V_125C, 0.028 ns and 2.2 fF, 10 ns of settling adds 0.43 fJ to a cycle of 13.94 fJ, and the table holds 13.989 fJ against 13.935 fJ in a direct deck with the same window rule (test `Figures.Nor3CycleBetweenGridPointsAtSlow`). The sum over one input cycle agrees with a plain ngspice deck, but the split between the edges differs from the kit's, because the gate charge of the p-channel device flows back into VDD while the input rises. The edge with the falling output can therefore draw a negative energy, and `fall_power` is negative in 105 of the 143 entries of sg13g2_inv_1 at typ_1p20V_25C and in part of sg13g2_nand2_1 at every corner.

sg13g2_dfrbp_1 has shards of its own kinds: one for the CLK arcs and one for the RESET_B arcs, one for each constraint group of the kit, one for the pin power of CLK, D and RESET_B, and one for leakage (arcs in `src/characterise/sequential.cpp`, constraints in `constraint.cpp`, pin power and leakage in `flop_power.cpp`, and the deck, held states and transient runs in `flop_runs.cpp` beside them, deck `decks/flop.sp`). The rising_edge arcs take both data values on the kit grid with the same refinement, unseen points and halving check as a combinational arc, and clear and preset take the slowest of the four CLK and D side states. A constraint is found by bisection of the offset between the constrained and the related edge. A probe passes when Q ends at the value it must store and, where the related edge moves Q, when its CLK-to-Q delay is at most 10% over a reference taken with the edges 1.5 ns apart. The far edge has settled before the delay's own edge moves, so the reference runs once a side state and related slew, with the constrained edge at the kit's least slew; a pulse width's reference runs at its own slew. The safe end of the window runs first and then the unsafe one, and a window that does not bracket the answer fails the point. The search halves the window until it is an eighth of the bound (the larger of 5% and 2 ps) at its safe end, so 0.25 ps where the bound is its 2 ps floor and wider above 40 ps. A point of the kit's grid searches 250 ps either side of a neighbouring answer, or the whole window where there is none. The neighbouring answer is the point before in the row, else a straight line through the two points before in the column, else, for a second side state of a pulse width, the first side state's answer at the same point. A pulse width takes no other slew's answer, because its least width follows its own edge, which grows by more than 250 ps between kit slews. A pulse width is searched from every side state in which the pulse changes Q, and the largest is written. A pulse whose second edge starts before the first has finished holds the level reached, as signoff builds it, and a pulse that never reaches the input threshold fails its probe.

Each constraint table refines its own index from the kit's as the delay tables do. Where a cell's centre misses the mean of its corners by more than half the bound, a value is added on the axis whose edge midpoint bends more, up to 13 values an axis; a pulse width's table has one axis and splits along it alone. Every point searched whole off the grid that refinement leaves, such as an edge midpoint, must then lie within half the bound of the table too, or the table takes that point's slew on the axis where it is off the grid and refinement runs on. A point between values already found searches 1.5 bounds either side of the value that bilinear interpolation of the points around it gives, and the window moves outward, each time by twice its width and at most six times, while it does not bracket. In a table of one side state, a cell's centre first takes two probes, at its corners' mean less and plus half the bound of the least value between them. When the first fails and the second passes, the centre lies within and its search stops there; it is searched on if a later split needs its value. Five unseen points a table, from a fixed seed and the first in the last interval of both axes, are then searched whole and judged at 5% or 2 ps. A miss there, a centre that still misses with 13 values, or a table of one point fails the corner. In run `20261222T031203Z-55bcced` the kit's 4 values an axis grew to 4 to 12 in the tables of two axes (11 by 11 for the hold of D falling at typ_1p20V_25C) and to 4 to 9 in the pulse widths' tables, and the worst unseen point of any constraint lies at 0.78 of its bound (the RESET_B low width at 0.1829 ns, 3.90% over, at typ_1p50V_25C and at fast_1p32V_m40C). At typ_1p20V_25C, with D at 0.3 ns and CLK at 0.0186 ns, the table gives a hold of -121.48 ps for D rising and -117.03 ps for D falling against -121.85 and -117.74 ps from a search at that point, and the CLK low width at 0.3 ns is 294.41 ps against 292.97 ps (tests `FlopBetweenGridPoints.*`). Every tenth answer runs again at half the step, and Q must store the same value with a delay within 0.5% or 0.2 ps. Where it stores the other value, or there is no delay to judge (removal), the pass/fail edge itself is found again at both steps, to an eighth of that bound, and the two edges must lie within it. An edge that moves to the safe side at half the step leaves the answer's probe passing and is not judged: a hold at fast_1p65V_m40C (D rising at 2.1963 ns, CLK at 0.0186 ns) found its edge 0.68 ps earlier at half of a 3.83 ps step, 1.37 of the halving bound, and `signoff/pending` lists it. Leakage is an operating point at each state the kit lists, held by nodesets taken from the state reached.

Every measured transient starts from a held state. Each state is reached once a shard, by a sequence of input edges from the cleared flop, and the voltages of the cell's 15 internal nodes at its end are kept. Before each later transient from that state, `alter` sets a source per node to its voltage and closes a switch from the source to the node for the operating point, and the switches open at 1.5 ps. The clamps are needed because the nodes between stacked devices float in a held state and keep the charge of the last edges (0.79 V where the operating point gives 1.03 V, typ_1p20V_25C), and a start from nodesets alone moved a hold time by 10 ps (test `FlopSecondSimulation.HoldStoresFivePicosecondsOverAndFailsThirtyPercentShort`, -165.21 against -154.71 ps). Sources and switches are used rather than parameters, because a parameter takes a `reset`, which cost 0.15 s a transient. Each side state of an arc point is then a transient of its own, with its edge after 100 ps of quiet for the leakage mean, and its window ends at the later of the input edge's end and one delay and four output slews past the input threshold. A constraint probe starts its edges 10 ps after the operating point and ends its settle time after the later input threshold, where it ended it after the later edge's end before.

The flop's arcs take a third of each input edge as their step limit, not the tenth that a combinational arc takes, and the output-slew and delay terms of a combinational arc. Constraint probes take a sixth of each input edge and of the least kit slew's edge (18.6 ps, so 5.17 ps), which the edges that set the state needed when they ran in the same transient. A search resolves a race between two edges to an eighth of its bound, a quarter of a picosecond at the 2 ps floor, and probes at a third of the edge were not fine enough for that: a hold at typ_1p50V_25C (D at 0.0186 ns, CLK at 1.8852 ns) found its pass/fail edge at 3.69 ps with a third of the edge (10.3 ps) and at 3.14 ps with half of that, and its answer's delay moved by 0.56% at half the step. With a sixth that delay moved by 0.13%. Without the least kit slew's edge, push-out probes at a twentieth of the reference delay moved the flop's constraints by up to 4.0 ps at slow_1p08V_125C (development run `20261221T032925Z-9154cd3`), and at a tenth of it, in a development run of commit f41c801, the halving check failed on setup, recovery and a RESET_B pulse width. The third of the input edge took the flop from 5,228 to 2,953 core-seconds at typ_1p20V_25C, with delays and slews within 0.18% and constraints within 2.2 ps, when it replaced the tenth (development runs `20261220T113332Z-a00d5d4` and `20261220T115124Z-a00d5d4-dirty`).

The library of record of run `20261222T031203Z-55bcced` was made with this method (section 1.4). At typ_1p20V_25C the flop took 8,496 transients and 2,674 core-seconds there on 8 workers. Its constraint shards took 7,272 transients and 2,394 core-seconds of that, against 1,664 transients and 599 core-seconds on the kit's index with probes at a third of the edge in record run `20261221T155829Z-83677ba` on 6 workers. Each shard kind's share, step limit and set-up time is in `reports/characterisation.md` section 3.1. The 1,200 core-seconds asked for are not reached, and `signoff/pending` says so. Every table and pin attribute of the flop other than its constraint tables equals that of run `20261221T211711Z-c57e991` at all six corners, and the seven combinational cells differ from that run only in the run's name. `reports/flop_moves.md` gives the moves of the flop's tables when its transients first started from held states, between runs `20261220T182709Z-cb28f4e` and `20261221T034449Z-fd6401c` at typ_1p20V_25C and slow_1p08V_125C: every delay and slew moved by at most 0.29% and every constraint by at most 1.01 ps, and internal energy by up to 14 times (Q `fall_power` of a CLK edge at 2.5 ns and 0.3 pF, slow_1p08V_125C, from 0.0015 to 0.0214 pJ), because the leakage taken off over an edge's window had come from the supply current of the old edge sequences (1 to 180 nA at typ_1p20V_25C in CI sample run `20261221T010610Z-7609812`) rather than from a quiet held state (0.17 to 0.38 nA).

### 1.3 Calibration

NLDM holds one input waveform and one capacitance per pin and edge, so the two are chosen together by measured stage error. `dapath calibrate` runs the calibration set of `tests/cases/calibration/` at every corner. The set holds the project's own chains of kit cells with lumped net capacitances, a fanout-of-4 net, a 50 um Metal2 net whose capacitance per um is read from the technology LEF, and an sg13g2_inv_1 at its top load index. Each chain is simulated whole in one ngspice session. Each judged stage is then simulated alone as OpenSTA with exact tables would see it: driven by its propagated slew with the candidate waveform into its lumped load, the wire plus the candidate's pin capacitance.

Nine pairs are judged. The three waveforms are the straight ramp, the normalised output of the chain's sg13g2_inv_1 fanout-of-4 net, and the mean normalised shape of every judged net. Both shapes are the running maximum of the averaged rising and falling nets, resampled at fixed shares and averaged over the six corners, and that one list is judged at every corner. The three capacitances are charge over swing from the library of record, the capacitor that gives an sg13g2_inv_1 driver at 0.0966 ns the same delay as the real pin (found by bisection), and the mean of that and the capacitor that gives the same output slew.

The choice rule is the following. Each stage error is divided by its allowance, the larger of 10% of the stage's chain delay and 2 ps. The pair with the smallest worst ratio over the set and the six corners is chosen, and the largest whole-chain error breaks a tie. A pair with any failed chain, stage or corner is listed as failed and never ranked. `dapath calibrate --record` writes the chosen pair to `lib/input_model.toml` (waveform list, capacitance definition, run name) and the signoff include `signoff/input_model.toml`, each beside the old file and then renamed over it, and refuses a run with a failure or without all six corners.

In run `20261220T043945Z-a9924e7` the straight ramp with charge over swing ranks first, with a worst stage 1.89 times its allowance (chain_fanout's fanout-of-4 inverter at slow_1p08V_125C, +18.9%) and chain errors within 8.4%. Next are the fanout-of-4 shape with the delay-equivalent capacitance (2.05), which has the lower median stage error (4.85% against 7.10% at typ_1p20V_25C) but misses the inverter after the fanout-of-4 net by up to -21%, and the chains' own shape with the delay-equivalent capacitance (2.66). No pair holds every stage within its allowance. The chosen pair holds the inverter at the top load index at every corner, and its 32 misses (the fanout-of-4 net and its neighbours, the buf_8 stages and the first inverter of chain_seven at two corners) are listed in `reports/calibration.md` with their measured errors. The pair is the one in force before calibration, so the deck engine is unchanged and drives the two-point ramp that the written 21-point straight line describes.

The library of record was then made again from the committed model, in run `20261220T044139Z-987bdc7` (61,806 transients, 20,717 core-seconds, 60 min on 6 workers). Its tables equal those of run `20261220T003139Z-9f428b8` that it replaced, its header now holds the waveform, and signoff's median error against the kit per corner is unchanged, from 2.69% (slow_1p35V_125C) to 3.49% (fast_1p32V_m40C).

The library of record with all eight cells was made in run `20261220T121134Z-b686a5f` (75,193 transients, 34,894 core-seconds, 109 min on 6 workers), after the flop's step limit changed (section 1.2). Its seven combinational cells differ from run `20261220T044139Z-987bdc7` only in the run named in the header and `comment`, and signoff passes its `liberty`, `rebuilt`, `logic`, `reference` and `arcs` checks (2,479 items, the flop's constraints among them).

The library of record was written again in run `20261220T182709Z-cb28f4e` (75,193 transients, 36,722 core-seconds, 106 min on 6 workers), after the writer put each pin pair's arc without `when` after its conditional arcs (section 1.9). Every one of its 54 files holds the lines of run `20261220T121134Z-b686a5f` in another order, apart from the run's name.

`dapath characterise` reads `lib/input_model.toml`, stops before writing any shard when the file is missing or unreadable, and refuses a capacitance definition other than charge over swing, which is the only one its decks measure. Every shard carries the model's run and, for a waveform that is not straight, its points. The Liberty header holds the waveform as a `normalized_driver_waveform` group named `dapath_input` on the corner's slew index, and each input pin names it for both edges. OpenSTA 3.1.0 reads that group and applies it only where it writes SPICE (`write_path_spice`), never in its NLDM delays. signoff's direct runs take the same edge from `[models] waveform` of the generated include, and a unit test checks that the include holds exactly the committed model's waveform. As a second calculation, OpenSTA times chain_seven at typ_1p20V_25C on the library of record within 2.1% of the emulated delay of every stage and edge (test `EmulateSta.SevenStagesAtTypicalAgainstOpenSta`).

The run took 120 s on 6 workers and 605 core-seconds (`/usr/bin/time`). Its 2,394 transients, counted from the commands sent to ngspice, include 782 of the delay- and slew-equivalent capacitance searches. `dapath calibrate` now writes these counts into section 5 of its report. In CI the searches run in `EquivalentCapacitance.InverterPinAtTypicalAgainstASecondRun` (6.9 s) and in the shape phase of two calibrate command tests on two chains at typ_1p20V_25C (44 and 47 s each, searches and chains together), measured in the CI run of commit 31622d0 on 2 cores, whose whole `.ci/run` took 1,596 s.

### 1.4 Library of record

`lib/CORNER/` holds the committed library, one file a corner and one file a cell in `lib/CORNER/cells/`. It is made by `dapath run --record`, and its `comment` attribute names the run. CI rebuilds a fixed sample, listed under `[sample]` in `dapath.toml`, and signoff's `rebuilt` check compares it with the committed cell files. A path timed in OpenSTA with this library agrees with its deck as section 1.9 gives only when it is set up as column D sets it up: each side input's level is a case setting, every arc from a side input to its stage's output is disabled, and so is every arc of the path's pin pair whose `when` the side levels rule out, with the arc without `when` where a conditional arc holds (`tcl/side_states.tcl`), because OpenSTA otherwise hands the next stage the output slew of the slowest arc of the pin pair. The sample is sg13g2_inv_1, sg13g2_nand2_1, sg13g2_buf_8 and sg13g2_dfrbp_1 at typ_1p20V_25C, and sg13g2_inv_1 and sg13g2_nand2_1 at the other five corners. The other four combinational cells were left out at typ_1p20V_25C when the flop's sample took 2,822 core-seconds in the CI run of commit b686a5f, whose whole run took 55 minutes on 2 cores. signoff's `arcs` check still simulates every cell's committed tables afresh at every corner, and the path decks run the central cells in CI.

The whole `.ci/run` of commit 0c06cda took 2,102 s (35.0 minutes) on a fresh clone with an empty HOME under `taskset -c 0,1`, with the ccache folder emptied first and the rest of the machine idle, and ended in `SIGNOFF PASS`. The flop at typ_1p20V_25C took 2,294 core-seconds of its sample (CI sample run `20261222T043439Z-0c06cda`), with its constraint tables on indexes of their own (section 1.2). Its steps are given below, beside those of commit 4e33e08 (2,945 s), whose flop took 1,458 core-seconds on the kit's index and which ran while a record run used six workers of the machine for its first 40 minutes.

| step | 0c06cda (s) | 4e33e08 (s) |
|---|---:|---:|
| `scripts/setup`, Debian packages present, the Release build through an empty cache | 219 | 591 |
| unit tests under `ctest -j 2` (685 against 633) | 203 | 343 |
| `dapath corners` | 0 | 1 |
| `dapath characterise --sample`, 2 workers | 1,358 | 1,161 |
| `dapath place`, six corners | 4 | 9 |
| `dapath paths`, 60 decks | 125 | 366 |
| `dapath correlate`, six corners | 4 | 9 |
| `signoff run`, the rest (`arcs` 122 s against 324 s, five faults 65 s against 139 s) | 189 | 465 |

The whole run is below the 45 minutes within which sg13g2_nor3_2, sg13g2_xor2_1 and sg13g2_mux2_2 were to come back into the sample at typ_1p20V_25C. Those three took 476 core-seconds in record run `20261222T031203Z-55bcced`, about 240 s more on 2 workers. They are not in the sample yet, and `plan:sample:typ_cells` stands.

`--record` refuses a configuration, before any simulation, and a finished run that do not cover every cell of `[library]` in `signoff/dapath.toml` at all six corners, unless `signoff/pending` stands for the cell. A cell left out by a missed bound counts as covered, because its pending row names it. Only the files that name the run of `build/lib/summary.json` are copied, with `lib/input_model.toml` when its run is the one the summary names, into `lib.new/`, which replaces `lib/` by rename once the copy is complete, so a failed copy leaves the old library whole. `characterise` replaces each corner folder under `build/lib/` the same way. A run at an unconfirmed corner is never recorded, and its Liberty carries `pairing unconfirmed` in its `comment` and banner, as its summary rows do in the `pairing` column.

The library of record is that of run `20261222T031203Z-55bcced` (187,519 transients, 26,895 core-seconds, 69 minutes on 8 workers, 48 of them held to six cores while CI steps ran on the other two). Its flop's constraint tables stand on indexes of their own and are judged at unseen points (section 1.2). Every other table equals that of run `20261221T211711Z-c57e991`, whose combinational points ran as two transients each, from the DC point of each input level, with VDD's charge from the deck's integrator and power tables on grids of their own (section 1.2). The cycle of every power group lies within 2.28% of the shard's own cycles at the unseen points of its power grid (the largest sg13g2_a221oi_1 A2->Y when (A1 * !B1 * B2 * !C1) at 0.4851 ns, 0.05929 pF at fast_1p65V_m40C), and the direct decks of section 1.2 agree within 0.4% (tests `Figures.*Cycle*`).

Delays are kept as measured, negative ones included. A negative delay occurs where a large input slew meets a small load and a strong output stage, so the output crosses its 50% level before the slow input reaches its own, as for sg13g2_nand2_1 A to Y `cell_rise` at fast_1p65V_m40C with 2.5074 ns and 0.001 pF (-11.2 ps).

### 1.5 Coverage

The table below gives what the library of record holds, from run `20261222T031203Z-55bcced`, and signoff's checks of that library. Both error columns are the worst over all arcs, tables and corners of the cell at the five unseen points per arc, and for the flop also at the five unseen points of each constraint table. The first is the largest percent error, signed as table less ngspice, and the second the largest ratio of an error to its bound, the larger of 5% and 2 ps. A percent above 5 can sit inside the bound where the value is below 40 ps. The median error of delays and slews against the kit's tables, judged by signoff per corner over every cell, lies between 2.62% (slow_1p35V_125C) and 3.29% (fast_1p32V_m40C), with the bound at 25%, in the CI run of commit 0c06cda. The flop's constraints differ from the kit's by a median of 6.1% to 9.3% a corner, which signoff reports and does not judge, because the definitions differ.

| cell | arc type | corners | worst unseen-point error | worst error over its bound |
|---|---|---|---|---|
| sg13g2_inv_1 | combinational, negative unate | 6 | -2.17% (fast_1p32V_m40C) | 0.43 (fast_1p32V_m40C) |
| sg13g2_nand2_1 | combinational, negative unate, per side state | 6 | -2.26% (typ_1p20V_25C) | 0.45 (typ_1p20V_25C) |
| sg13g2_buf_8 | combinational, positive unate | 6 | -1.80% (slow_1p08V_125C) | 0.36 (slow_1p08V_125C) |
| sg13g2_nor3_2 | combinational, negative unate, per side state | 6 | +3.04% (slow_1p35V_125C) | 0.44 (fast_1p65V_m40C) |
| sg13g2_a221oi_1 | combinational, negative unate, conditional | 6 | -19.34% (fast_1p65V_m40C, C1 `cell_fall` of 3.7 ps) | 0.45 (slow_1p35V_125C) |
| sg13g2_xor2_1 | combinational, non-unate, conditional positive and negative unate | 6 | +3.16% (fast_1p65V_m40C) | 0.47 (typ_1p50V_25C) |
| sg13g2_mux2_2 | combinational, positive unate, and non-unate S with conditional arcs | 6 | -2.07% (fast_1p65V_m40C) | 0.41 (fast_1p65V_m40C) |
| sg13g2_dfrbp_1 | rising_edge CLK to Q and Q_N, clear and preset from RESET_B, setup, hold, recovery, removal, min_pulse_width | 6 | +17.10% (fast_1p32V_m40C, D `setup_rising` `rise_constraint` of -1.8 ps) | 0.78 (typ_1p50V_25C and fast_1p32V_m40C, RESET_B low width) |

The flop's constraint tables (setup, hold, recovery, removal and the pulse widths) are found by the bisection of section 1.2 on indexes of their own and judged at their unseen points, and signoff re-simulates them roughly. The per-corner figures and costs are in `reports/characterisation.md`.

### 1.6 Placement

`dapath place` reads every routing and cut layer of the kit's technology LEF (`sg13g2_tech.lef`) and writes `build/place/layer_rc.csv`, which gives each value with the file and line it came from, and the OpenROAD commands that set it (`set_layer_rc`, `set_wire_rc` on Metal2 and Metal3). Resistance per um is `RESISTANCE RPERSQ / WIDTH` and capacitance per um is `CAPACITANCE CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE`, both at the layer's default width, so Metal2 gives 0.515 ohm/um and 0.09302 fF/um. `reports/layer_rc.md` sets these beside the values of the ORFS ihp-sg13g2 platform, which are up to ten times higher in resistance and about twice in capacitance on Metal2 to Metal4, and changes neither.

For each corner whose library holds all eight cells, the command maps the project's path design (`designs/`) with Yosys (`tcl/map.tcl`, `dfflibmap` and `abc -liberty` on the written Liberty), proves the mapped netlist equivalent to the RTL (`tcl/equiv.tcl`), places it with OpenROAD in one thread (`tcl/place.tcl`, fixed utilisation, `repair_design` with sg13g2_buf_8 as the only buffer) and writes the placed netlist, DEF and placement SPEF. OpenSTA then reads them with the same Liberty (`tcl/timing.tcl`) and a warning fails the command, as do a mapping that leaves a cell outside the library, an equivalence that is not proven and a central cell on fewer than two register-to-register paths. Each corner's results are written beside the old ones and renamed into place when complete. The layer RC files are written first as `layer_rc.csv.new` and `layer_rc.tcl.new`, which the corners read, and are renamed over the old ones once the first corner's results are in place, so a run in which no corner succeeds leaves the old layer RC files and corner folders as they were. The placers of this OpenROAD take no seed, and two runs give the same SPEF byte for byte (test `Placement.TwoRunsGiveTheSameSpef`). CI runs the command on the library of record at all six corners, and `scripts/test` prints its time (9 s on 2 cores in the CI of commit cdd3bc6).

### 1.7 Net model

The path decks of `dapath paths` take every net of a path from the placement SPEF as a tree of pi segments (`src/paths/net_model.cpp`). The SPEF reader converts the file's units to farads and ohms and names the file and line of a missing `*C_UNIT` or `*R_UNIT`, an unknown unit word, a garbled value, a net without `*END` and a net given twice. Every reader of the project takes a number by one decimal rule (an optional sign, digits with an optional point and an optional exponent), so blanks, hex floats such as `0x1p-12`, inf, nan and a value outside the range of a double are garbled values. The tree is rooted at the net's driver, an output pin or an input port. A branch is the run of wire between the driver, a load pin and a node with more than two neighbours, and it is cut into ceil(length / 10 um) pi segments. A wire's length is its resistance over the 0.515 ohm/um that Metal2 and Metal3 share, and a technology whose two layers differ is refused. The 20 ohm vias to the pins stay lumped, and the 1e-6 kohm resistors that OpenROAD writes from a node to itself are dropped.

The placement SPEF lumps half of every wire at each of its ends, so each wire's capacitance is solved from the leaves of the tree and then scaled to keep the net's total. On the typ_1p20V_25C placement this gives between 0.0919 and 0.0931 fF/um on every branch of at least 1 um, which brackets Metal3's 0.0920 and Metal2's 0.0930 fF/um. The model is written as ngspice elements and as a SPEF in fF and ohm. For net a[0], the written total, the sum of the model's capacitors and OpenSTA's `report_net` agree within the SPEF's rounding, and the AC current of the ngspice elements gives the same total within 1e-5 (tests `SpefWriter.OpenStaReadsTheModelOfNetAZero` and `SpiceNet.NgspiceSeesTheTotalCapacitance`).

### 1.8 Path decks

`dapath paths` works on each corner's placement from `dapath place`. OpenSTA reads the placed netlist, the corner's Liberty and the placement SPEF, and `tcl/paths.tcl` lists every register-to-register path through the six central combinational cells point by point, with pin, edge, arrival and slew. Each cell is searched once with the launching Q rising and once with it falling, because `-unique_paths_to_endpoint` keeps only the worse Q edge of each pin list. A path is kept when sg13g2_dfrbp_1 launches and captures it and none of its nets reaches a side input of a cell on the same path. From these, at most 12 paths are listed so that each central cell lies on two of them, one launched by a rising Q and one by a falling Q. A cell that no kept path reaches with one of the two edges takes two paths of the other, and the command's summary and `cover.csv` name the edge that the logic leaves out. Each step takes the path that covers most of what is still needed (a cell with its Q edge), then the later arrival, then the smaller pin list, so the list does not depend on the order OpenSTA gives. In the CI run of commit 8590344 (`dapath paths` run `20261221T004454Z-8590344`) ten paths cover both edges of every central cell at every corner, and sg13g2_buf_8 drives a falling output on paths 1 and 5.

Every stage after the launching flop is sensitised from the corner's Liberty (`src/paths/sensitise.cpp`). When exactly one arc of the pin pair with the path's edges has a `when` that fixes every side input, its levels are taken. Otherwise the slowest sensitising state at the stage's own slew and load is taken, by the `cell_rise` or `cell_fall` table of the arc whose `when` names the state, or of the arc without `when`. States that the Liberty cannot tell apart are taken in ascending binary order of the side pins, and the reason says so. Each choice is checked by evaluating the cell's function before and after the input edge, and a stage whose output would not switch the way the path says is refused by name, which fails the command.

Each path becomes one deck (`decks/path.sp`) of the kit's transistor netlists. Side inputs are tied to the rails. Every other pin on a path net is its real cell with its other inputs low and RESET_B high, the capturing flop included, and every path net is its pi chain from section 1.7.

The launching flop is cleared by RESET_B and clocked twice by the input model's waveform at a 100 ps clock slew, and D changes between the two edges so that the second edge launches the path's first edge. The deck runs as two transients in one session. The history run holds the clear, the first clock edge and the time after it, and ends 0.1 ns before D changes. Each node it solves (the path nets and every node of each cell, 70 to 121 in the decks of the listed paths) is then fixed at its last value by an `.ic`, which the deck parameter `hold` switches on, and the launching run starts from that state with its own time. The edges start at the following times.

| edge | history run | launching run |
|---|---|---|
| RESET_B rises | 0.1 ns | high |
| first clock edge rises | 0.9 ns | |
| clock falls | 1.4 ns | low until the launching edge |
| D takes the launching value | | 0.1 ns |
| launching clock edge rises | | 0.8 ns |

The history run ends at 0.9 ns plus the gap less 0.8 ns, where the gap runs from the first clock edge to the launching edge. On a path launched by a falling Q, the first edge sends the opposite of every listed edge down the path. The gap is therefore twice OpenSTA's arrival at the capturing D plus four of the path's largest slews, in which that edge settles, plus a quiet time of 10 us. The quiet time is needed because that edge leaves stack nodes floating (the two nodes below the A1 and A2 pull-ups of sg13g2_a221oi_1), and these leak to their DC level over about 1 us at slow_1p08V_125C and 20 us at fast_1p32V_m40C. It was chosen so that doubling it moves no arrival by more than 0.2 ps, and at 10 us doubling moved none by more than 0.04 ps at any corner (`reports/paths.md`, section 2). A quiet time below 10 us is refused wherever it is given, and so is a path without a positive last arrival and positive slews, from which no gap can be derived. The history run takes steps of at most its length over 200, so its length costs few steps. Against one continuous transient with no quiet time and with 4 ns of it, the handover moved no arrival of path 7 at slow_1p08V_125C by more than 0.04 ps.

Arrival and slew are measured at every path pin with the header thresholds, from the launching clock edge at its input threshold. The launching run's step limit is that of the deck engine (a tenth of the shortest OpenSTA slew or the clock edge, a twentieth of the shortest stage delay). The window after the launching edge is twice OpenSTA's last arrival plus four slews and 1 ns, and it is tripled once when a pin has not reached its rail. A missing measurement, a result line off the corner's supply or temperature, and a path whose pins do not settle fail the path. So does a pin that is more than 2% of the supply from the rail it leaves when the launching edge starts, and the message names the gap, which was too short for the path. Path 0 and every tenth path of a corner run both transients again at half their steps and must agree within 0.5% or 0.2 ps.

In run `20261220T185228Z-badf1ee` on the library of record and the placements of run `20261220T174621Z-9471a6e`, 10 paths were listed at each corner, 4 of those at typ_1p20V_25C through an sg13g2_buf_8 that `repair_design` added, and the 60 decks took 132 transients and 447 core-seconds on 2 workers (228 s). The same decks with the earlier fixed 1.5 ns gap took 66 transients and 670 core-seconds on 6 workers in run `20261220T174631Z-9471a6e`. The paths launched by a rising Q moved by at most 0.01 ps, and every path launched by a falling Q arrives later, by up to 18.0 ps at slow_1p08V_125C (path 7, `reports/paths.md`). The test case of `tests/cases/chain/`, nine cells from a falling Q with 2.208 ns in OpenSTA at slow_1p08V_125C, now settles and arrives at 2.156 ns in its deck.

In the CI of commit 2a97aae, `dapath paths` took 256 s for the 60 decks with their history runs under taskset -c 0,1 (run `20261220T210105Z-2a97aae`), against 298 s in the CI of commit cdd3bc6 with the fixed gap, and 323 s in the CI of commit 8590344 on the list with both Q edges (run `20261221T004454Z-8590344`).

Results go to `build/paths/CORNER/` (`paths.csv`, `cover.csv` with the listed paths through each central cell by Q edge, `stages.csv`, `sides.csv` with every side input's level, `summary.txt`, `refused.txt`, `selection.txt`, and `paths.spef`, the path nets as the decks model them), swapped in whole. `dapath paths --through CELL` runs only the decks of the listed paths through CELL, which must be a cell of the corner's Liberty, and writes to `build/paths_through_CELL/CORNER/`, so that the complete results stay as they were. The lines of `selection.txt`, which every result folder holds, are given below.

| line | meaning |
|---|---|
| `# run RUN` | run that wrote the folder |
| `through all` or `through CELL` | every listed path, or those through CELL |
| `listed N` | paths in `paths.csv` |
| `decks N` | paths with a deck in `stages.csv` |
| `pairing confirmed` or `pairing unconfirmed` | the pairing of the corner in `build/corners/pairing.csv` |

`read_selection` (`src/paths/paths.hpp`) refuses a missing file, a garbled line, an unknown, repeated or missing key, a count that is not a whole number and more decks than listed paths, naming the file and line.

At a corner that `dapath corners` left unconfirmed, `dapath paths` still runs its decks with the paired section, so that the effect of the pairing can be seen. `stages.csv` and `sides.csv` then begin with `# pairing unconfirmed`, `selection.txt` and `summary.txt` say `pairing unconfirmed`, and the command exits 1, as `dapath corners` does. A narrowed run of the two sg13g2_xor2_1 decks at typ_1p20V_25C takes about 20 core-seconds, 10 s on 2 workers (test `PathsCommand.NarrowedRunKeepsTheCompleteResults`).

`reports/paths.md`, made by `scripts/paths_report.py`, gives each listed path's stages with cell, arc, edges, net length and arrival per corner for run `20261220T185228Z-badf1ee`, whose list took one Q edge a path; `reports/column_d.md` gives the present list. As a second simulation, sg13g2_xor2_1 `_064_` A to X, driven alone by a straight ramp at its slew in the path deck and loaded by its placed net and pins, gives 89.4 ps against 98.4 ps in the path deck on the typ_1p20V_25C placement of the test cases (test `PathSecondSimulation.StageAloneAgreesWithItsPathDeck`, bound 10%); the path deck's input is the flop's Q through 69 um of wire, not a ramp. The fault `xor2_sense` reads the sense of every sg13g2_xor2_1 arc backwards, and `dapath paths` refuses the xor2 stage by name.

### 1.9 Column D

`dapath correlate` times each listed path alone in OpenSTA (`tcl/column_d.tcl`) with the corner's Liberty, the placed netlist and `paths.spef`, with the clock's slew set by `set_clock_transition` to the decks' 100 ps. Each side level of `sides.csv` is a case setting, every arc from a side input to its stage's output is disabled, and the path is found by its pins and edges. OpenSTA takes a stage's delay from the arc that the case settings select, but its output slew from the largest of every arc of the pin pair, so each stage also disables the arcs of its path pin pair whose `when` the side levels make false, and the arc without `when` where a conditional arc holds (`tcl/side_states.tcl`). A `when` that is not a product of pins, a pin of it without a case level, and a stage on which two conditional arcs hold or no arc holds fail the command. Its SDF is written with `-digits 6`, because `-digits 4` rounds every arc to 0.1 ps and a path of several arcs then cannot read back within 0.1 ps. The settings are removed before the next path. Each path's SDF is then read in a session of its own that applies the same settings and disables without the SPEF, and its arrivals must equal the first session's within 0.1 ps. Slews are always taken from the session that holds the wires.

The command judges the results of `dapath paths` at each corner as `selection.txt` records them. With no `--through` it judges only a complete set, whose decks cover every listed path, and refuses a narrowed one. With `--through CELL` it judges the narrowed set of `build/paths_through_CELL/CORNER/` and says so in its summary. Results are written to `column_d.new/` beside the old `column_d/` and renamed over it once complete, so bad input (a garbled SPEF unit, a deck arrival that is not a number, a missing file) leaves the old result whole. The command fails on any of the following.

| check | bound |
|---|---|
| whole path, D against S at the capturing D | 10% |
| SDF read back against the SPEF session, every point | 0.1 ps |
| launching CLK to Q, OpenSTA against the flop's `cell_rise` or `cell_fall` at 0.1 ns and the effective capacitance of `report_dcalc` | 0.05 ps |
| the same lookup at 0.1 ns against 0 ns | more than 1 ps |

`get_property slew_max_rise` reads 0 at an ideal clock pin, so the clock slew is checked by its effect. At typ_1p20V_25C, `_090_` CLK to Q rise is 278.619 ps in OpenSTA, 278.618 ps in the table at 0.1 ns and 0.025865 pF, and 236.028 ps at 0 ns (test `ClockSlew.*`).

A stage whose delay (output arrival less the one before) differs from the deck's by more than 10% or 2 ps is a finding. Findings do not fail the command. Each is one line of `findings.txt` with its cell, arc and edges, input slew in both columns, load (wire and pins), net and length, and the input model in force. The files of `build/paths/CORNER/column_d/` are listed below.

| file | contents |
|---|---|
| `paths.csv` | each path's arrival at D in columns S and D, and the error |
| `stages.csv` | each stage's arc, net, load, input slews, both delays, the error and its share of the allowance |
| `findings.txt` | stages past their allowance |
| `sdf_misses.txt` | paths whose SDF does not read back |
| `summary.txt` | run, judged set, counts, worst path, input model, Liberty and pairing |
| `path_ID.sdf`, `dcalc_ID.txt` | each path's SDF and its launching CLK to Q from `report_dcalc` |

A planted fault's catch names one stage with `--stage "PATH INSTANCE INPUT EDGE OUTPUT EDGE"` and never counts findings, because the clean run has findings of its own. Within 0.8 of its allowance the command prints `within:` and goes on. Past 1.2 it prints `caught:` and fails, and between the two it prints `undecided:` and fails, so that a few tenths of a picosecond cannot decide a catch. A path that was not judged, or that holds no stage with those pins and edges, is an error. Results that `dapath paths` marked as run on an unconfirmed pairing are judged, their files carry the same mark, and the command fails.

`reports/column_d.md`, made by `scripts/column_d_report.py`, gives every path and stage of a run at the six corners. CI runs the command at all six corners after `dapath paths`, and so does `dapath run`.

The sg13g2_xor2_1 stages once read back 15 to 55 ps late. OpenSTA writes a pin pair's IOPATHs in the reverse of the Liberty order, and reads an IOPATH without COND onto every arc of the pair, conditional ones included. The kit's arc order (`!B`, the arc without `when`, `B`) therefore put the bare arc's delay on the `B` arc. The writer now puts each pin pair's arc without `when` after its conditional arcs, so the bare IOPATH comes first in the SDF and every COND after it restores its own arc. The one-instance case of `tests/cases/sdf/` reads every xor2_1 arc back within 0.1 ps in the new order, and keeps the old order as a test that shows OpenSTA's reading (`SdfReadBack.*`).

In run `20261221T142319Z-daac680-dirty` of `dapath correlate`, on the library of record of run `20261221T034449Z-fd6401c` and the path decks of run `20261221T142119Z-daac680-dirty`, every listed path at every corner arrives within 2.99% of its deck (path 3 at slow_1p35V_125C), every SDF reads back within 0.1 ps, and every launching CLK to Q passes the clock-slew check (`reports/column_d.md`). One stage is past its allowance at every corner. sg13g2_a221oi_1 `_056_` B2 rise to Y fall on path 7 is 86.94 ps in column D against 100.35 ps in its deck at typ_1p20V_25C (-13.4%, 1.34 of its allowance), and -11.3% to -12.9% at the other corners. The sg13g2_mux2_2 `_065_` A1 fall to X fall stage on path 3, after the sg13g2_xor2_1 stage `_064_` A fall to X fall, is +3.4% to +6.7%, and its input slew is 30.93 ps in column D against 29.82 ps in the deck at typ_1p20V_25C. The earlier list's finding, `_056_` A2 fall to Y rise launched by a falling Q, is no longer listed, because the choice now takes the B2 pin for both Q edges. With the fixed 1.5 ns gap of the earlier decks that stage was 11.3 ps faster in its deck (run `20261220T174631Z-9471a6e`), because the two stack nodes under the A1 and A2 pull-ups, left floating by the first edge, had not leaked to their DC level by the launch. The characterisation decks measure the falling input edge shortly after the rising one in the same transient, and whether the tables therefore carry that history was not measured here. The whole command took 9 s for the six corners in the CI run, one OpenSTA session a corner and one a path for the read-back.

The test `WholePath.*` (`tests/cases/long_path/`) times a path of twenty logic stages in the project's path deck and by `dapath correlate` at each corner. sg13g2_dfrbp_1 launches into ten pairs of sg13g2_a221oi_1 (A1 on the path, A2 high, B1, B2 and C1 low) and sg13g2_nand2_1 (A on the path, B high), and every path net carries one more input of the next stage's kind and 2 fF of wire. The whole path into a falling capturing D must lie within 10% and every stage within its allowance. The table gives the figures of the run of the test on commit daac680 with `tcl/side_states.tcl` in place.

| corner | deck (ns) | column D (ns) | error | worst stage, of its allowance |
|---|---:|---:|---:|---:|
| typ_1p20V_25C | 2.7555 | 2.7899 | +1.25% | 0.53 |
| typ_1p50V_25C | 1.8127 | 1.8757 | +3.48% | 0.83 |
| slow_1p08V_125C | 4.3316 | 4.3731 | +0.96% | 0.50 |
| slow_1p35V_125C | 2.7298 | 2.8100 | +2.94% | 0.67 |
| fast_1p32V_m40C | 1.7982 | 1.8399 | +2.32% | 0.66 |
| fast_1p65V_m40C | 1.2417 | 1.2924 | +4.08% | 0.86 |

The worst stage is the first sg13g2_nand2_1 at every corner.

### 1.10 Planted faults

Each fault of `signoff/dapath.toml` is a patch under `tests/faults/` that signoff applies to a fresh copy of the project. Its command builds that copy with `scripts/fault_build`, runs what the catch needs at one corner, and must exit 0 on the clean copy and fail on the patched one with the text given as `says`. The stage-level faults run `dapath paths --through sg13g2_nand2_1`, whose two decks are the paths through the nand2 stage `_054_`, and name one stage of them, chosen from the clean column D. The shares below are of the stage's allowance, from the fault logs of the CI of commit 8590344 (`reports/characterisation.md`, section 3).

| fault | part | corner | named stage | clean | patched |
|---|---|---|---|---:|---:|
| `pairing_slow_fast` | pairing | slow_1p08V_125C | none; `dapath corners` leaves the corner unconfirmed | | |
| `pairing_stages` | pairing, seen in the decks | slow_1p08V_125C | path 4 stage 0, `_113_` CLK rise to Q rise | 0.34 | 5.86 |
| `buf8_pulldown` | path deck netlist | slow_1p08V_125C | path 5 stage 2, `_054_` A fall to Y rise, driven by the falling buf_8 `max_cap2` | 0.69 | 1.48 |
| `spef_unit` | SPEF writer | typ_1p20V_25C | path 4 stage 2, `_054_` A rise to Y fall, on 14.0 um of wire | 0.58 | 2.18 |
| `xor2_sense` | sensitiser | typ_1p20V_25C | the xor2_1 stage, refused by `dapath paths` | | |

The doubled pull-down of `buf8_pulldown` moves the falling buf_8 stage itself only from 0.38 to 0.92 of its allowance, because the longer device also loads the buffer's inner node, and the rising buf_8 stage, slowed through that node, sits at 0.94 of its allowance in the clean run. The stage that the buffer drives takes its slower edge past 1.2. The nets longer than 14 um on the listed paths (the launching Q nets and the buf_8 outputs, 34 to 72 um) belong to stages that are past 0.8 of their allowance in the clean run, or that `spef_unit` moves less than 1.2, so `spef_unit` names the nand2 stage.

## 2 Use

These two commands are all that a fresh Debian machine with the kit and tools needs, run from the repository root as root. The first sets up and runs the main job, `dapath run` with the default configuration. The second sets up and runs the tests, as CI does.

    scripts/run
    scripts/test

Both install the Debian packages of section 4 that are missing (one `apt-get update`, then only what is missing) and build into `build/cmake/`. `scripts/run --record` also makes the library of record of section 1.4. The commands take `--config FILE`, `-j N` and `--corners LIST`. `-j` takes at least 1 (one worker a core when not given), and `--corners` takes only corners of the configuration, each once. In `dapath.toml`, `unseen_points` is at least 5 and `halving_every` lies between 1 and 10, because both are counts of the specification, and every key must be given with its type. `dapath characterise --jobs-file FILE` writes one shell command a shard for GNU parallel or a job array, and `--collect` then reads the run folders.

## 3 Sign-off

The machine's `signoff` command is a tool this project needs. `signoff run signoff/dapath.toml` judges the library of record: reading in OpenSTA and Yosys, logic, delays and slews on and between grid points against fresh ngspice runs, the median error against the kit's tables, and capacitance, leakage and energy roughly. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which also lists every part of the plan not built yet.

Each planted fault under `tests/faults/` is a `[[fault]]` whose command signoff runs twice, in a clean and in a patched copy of the tree at `/var/tmp/signoff-XXXX/NAME`. Every command starts with `scripts/fault_build`, which builds `dapath` in the copy's `build/fault` through ccache, so that a copy compiles only its patched file. `scripts/setup` configures the main build through a link at the same depth, `/var/tmp/dapath-TAG/NAME`, where TAG is a short hash of the clone's real path, and both builds take the Release type and the compiler launcher of `scripts/build_settings`. The launcher sets `CCACHE_BASEDIR=/var/tmp`, so paths are hashed relative to the build folder, and `CCACHE_DIR=/var/tmp/dapath-ccache`, which every copy reaches whatever HOME is. Each fault's log under `build/signoff/` holds this build's ccache figures, `ccache -s` and a line such as `43 of 43 objects from the cache`. `fault_build` fails and names the files when it compiles a source that the copy does not change against git HEAD and that includes no changed file, because the main build is then older than the sources or hashes differently. No compile line carries the source folder, and `dapath` finds its root at run time as the first folder above its own executable that holds `tcl/input.tcl` and `decks/`.

## 4 Packages

The build uses the following Debian packages. Each is served by the Debian archive under its own name, so none is replaced.

| package | used for |
|---|---|
| cmake, g++, make | build, C++17 at `-O2` |
| libcli11-dev | command line |
| libtomlplusplus-dev | `dapath.toml` |
| libfmt-dev | formatting |
| nlohmann-json3-dev | shard specifications and results |
| libeigen3-dev | linked for the wire-load fits of a later step; no fit uses it yet |
| libgtest-dev | unit tests under ctest |
| rsync | copying the locked limits |
| gnuplot-nox | histograms of the correlation report (later step) |
| git | run names |
| ccache | compiler cache shared by the main build and the fault copies |

The tools ngspice, OpenSTA (`sta`), Yosys, OpenROAD and `signoff`, and the kit under `$PDK_ROOT/ihp-sg13g2`, are part of the machine and are not installed by the scripts, which stop with the tool's name when one is missing.

## 5 Layout

The repository is laid out as follows.

| folder | contents |
|---|---|
| `src/` | C++ sources: `corners/`, `characterise/`, `calibrate/`, `record/`, `liberty/`, `spice/`, `lef/`, `place/`, `spef/`, `paths/`, `correlate/`, `common/` |
| `decks/` | ngspice deck templates |
| `lib/` | library of record |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tcl/` | Yosys, OpenROAD and OpenSTA scripts (`probes/` for the review cases) |
| `tests/` | unit tests, `cases/` (inputs written here, the calibration chains and replayed ngspice lines among them), `faults/` (planted bugs) |
| `doc/` | design review table |
| `reports/` | measured runs, each naming its run |
| `scripts/` | set-up, run, test, fault builds, report generators and the recorder of the replayed lines |
