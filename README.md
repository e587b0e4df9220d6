# KuDice cell library

KuDice is a library of upset-hardened register cells for IHP SG13G2, with the combinational, clock, tap and fill cells that a hardened block needs around them. Every layout is generated from a CDL schematic, a short YAML description of the cell, the kit's design rules and a row template, by the project's own placer and router on klayout.db. The cells are 12 tracks (5.04 um) high on the site `KuSite` (0.48 by 5.04 um) and use the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

## Cells

| Cell | Function | Size (um) | State |
|---|---|---|---|
| `ku_inv_x1` | inverter | 1.44 by 5.04 | layout, LEF, Liberty, Verilog, datasheet |
| `ku_buf_x4` | buffer, two stages, four-finger output | 3.84 by 5.04 | layout, LEF, Liberty, Verilog, datasheet |
| `ku_tap` | well and substrate tap, one site | 0.48 by 5.04 | layout, LEF, Liberty (physical only), Verilog, datasheet |

The cells beside the kit's cells of the same function, at tt (1.20 V, 25 C). Delays are from A to the output at an input transition of 0.0966 ns and a load of 0.0234 pF, rise and fall. The KuDice figures are from `lib/kudice_tt_1p20V_25C.lib` as written by `make lib` on 2026-12-20. The kit's figures are read from `sg13g2_stdcell_typ_1p20V_25C.lib`, and its rows are 3.78 um high.

| Cell | Area (um2) | Delay rise / fall (ns) | A capacitance (fF) | Kit cell | Kit area (um2) | Kit delay rise / fall (ns) | Kit A capacitance (fF) |
|---|---|---|---|---|---|---|---|
| `ku_inv_x1` | 7.258 | 0.1201 / 0.1065 | 3.075 | `sg13g2_inv_1` | 5.443 | 0.1274 / 0.1178 | 2.867 |
| `ku_buf_x4` | 19.35 | 0.0949 / 0.0984 | 5.981 | `sg13g2_buf_4` | 14.52 | 0.1311 / 0.1156 | 3.702 |
| `ku_tap` | 2.419 | | | none | | | |

The hardened flip-flops and the other cells are not built yet. `signoff/pending` lists every open item. Each cell has a datasheet in `doc/datasheets/`.

## Use

Two commands do all the set-up on a fresh machine:

    make        # installs the pinned Python packages, then draws every cell (build/gds, build/lef)
    make test   # unit tests, then the whole sign-off run

`make lib`, `make verilog` and `make datasheets` characterise the cells and write their views under `build/`. `make views` copies the built LEF, Liberty, Verilog and datasheet files to `lef/`, `lib/`, `verilog/` and `doc/datasheets/`, `make rules` reads the rule table again from the kit's DRC deck, `make extract` writes the extracted netlists, and `make benchmark` times the layout and the characterisation of every cell.

## Characterisation

`make lib` characterises the netlist that `signoff extract` writes of each generated layout, with the kit's device models of the corner, at the corners of the specification: tt (1.20 V, 25 C) and ss (1.08 V, 125 C). The tables use the kit's index values (input transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF, 7 by 7), its units and its thresholds (50 % for delays, 20 % to 80 % for transitions), and the input is a straight ramp whose 20 % to 80 % time is the table's transition. Each run is an ngspice process of its own with one thread, in a pool of one worker per core, and each worker has its own run folder under `build/char/`. A failed simulation, a measurement that ngspice cannot evaluate, or a missing or garbled result stops characterisation with the cell, arc and point, and no Liberty file is left behind.

| Figure | Definition |
|---|---|
| Delay, transition | every table point, each input edge; where several side states move the output, the slowest |
| Internal energy | energy from VDD over the edge's window, less the leakage over the same time, and less C V^2 of the load on a rising output |
| Input capacitance | charge over swing of the input source during each edge, averaged over the table (rise and fall apart, with their range) |
| Leakage | static power of every source, the inputs included, in each input state, held in a transient |

Each Verilog model takes its delays from the typical Liberty file, at the second input transition (0.0966 ns) and the second load (0.0234 pF), rise before fall.

The characterisation of the three cells at both corners took a median of 17.3 s over 5 runs (`make benchmark` on an 8-core machine, 2026-12-20), against a budget of 12 minutes on 8 cores for every cell of the library.

## Sign-off

The library is judged by the `signoff` command, which is a tool this project needs and does not ship. `make test` runs `signoff run signoff/kudice.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the library is not signed off then either.

## Tools

The flow uses these installed tools, which it does not install itself: `signoff`, KLayout (the `klayout` Python module and the kit's KLayout DRC deck), Magic and Netgen (through `signoff`), ngspice 45, and the IHP SG13G2 process kit under `$PDK_ROOT/ihp-sg13g2`. `make` installs into Python 3.11 the releases of `klayout`, `PyYAML` and `pytest` pinned in `requirements.txt`, and replaces any other release, because the GDS bytes and so the committed LEF follow the klayout release that draws them.

## Layout of the cells

The generator pairs NMOS and PMOS fingers by gate net into columns, orders the columns so that neighbouring fingers share diffusion, and routes on Metal1 tracks (0.42 um pitch) and Metal2 tracks (0.48 um pitch, on the site centres). Each dimension it draws is a rule of `tech/rules.yaml` or an entry of `tech/template.yaml`, and `build/trace/CELL.json` records the expression that gave each one. Pins are vertical Metal1 bars on Metal2 tracks, two Metal1 tracks long, and the Metal2 track above each pin is kept free.

The layout of the three cells took a median of 0.43 s over 7 runs (`make benchmark` on an 8-core machine, 2026-12-20), against a budget of 60 s for every cell of the library.
