# KuDice cell library

KuDice is a library of upset-hardened register cells for IHP SG13G2, with the combinational, clock, tap and fill cells that a hardened block needs around them. Every layout is generated from a CDL schematic, a short YAML description of the cell, the kit's design rules and a row template, by the project's own placer and router on klayout.db. The cells are 12 tracks (5.04 um) high on the site `KuSite` (0.48 by 5.04 um) and use the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

## Cells

| Cell | Function | Size (um) | State |
|---|---|---|---|
| `ku_inv_x1` | inverter | 1.44 by 5.04 | layout and LEF |
| `ku_buf_x4` | buffer, two stages, four-finger output | 3.84 by 5.04 | layout and LEF |
| `ku_tap` | well and substrate tap, one site | 0.48 by 5.04 | layout and LEF |

The hardened flip-flops, the other cells and the Liberty, Verilog and datasheet views are not built yet. `signoff/pending` lists every open item.

## Use

Two commands do all the set-up on a fresh machine:

    make        # installs the pinned Python packages, then draws every cell (build/gds, build/lef)
    make test   # unit tests, then the whole sign-off run

`make views` copies the built LEF files to `lef/`, `make rules` reads the rule table again from the kit's DRC deck, `make extract` writes the extracted netlists, and `make benchmark` times the layout of every cell.

## Sign-off

The library is judged by the `signoff` command, which is a tool this project needs and does not ship. `make test` runs `signoff run signoff/kudice.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the library is not signed off then either.

## Tools

The flow uses these installed tools, which it does not install itself: `signoff`, KLayout (the `klayout` Python module and the kit's KLayout DRC deck), Magic and Netgen (through `signoff`), ngspice 45, and the IHP SG13G2 process kit under `$PDK_ROOT/ihp-sg13g2`. `make` installs into Python 3.11 the releases of `klayout`, `PyYAML` and `pytest` pinned in `requirements.txt`, and replaces any other release, because the GDS bytes and so the committed LEF follow the klayout release that draws them.

## Layout of the cells

The generator pairs NMOS and PMOS fingers by gate net into columns, orders the columns so that neighbouring fingers share diffusion, and routes on Metal1 tracks (0.42 um pitch) and Metal2 tracks (0.48 um pitch, on the site centres). Each dimension it draws is a rule of `tech/rules.yaml` or an entry of `tech/template.yaml`, and `build/trace/CELL.json` records the expression that gave each one. Pins are vertical Metal1 bars on Metal2 tracks, two Metal1 tracks long, and the Metal2 track above each pin is kept free.

The layout of the three cells took a median of 0.61 s over 7 runs (`make benchmark` on an 8-core machine, 2026-12-19), against a budget of 60 s for every cell of the library.
