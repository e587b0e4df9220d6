# KuDice cell library

KuDice is a library of upset-hardened register cells for IHP SG13G2, with the combinational, clock, tap and fill cells that a hardened block needs around them. Every layout is generated from a CDL schematic, a short YAML description of the cell, the kit's design rules and a row template, by the project's own placer and router on klayout.db. The cells are 12 tracks (5.04 um) high on the site `KuSite` (0.48 by 5.04 um) and use the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

## Cells

| Cell | Function | Size (um) | State |
|---|---|---|---|
| `ku_inv_x1` | inverter | 1.44 by 5.04 | layout, LEF, Liberty, Verilog, datasheet |
| `ku_buf_x4` | buffer, two stages, four-finger output | 3.84 by 5.04 | layout, LEF, Liberty, Verilog, datasheet |
| `ku_tap` | well and substrate tap, one site | 0.48 by 5.04 | layout, LEF, Liberty (physical only), Verilog, datasheet |
| `ku_dicedff_x1` | rising-edge D flip-flop, master and slave latches each a clock-gating based DICE, two clock branches | 29.76 by 5.04 | layout, LEF, Liberty, Verilog, datasheet, spacing report |

The cells beside the kit's cells of the same function, at tt (1.20 V, 25 C). Each kit cell is given twice. The "same bench" figures are the kit cell run through the project's own characteriser on the netlist that `signoff extract` gives of the kit's GDS, as the KuDice cells are (`doc/comparison/kit_bench_tt_1p20V_25C.lib`, from `make kit` and `make comparison` on 2026-12-21), and only these compare like with like. The "kit Liberty" figures are read from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, which was made with a buffer driving each input, so its delays are longer than a straight ramp gives (by 6 to 14 % in these tables). The KuDice figures are from `lib/kudice_tt_1p20V_25C.lib` as written by `make lib` on 2026-12-21. Delays are at an input transition of 0.0966 ns and a load of 0.0234 pF, rise and fall, interpolated where the kit's load index differs, and the kit's rows are 3.78 um high. `tests/test_readme.py` compares every figure of these tables with those three files, and every size above with the committed LEF, to the digits printed.

| Cell | Area (um2) | Delay rise / fall (ns) | A capacitance (fF) | Kit cell | Kit area (um2) | Same bench: delay rise / fall (ns) | Same bench: A capacitance (fF) | Kit Liberty: delay rise / fall (ns) | Kit Liberty: A capacitance (fF) |
|---|---|---|---|---|---|---|---|---|---|
| `ku_inv_x1` | 7.258 | 0.1203 / 0.1067 | 3.090 | `sg13g2_inv_1` | 5.443 | 0.1154 / 0.1030 | 3.093 | 0.1274 / 0.1178 | 2.867 |
| `ku_buf_x4` | 19.35 | 0.0943 / 0.0977 | 6.173 | `sg13g2_buf_4` | 14.52 | 0.1156 / 0.1042 | 4.132 | 0.1311 / 0.1156 | 3.702 |
| `ku_tap` | 2.419 | | | none | | | | | |

The flip-flop beside the kit's unhardened `sg13g2_dfrbp_1` (with `RESET_B` held at 1), from the same files. CLK to Q is at a CLK transition of 0.0966 ns and a load of 0.0234 pF. Setup and hold are at a D and CLK transition of 0.0966 ns, a point of the 4 by 4 tables of both libraries' same-bench files and interpolated in the kit's own, for D rising and falling. The clock energy per cycle is the CLK pin's rise and fall energy with D held, at a CLK transition of 0.0966 ns. No ratio is given for hold, which is negative in every column, so D may change shortly before the rising edge of CLK.

| Figure | `ku_dicedff_x1` | `sg13g2_dfrbp_1`, same bench | `sg13g2_dfrbp_1`, kit Liberty | Ratio, same bench |
|---|---|---|---|---|
| Area (um2) | 150.0 | 52.62 | 52.62 | 2.85 |
| CLK to Q rise / fall (ns) | 0.4994 / 0.4040 | 0.2579 / 0.2468 | 0.2866 / 0.2616 | 1.94 / 1.64 |
| Setup, D rise / fall (ns) | 0.1291 / 0.1569 | 0.1560 / 0.1462 | 0.1258 / 0.1232 | 0.83 / 1.07 |
| Hold, D rise / fall (ns) | -0.1161 / -0.0708 | -0.0358 / -0.0457 | -0.0688 / -0.0408 | |
| Clock energy per cycle (fJ) | 62.18 | 21.09 | 31.02 | 2.95 |
| CLK capacitance (fF) | 11.21 | 3.308 | 2.796 | 3.39 |
| D capacitance (fF) | 2.474 | 2.05 | 1.55 | 1.21 |

`ku_dicedff_x1` keeps its 48 sensitive pairs at least 2.0 um apart (the least is 2.000 um, `make spacing`), and its extracted netlist captures and holds both values at tt and ss in `benches/dicedff`. Its slave is written from the master's nodes MB and MD through two clocked inverters, so no channel joins a slave node to a master node. Its CLK to Q is 1.94 times the kit flip-flop's rising and 1.64 times falling. Its strike bench `seu_dice` struck every internal net at both stored values, each in the sense that a particle can give it from the net's diffusions, 1.5 ns before the clock edge that ends the net's hold phase, and struck every net of the master again 0, 50, 100 and 150 ps after the clock branches switch on a capture that moves Q (tt and ss, 2026-12-21). It found no critical charge below 200 fC in any of these cases at either corner, against 7.34 and 5.78 fC for `sg13g2_dfrbp_1` on the same bench. These figures hold for those strike times. A strike on DB while the master is open, shortly before the capturing edge, changes the value captured, as a glitch on D would. The longest Q glitch after 45 fC is 172 ps at tt and 274 ps at ss, after a strike on SB. That run took 1,263 s of simulation for both corners, with tt and ss at once on 4 workers each on 8 cores (the CPU time of its ngspice runs, which the bench prints for each cell and corner), and 1,141 s under `signoff run` on the same day, over the bench's share of about 800 s, so the budget is listed in `signoff/pending`. `doc/hardening.rst` gives the figures of each net. The other flip-flops and cells are not built yet. `signoff/pending` lists every open item. Each characterised cell has a datasheet in `doc/datasheets/`.

## Use

Two commands do all the set-up on a fresh machine:

    make        # installs the pinned Python packages, then builds every cell and its views under build/
    make test   # unit tests, the generator's cases in the kit's DRC and LVS, then the whole sign-off run

`make` draws the cells into `build/gds` and `build/lef`, extracts them with `signoff extract`, characterises them in ngspice and writes their Liberty files, Verilog models and datasheets, so it needs `signoff` and ngspice as well as Python. Each target remakes only the files whose inputs have changed since they were built, such as a cell's sources, `tech/rules.yaml`, `tech/template.yaml`, `requirements.txt`, the specification or the code of that step. Make does not see a new release of the kit or of `signoff`, so run `make clean` after one.

`make lib`, `make verilog` and `make datasheets` characterise the cells and write their views under `build/`. `make lib` characterises each cell whose sources, netlist, LEF, the specification or the characteriser's code have changed (`python3 -m kudice.characterise results CELL...`, the named cells in one pool of ngspice runs), keeps each cell's figures at each corner in `build/char/CELL/CORNER.json`, and then writes the Liberty files from those results alone (`python3 -m kudice.characterise lib CELL...`, no simulation). `python3 -m kudice.characterise verilog --functional CELL` writes the model of a cell that is drawn but not characterised yet, its function alone from the `ff` entry and output functions of its description. `make views` copies the built LEF, Liberty, Verilog and datasheet files to `lef/`, `lib/`, `verilog/` and `doc/datasheets/`, `make rules` reads the rule table again from the kit's DRC deck, `make extract` writes the extracted netlists, `make spacing` measures the sensitive pairs of every cell on its GDS into `build/reports/spacing.csv` (each pair's least distance, its two closest points, the limit and whether it is met, with the columns described in `spacing.txt` beside it), `make kit` and `make comparison` measure the kit's cells on the library's bench (see Characterisation), `make seu` runs the strike bench of `ku_dicedff_x1` and `sg13g2_dfrbp_1` at one corner (`CORNER=tt` or `ss`), `make seu-runs` writes the outcome of every strike of that bench at tt into `tests/cases/seu_dice_runs_tt.csv`, which the run-count test replays, `make pairs` strikes both nodes of each same-value pair at once at 45, 90 and 200 fC, and `make benchmark` times the layout, the characterisation and the strike bench.

The generator (`python3 -m kudice`), the characteriser (`python3 -m kudice.characterise`) and the spacing report (`python3 -m kudice.harden spacing`) take several cells on one command line and treat each apart. A cell that fails is named on its own error line and left out, the files of the other cells are written, and the command exits with 1. A file that holds several cells, such as a Liberty file or the spacing report, then holds the cells that succeeded.

## Characterisation

`make lib` characterises the netlist that `signoff extract` writes of each generated layout, with the kit's device models of the corner, at the corners of the specification: tt (1.20 V, 25 C) and ss (1.08 V, 125 C). The tables use the kit's index values (input transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF, 7 by 7), its units and its thresholds (50 % for delays, 20 % to 80 % for transitions), and the input is a straight ramp whose 20 % to 80 % time is the table's transition. Each run is an ngspice process of its own with one thread, in a pool of one worker per core, and each worker has its own run folder under `build/char/runs/`, which every round of runs clears. The run pool, the deck header, the corners and the waveform reader are in `kudice/simulate`, beneath both characterisation (`kudice/characterise`) and the strike benches (`kudice/harden`), and neither of those two imports the other (`tests/test_layering.py`). A failed simulation, a measurement that ngspice cannot evaluate, or a missing or garbled result stops the characterisation of that cell with the cell, arc and point, and removes its results, while the other cells of the command go on and their results are written; the command names the failed cell and exits with 1, and the deck of the failed run is kept in `build/char/runs/failedN`. A result file holds every figure of the cell at the corner, the runs and seconds of simulation that it took, and the SHA-256 of the netlist it was measured on. `lib` refuses a result file that is missing, not JSON, lacks a field, has a field of the wrong shape (its figures are written as Liberty and read back to check them) or was measured at another corner or on another netlist, naming the file, and such a cell is left out of the Liberty files. As each arc of a cell and corner ends, the characteriser prints a line with the runs done and left (`about`, or `at least` where a plan cannot say, when a flip-flop's searches make the count an estimate), and at the end the runs and seconds of simulation of each cell and corner.

| Figure | Definition |
|---|---|
| Delay, transition | every table point, each input edge; where several side states move the output, the slowest |
| Internal energy | energy from VDD over the edge's window, less the leakage over the same time, and less C V^2 of the load on a rising output |
| Input capacitance | charge over swing of the input source during each edge, averaged over the table (rise and fall apart, with their range) |
| Leakage | static power of every source, the inputs included, in each input state, held in a transient |

A flip-flop is measured with a straight ramp on CLK and D settled long before each capturing edge. Its tables are CLK to Q delay, transition and internal energy (CLK transition by Q load, 7 by 7, on the kit's index), setup and hold of D against the rising CLK for each edge of D (D transition by CLK transition, 4 by 4), and the least pulse width of CLK high and low (by CLK transition, 4 points). Setup and hold are measured from 50 % of D to 50 % of CLK, and hold may be negative.

The constraint tables have the library's own index, 0.0186, 0.0966, 0.51636 and 2.5074 ns on both axes (`ku_constraint_4x4` and `ku_mpw_constraint_4`), so that the typical transition of 0.0966 ns, which the Verilog models and datasheets quote, is a searched point and not a value read across the kit's first interval of half a nanosecond. Characterisation also searches setup and hold at the three midpoints of each table's diagonal (equal D and CLK transitions: 0.0576, 0.30648 and 1.51188 ns). Each table's Liberty header line gives the table's bilinear value less the search at each of them, and the largest. Where the bilinear value of a setup or hold table falls short of its search by more than the 2 ps resolution, the four entries about that midpoint are raised by the shortfall (an entry of two such midpoints by the larger), and the header line says so. `make midpoints` (outside sign-off) searches the middle of every interval, nine points a table, against the built Liberty files, writes `build/reports/midpoints.csv` and prints the largest difference of each table; a table past 5 ps is a listed miss in `signoff/pending`.

| Figure | Definition |
|---|---|
| Setup, hold, pulse width | the least time, found to 2 ps, at which Q has crossed 50 % of the supply by 1.1 times the CLK to Q delay of a capture with the data long settled and is within 10 % of its rail at the end of the capture, Q loaded with 0.0234 pF, and for setup and hold the worse of a capture after CLK was high for 0.8 ns and one after CLK was stopped high for 1 us; the Liberty files say so in their second line |
| Clock energy | internal energy of a CLK edge with D held, so that Q does not move, averaged over D at 0 and 1; its rise and fall figures added are the clock energy per cycle |
| Data energy | internal energy of an edge of D, with CLK held high and held low |
| Leakage | static power in each state of CLK, D and the stored value, held for 1 us, because the middle nodes of the series stacks charge through leakage alone; a state whose supply current still moves by more than 5 % between the last two 100 ns windows stops characterisation |

Each constraint point is searched in one ngspice run. The run first makes a capture with the data long settled, whose CLK to Q delay sets the time at which Q is read, and then halves the point's bracket a fixed number of times, enough to bring it to 2 ps, and ngspice's control script keeps the half of the bracket whose ends differ. Each halving of a setup or hold search makes the capture under test twice, each in a transient of its own after a capture of the other value on fast clock edges: once with CLK high for 0.8 ns before it, and once with CLK stopped high for 1 us. A try passes only where both pass, so the tables hold the worse of the two. While the clock is stopped, the floating nodes of the series stacks drift through leakage, and at the capture they share their charge with the storage nodes and slow Q near the boundary. After the stopped clock the capture with the data long settled has the tries' clock, and its data settles from the start of the low phase, 2.5 ns or more before CLK. The characteriser reads the levels of Q that ngspice printed, judges each capture again, and stops with the cell, arc and point if a try is not where its own bisection puts it. A pulse width halving runs a capture of each value, and passes only where both pass. The first point of a table starts from a bracket as wide as the two ramps, the next points of its first row and column from the step of the ramp and the slope of the points before, and a point whose row and column neighbours are done from the value that they predict, 20 ps either side and 0.02 ns more for each nanosecond of ramp between them, so each table is found along its diagonals. A search whose tries all pass or all fail is moved outward from what they found, at most three times, and a search that still does not bracket its answer stops characterisation with the cell, arc and point. The maximum step of a constraint search is 6 ps, or the slowest ramp of the deck over 240 where that is longer, because Q's push-out near the boundary is a few picoseconds and a longer step moves the boundary (1.25 ps at 25 ps for setup with D falling at D 0.0186 ns and CLK 0.51636 ns at ss). The stopped clock is simulated at steps up to 10 ns, with a breakpoint every two steps over the reset edge and 1 ns after it, over the clock's fall and 1 ns after it, and over the capture. ngspice writes a vector into a string to six digits and gives the time of a crossing to seven, 10 ps and 1 ps a microsecond into a run, so after the stopped clock the data source's corners count from a delay 1 ns before the clock falls, and the reference's crossing and the time at which Q is read are held as nanoseconds on a ramp source that starts there. ngspice ignores an `alter` of a PWL source with 1,000 values or more without a message, so these breakpoints are drawn in the deck's netlist. The CLK to Q decks step at 20 ps, up to 35 ps for slow clocks. Q's edge at the least loads is shorter than a few such steps, and ngspice's measure would take its 20 % and 80 % crossings across one or two time points. So a load whose shorter Q edge in a CLK to Q deck spans fewer than four of the deck's steps is run again in an edge run, the deck's captures at that load without the quiet cycles, at the same step, with a breakpoint every twentieth of that edge from one edge and one step before it to as far after it, and the load's CLK to Q figures are taken from the edge run. An edge run whose edge leaves its breakpoints or spans fewer than four of them stops characterisation with the cell, arc and point. Each transition of the grid has one edge run, for its least loads: for `ku_dicedff_x1`, one to three of them at tt and one or two at ss, and its seven edge runs a corner took 41 s of simulation at tt and 24 s at ss, beside 72 s and 74 s for its clock decks (a run of those decks and the edge runs alone on 8 cores, 2026-12-21). ngspice can stop with a time step too small at a corner of a PWL source for one maximum step and pass at another, so such a run is repeated once at a smaller step.

Each Verilog model of a characterised cell takes its delays from the typical Liberty file, at the second input transition (0.0966 ns) and the second load (0.0234 pF), rise before fall. The model of a flip-flop also has a `$setuphold` check, whose setup and hold are the greater of the rise and fall figures at a D and CLK transition of 0.0966 ns, a point of the 4 by 4 tables.

The kit's `sg13g2_inv_1`, `sg13g2_buf_4` and `sg13g2_dfrbp_1` are measured by the same code on the netlist that `signoff extract` gives of the kit's own GDS, the same kind of netlist as the library's cells, with `RESET_B` held at 1 (`make kit`, from the descriptions in `benches/kit`). Their results go to `build/kit/char/` and their Liberty files, written by the same command, to `build/kit/`, from where `make comparison` copies them to `doc/comparison/`. They are comparison figures only: no kit cell is in `lib/` or in the library's sign-off list. The kit's own Liberty files were made with a buffer driving each input, so their figures are quoted only as a second column.

`ku_dicedff_x1` at both corners took 5,108 s of simulation in 200 ngspice runs (2,537.6 s at tt and 2,570.7 s at ss, `make lib` on 2026-12-21 on 8 cores, 15 minutes of wall time for the whole library), the CPU time of its runs, against its share of about 600 s of the 12-minute budget on 8 cores for every cell of the library. Most of it is the capture after the stopped clock and the finer step of the constraint searches, which took it from 1,154 s. Scaled by device count (`ku_scdrldff_x1` 2.5 times `ku_dicedff_x1`, `ku_dicedff2_x1` twice and `ku_dicedff4_x1` four times), the four flip-flops of the library would take about 48,500 s of simulation, about 101 minutes on 8 cores, so the budget is not met and stays open in `signoff/pending`. `ku_buf_x4` took 106 s and `ku_inv_x1` 26 s in the same run of `make lib`.

## Sign-off

The library is judged by the `signoff` command, which is a tool this project needs and does not ship. `make test` runs `signoff run signoff/kudice.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the library is not signed off then either.

Signoff starts every bench at every corner at once, beside the model checks. The strike bench therefore sizes its pool from the specification: under sign-off (where `SIGNOFF_DIR` is set) each corner gets the number of cores divided by the number of corners in `signoff/kudice.limits.toml`, 4 workers of 8 cores for tt and ss, so that the two corners of `seu_dice` together never start more ngspice runs than there are cores. Run alone (`make seu`), it uses every core, and `--workers` sets the count. Each run has one thread. The bench's limit in `signoff/kudice.toml` (`minutes = 40`) covers the whole bench phase with room for load and guards only against a run that hangs; the bench's cost is held by the seconds of simulation that it prints for each cell and corner, the CPU time of its ngspice runs, which load changes far less than wall time (by about 15 % under sign-off), and by the run-count test (`tests/test_seu_runs.py`), which load does not change.

## Tools

The flow uses these installed tools, which it does not install itself: `signoff`, KLayout (the `klayout` Python module and the kit's KLayout DRC deck), Magic and Netgen (through `signoff`), ngspice 45, and the IHP SG13G2 process kit under `$PDK_ROOT/ihp-sg13g2`. `make` installs into Python 3.11 the releases of `klayout`, `PyYAML` and `pytest` pinned in `requirements.txt`, and replaces any other release, because the GDS bytes and so the committed LEF follow the klayout release that draws them.

## Layout of the cells

The generator pairs NMOS and PMOS fingers by gate net into columns and orders the columns so that neighbouring fingers share diffusion. Orders that keep a sensitive pair too close are never routed. The rest are ranked by routing demand (the nets that cross each cut between two gates), then by diffusion breaks and width, and an order whose demand exceeds the tracks at some cut is dropped. The best few orders (`search.routed_orders` in `tech/template.yaml`) go to the router in turn, and only when all fail is a site added, in the busiest cut. In a flip-flop the device groups stand in the order that the cell description lists them, with a tap bar between each two, so each group's own order is searched apart, and a group moves over where a sensitive pair across a bar needs the room. A pair is measured between every diffusion on its two nets, or for a neighbouring pair of a DICE ring from the p+ of the first net to the n+ of the second.

Between the NMOS and PMOS strips lies the gate band. Each gate runs straight up or down its own column to a gate track of the router's choosing, where it takes its contact, and neighbouring columns of one gate net may be joined by a GatPoly strap. Neighbouring gate columns that both need a contact stand at least 0.395 um apart. The router works on one graph of GatPoly, Metal1 (0.42 um track pitch) and Metal2 (0.48 um pitch, on the site centres) nodes. Every node, wire, contact, via and pin bar carries the set of others whose shapes would break a rule of `tech/rules.yaml` against its own, and all nets are routed together by negotiated congestion over these sets. Each contact and via carries a landing that meets the least area of its metal on its own, so its set covers the metal that is really drawn: a 0.30 um Metal1 square, and on a via along the column a Metal2 landing 0.27 um wide and 0.535 um tall, which keeps M2.b to the same landing on the next column. A via along the track grows its Metal2 to one side or the other. A gate contact may also stand 0.085 um off its column, toward the next column, with its Metal1 running on to that column's node, since a contact centred on its column has no room beside Metal1 of another net 0.255 um away.

Routing starts with every net in name order and then takes only the contested nets again. A contested set gains history on every element in it, used or not, so a net cannot leave a contest by moving to the next element of the same set. Once no set is contested, the gaps and small pieces of each net are filled and grown. A filler that another net's metal blocks is a contest: the nets in its way are routed again with the net that needs it, and the history near the filler rises. Corners of one net nearer than the spacing, necks narrower than the width and two contacts or vias of one net nearer than their spacing are contests of that net with itself. When the count of contested nets has not fallen for `search.stall` passes, each contested net takes one uncontested net with it: the one whose elements its search would take most if that net cost nothing. The work is bounded by a count of node expansions per cell (`search.expansions`), and a net that cannot be routed stops the build with its name. Each dimension drawn is a rule or a template entry, and `build/trace/CELL.json` records the expression that gave each one, and the rank, added sites, passes and node expansions of the plan that routed.

The build stops at the first ranked plan that routes. `make plans` measures convergence apart from the build and outside CI: it routes each of the best twelve plans of every flip-flop and generator case on its own, with a fresh count of node expansions, one plan per core, and writes `build/reports/plans.csv` with the cell, plan, order, added sites, width, result (routed, or the net still contested), passes and node expansions of each. The cost schedule of `search` is tuned on the library's cells, `mux2_tg` and `dice_latch_probe` alone, and the other cases are reported apart. In a run of `make plans` on 2026-12-21, `ku_dicedff_x1` routed in 11 of its 12 plans, after 29 to 280 passes, while its plan 3 at 29.76 um still contested CKA after 400 passes; `mux2_tg` routed in 8 (not at its narrowest width of 5.28 um) and `dice_latch_probe` in 12. Of the cases the schedule was not tuned on, `latch_tg`, `dffr_ms`, `sdff_ms` and `mux2_aoi` routed in 12 each.

Pins are vertical Metal1 bars on Metal2 tracks, two Metal1 tracks long, and the Metal2 above each bar is kept clear over the bar's span for the block router's landing. Cells of kind flipflop also route Metal2 horizontally, on every Metal1 track and on the two tracks beside the rails (0.42 and 4.62 um), which the rails close to Metal1 alone, and carry open tap rings: the rail tap bands joined by bars of tap diffusion at both sides and between device groups, open toward the gate band. Every internal net of a flip-flop carries a Metal1 label.

The generator is also judged on circuits of its own, in `tests/cases/cells`: a 2:1 multiplexer with transmission gates (`mux2_tg`), a transparent latch with clocked feedback (`latch_tg`), a master-slave flip-flop with asynchronous reset (`dffr_ms`), a DICE latch (`dice_latch_probe`), a scan flip-flop whose and-or-invert multiplexer selects D or SI in front of a master-slave flip-flop (`sdff_ms`, 32 devices) and a 2:1 multiplexer built as an and-or-invert gate between an inverter on S and an output inverter (`mux2_aoi`, 12 devices). `make test` draws them into `build/cases/` and runs `signoff run signoff/cases.toml --only drc,lvs,lef,abutment` on them after the unit tests. The SPICE decks in `benches/cases` show that every case but the DICE latch works.

Layout times are from `benchmarks/layout.py` (the script of `make benchmark`) on an 8-core machine, for the library's cells on 2026-12-21 while a few ngspice runs of a review ran beside it, and for the generator's cases on 2026-12-20 while `.ci/run` of a clean clone ran beside it. Each run draws one cell in a fresh Python process on one core, about 0.3 s of which is start-up, and the figure is the median of 5 runs. The four cells of the library took 26.43 s together, against a budget of 60 s on 8 cores for every cell of the library, and the generator's six cases 70.75 s. `mux2_tg` takes most of that, since its four plans at 5.28 um each run all 400 passes before the first plan one site wider routes.

| Cell | Width (um) | Layout (s) |
|---|---|---|
| `ku_inv_x1` | 1.44 | 0.76 |
| `ku_buf_x4` | 3.84 | 1.44 |
| `ku_tap` | 0.48 | 0.68 |
| `ku_dicedff_x1` | 29.76 | 23.54 |
| `mux2_tg` (case) | 5.76 | 49.06 |
| `latch_tg` (case) | 8.16 | 2.85 |
| `dffr_ms` (case) | 12.96 | 4.58 |
| `dice_latch_probe` (case) | 10.56 | 4.88 |
| `sdff_ms` (case) | 16.32 | 5.88 |
| `mux2_aoi` (case) | 4.32 | 3.50 |
