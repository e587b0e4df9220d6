# Function benches of the test circuits

Each deck here simulates one of the test circuits in `tests/cases/cells` with the kit's tt device models at 1.2 V and 27 C, and prints a PASS or FAIL line for each check. `mux2_tg.sp` steps A0, A1 and S through all eight states and checks that X follows the selected input. `mux2_aoi.sp` does the same for the multiplexer built as an and-or-invert gate. `latch_tg.sp` checks that Q follows D in both directions while CLK is high, and that Q holds 0 and 1 while CLK is low and D toggles. `dffr_ms.sp` checks that Q takes D at rising clock edges only and holds through falling edges and data changes. It also checks that RN low clears Q within 150 ps with the clock high and with it low, keeps Q clear over clock edges, and leaves it clear after release until the next rising edge. `sdff_ms.sp` checks that with SE low Q takes D at rising clock edges only and holds through falling edges and data changes, and that with SE high Q takes SI in place of D. At every rising edge SI and D differ, and each is taken as 0 and as 1.

Run them all with

    benches/cases/run.sh

which needs `PDK_ROOT` and ngspice 45. The script runs each deck with one thread in a new folder under `/tmp`, with the start-up file of the characteriser and the kit's model folder on the source path. It exits non-zero on any FAIL line or ngspice error and then leaves the folder with the logs in place.

The schematics give their devices as M lines, but the kit models `sg13_lv_nmos` and `sg13_lv_pmos` as subcircuits. The script therefore copies each schematic into the run folder with its devices written as subcircuit calls, and a deck started straight from this folder stops at the first device.
