# Function bench of ku_dicedff_x1

`ku_dicedff_x1.sp` drives the flip-flop with a 4 ns clock and 50 ps edges, once with 5 fF on Q and once with 0.3 pF, and prints a PASS or FAIL line for each check. It checks that Q takes D = 1 and D = 0 at rising edges and holds each value for three cycles while D toggles with the clock low and with it high, and while D is opposite to Q at the falling edge. Two rising edges are followed by a high phase of only 1 ns, after which Q must still take the new value. Each check asks that Q stay within 10 % of the right rail over a window. Where Q holds, the window starts at its clock edge, and where Q changes, it starts 1 ns after the edge at 5 fF and 3.5 ns after it at 0.3 pF, since the output ramps slowly into 0.3 pF at ss. The deck also prints the delay from CLK to Q at 50 % for a rising and a falling Q at 5 fF as `clk_q_rise_ps` and `clk_q_fall_ps`. Each transient starts from 0 V on every node (`uic`) rather than from an operating point, because a DICE in hold has several operating points and ngspice's gmin stepping fails on the schematic, and the first rising edge at 2 ns writes both latches.

Run it on the schematic or on an extracted netlist, at tt or ss, with

    benches/dicedff/run.sh cells/ku_dicedff_x1.cdl tt
    benches/dicedff/run.sh build/extracted/ku_dicedff_x1.spice ss

which needs `PDK_ROOT` and ngspice 45. The corner tt is the kit's `mos_tt` at 1.20 V and 25 C, and ss is `mos_ss` at 1.08 V and 125 C. The script runs the deck with one thread in a new folder under `/tmp`, where it writes the start-up file and a header with the corner and the netlist. The kit models its devices as subcircuits, so a schematic is copied with its M lines written as subcircuit calls, while an extracted netlist is taken as it is. Because the deck connects the cell by position, the script stops when the ports are not `D CLK Q VDD VSS` in that order. It exits non-zero on any FAIL line, an ngspice error, or a missing PASS line or delay, and then leaves the folder with the log in place. One corner takes about 13 s.
