Hardening rules for the flip-flops and their benches
====================================================

The rules below apply to ku_dicedff_x1, ku_scdrldff_x1, ku_dicedff2_x1, ku_dicedff4_x1 and the ``seu_*`` benches. Of these, only ku_dicedff_x1 is built so far, with its layout, its spacing report and its strike bench ``seu_dice``. They refine the architecture's sections on flip-flop circuits, multi-bit flip-flops and hardening benches, and they hold from the first commit of each part. Each open item is listed in ``signoff/pending``. The findings that led to them are in the project's design review.

Sensitive pairs of a DICE ring
------------------------------

A DICE ring has four nodes X0 to X3. X0 and X2 hold the stored value and X1 and X3 its complement. Two kinds of node pair upset the ring when one particle strikes both nodes:

* the same-value pairs (X0, X2) and (X1, X3), at either stored value;
* every neighbouring pair, in one direction only. Take a node P and the node Q that drives the gate of P's NMOS. A strike that raises P and lowers Q switches off both devices of P and of Q, so that P and Q float while the two other nodes each have both devices on and settle in the flipped state. With the architecture's wiring (Xi pulled down by an NMOS gated by Xi+1) Q is Xi+1.

A node is raised by charge collected at its p+ diffusions and lowered by charge collected at its n+ diffusions. The spacing of a neighbouring pair is therefore measured from every p+ diffusion on net P to every n+ diffusion on net Q, and the spacing of a same-value pair between every diffusion on either net. "On the net" means every source or drain diffusion electrically connected to it: ring drains, transmission-gate diffusions on the node side and any series-stack device that ends on it. The direction of each neighbouring pair is taken from the schematic's gate connections, never from the order in which a ring is listed. Every pair keeps the template's 2.0 um.

Each ring thus gives six pairs: two same-value pairs and four neighbouring pairs. ku_dicedff_x1 has two rings (master MA to MD, slave SA to SD) and lists 12 ring pairs. ku_scdrldff_x1 has six rings (DICE1 to DICE6), which share single nodes but no pair, and lists 36 ring pairs. The multi-bit cells list the pairs of every bit.

The sketch run ``benches/sketch/dice_pair_strike.py`` (one DICE ring, 8 transistors, W 0.5 um and 0.75 um, typical corner, 25 C, 2 fF per node) showed this at 45 fC and at 20 fC. Each neighbouring pair flipped the ring at one stored value and recovered at the other, and each same-value pair flipped it at both. At SA = 1 the pair (SB, SC) flipped the ring from 6 fC on and the pair (SA, SC) from 10 fC on.

Clock branches
--------------

Every clock branch is an inverter pair (NCK and CK) from CLK. A branch writes exactly one node of each ring that it serves, through the transmission gate or clocked inverter that its NCK and CK nets open. A branch that wrote two nodes of one ring could flip the ring alone, since one strike on its NCK net would open both writes.

For every two branches of a cell, all four net pairs are sensitive pairs: NCK with NCK, CK with CK, and NCK of each branch with CK of the other. A strike that pulls both NCK nets low opens the write paths of both branches, as a strike on one shared clock net would. In addition, the NCK and CK nets of each branch form a sensitive pair with every storage node of each ring that the branch writes into: a strike that opens the write of one node while it moves that node's same-value partner defeats the ring as a double strike on the pair would. The spacing of a clock pair is measured between every diffusion on either net.

Single-node strikes
-------------------

The strike bench (``python3 -m kudice.harden.bench seu``, the ``seu_dice`` bench of ``signoff/kudice.toml``) strikes every net of a cell's schematic except the supplies and the input pins, on the netlist that ``signoff extract`` writes of the cell's layout. A net is struck in hold mode of the latch that owns it. The storage nets of each latch are listed under ``storage`` in the cell description, with the CLK level at which the latch holds under ``hold``. A series-stack net belongs to a latch when it drives no gate and its channel ends, supplies apart, are storage nets of that latch alone. Every other net belongs to no latch (the clock branches, the output stage and Q) and is struck twice, once with CLK low and once with CLK high. The lower critical charge of the two enters ``qcrit_min_fc``. Every case is run at both stored values, with D at the opposite of the stored value.

A net is struck only in the sense that a particle can give it. Charge collected at an n+ diffusion lowers a node and charge collected at a p+ diffusion raises it, so a net at 1 is struck (downward) only if it has n+ diffusion, and a net at 0 (upward) only if it has p+ diffusion. The kinds are read from the netlist that the bench simulates: a net has n+ diffusion if it is the source or drain of an ``sg13_lv_nmos`` there, and p+ if it is the source or drain of an ``sg13_lv_pmos``. The inner node of a PMOS series stack (MAP, MCP, SAP, SCP, TSAP and TSCP of ku_dicedff_x1) has p+ diffusion alone and is struck only where it sits at 0, and the inner node of an NMOS stack (MAN, MCN, SAN, SCN, TSAN and TSCN) only where it sits at 1. A case without the needed diffusion is left out, and the bench prints a ``no case:`` line for it. A device line whose model is not a transistor of the kit, or that cannot be read, stops the bench with the file and line.

Each phase has a transient of its own. A transient holds one strike:

==================  ==========  ==========  ============================================================
Event               CLK high    CLK low
==================  ==========  ==========  ============================================================
CLK rises           0.5 ns      0.5 ns      stores the value
D moves             0.7 ns      0.7 ns      to the opposite value
strike              1.4 ns
CLK falls           2.9 ns      1.4 ns
strike                          1.9 ns
CLK rises           3.7 ns      3.4 ns      stores the opposite value
end                 4.9 ns      4.6 ns      the capture is judged 0.1 ns before
==================  ==========  ==========  ============================================================

The strike falls 1.5 ns before the clock edge that ends its phase, as in the first bench, and the capture is judged 1.1 ns after the rising edge, since Q of ku_dicedff_x1 takes 0.75 ns to rise at ss. Clock and data ramps take 40 ps, and Q is loaded with 5 fF. The transient starts from 0 V on every node (``uic``) and not from an operating point, because a DICE in hold has several operating points and ngspice's gmin stepping failed on the schematic of ku_dicedff_x1. The first clock edge writes both latches before any strike.

A run without a strike, one for each cell, stored value and phase, gives the level of every struck net at the strike time and of every storage net 0.1 ns before the clock edge that follows the strike. The bench stops if that run does not hold the value to the second rising edge and store its opposite there. The level at the strike time sets the sense of the current and, with the diffusions, whether the net is struck at all.

The master holds from the rising edge of CLK on, while the slave is being written, so the bench also strikes the master right after a capture that moves Q. Every net that the master owns (MA to MD, their stack nets MAP, MAN, MCP and MCN, and DB) is struck at both stored values, one strike a transient:

==================  ==============  ============================================================
Event               Time            Note
==================  ==============  ============================================================
CLK rises           0.5 ns          stores the opposite value
CLK falls           1.0 ns
D moves             1.1 ns          to the value
CLK rises           1.8 ns          stores the value, so Q moves
D moves             2.0 ns          back to the opposite, 200 ps after the edge
strike              S + 0 to 150    at S, 50, 100 or 150 ps after S
CLK falls           3.7 ns
CLK rises           4.5 ns          stores the opposite value
end                 5.7 ns          the capture is judged 0.1 ns before
==================  ==============  ============================================================

S is the moment at which the last of the clock-branch nets (NCKA, CKA, NCKC and CKC) has crossed half the supply after the edge at 1.8 ns. A run without a strike for each stored value measures it, and the bench prints it (121.1 and 119.1 ps after the edge at tt, 192.1 and 189.7 ps at ss, with 1 and 0 stored, in the runs of the results below). The same run gives the level of each struck net at each strike time and of each storage net 0.1 ns before CLK falls. It must hold the opposite value before the edge at 1.8 ns, the value from 1 ns after the strike to the edge at 4.5 ns, and store the opposite there. Strike times are rounded to 0.1 ps, because the source's delay is written with six digits and a source that starts before the first breakpoint adds a ramp from the time point before it to the integral of its charge. These cases use the ladder of a storage net, enter ``qcrit_min_fc`` and print ``miss:`` lines. Q is still moving at their strike time, so they give no glitch figure. The clock branches and the slave's nets are not struck early, and the kit's flip-flop is not struck early either.

After each strike Q must be back within 10 % of its rail 1 ns after the strike and stay there until the second rising edge, which must then store the opposite value. Every storage net must be within 10 % of the supply of its level in the run without a strike 0.1 ns before the clock edge that follows the strike (the falling edge for a strike with CLK high, the rising edge for one with CLK low), and not at a fixed time after the strike. A node of a transparent latch is still being written at the strike time, and a large strike can take longer than 1 ns to undo, as after 170 fC on MAP of the first layout, where SA was back within 10 % of its rail 10 ps after the 1 ns point. A run that fails either counts as an upset. The second kind is printed as Q recovering with a storage net left flipped.

The ladders are those of the architecture. A clock net, one that no latch owns and that gates a device with a channel end on a storage net, is run at every 2.5 fC from 2.5 to 45 fC, since its response is not monotonic. Every other net is run at 15, 30 and 45 fC. The upper rung, 200 fC, runs only where none of those upset. The bench then bisects inside the lowest failing interval to 0.5 fC, in the fixed count of halvings that brings that interval to 0.5 fC or less (three for a clock interval of 2.5 fC, five for 15 fC, nine for 45 to 200 fC), and prints the middle of the last interval. Because 45 fC is a rung, that middle lies on the same side of 45 fC as the true figure. A net that survives 200 fC is printed as 200 fC, with a note that it survives the whole ladder.

The kit's flip-flop needs only its least critical charge. All its cases share one ladder of 2.5, 5, 7.5, 10, 15, 20, 30 and 45 fC, run rung by rung: every case runs a rung in the same round, and the ladder stops at the first rung at which any case upsets. Only the cases that upset there are bisected, so ``ref_qcrit_min_fc`` is exact, and the others print the rung that they survived as ``ref_survived_fc``. If no case upsets at 45 fC, the ladder goes on at 90 and 200 fC, and the row ``dice_ref_qcrit`` (at most 45 fC) fails.

Only the 45 fC run of each case gives a glitch figure: the time that Q spends more than half the supply away from its stored value, from the strike to the next clock edge. A run after which Q does not recover prints a ``miss:`` line and no glitch, and the kit's flip-flop gets no glitch figure. Every upset at or below 45 fC is named in a ``miss:`` line, one line for each case and kind of upset with the charges at which it was seen.

==========================  ===========================================================================
Line                        Meaning
==========================  ===========================================================================
``qcrit_fc``                critical charge of one net of the hardened cell, stored value and CLK level
``ref_qcrit_fc``            the same for a case of the kit's flip-flop that upset where its shared ladder stopped
``ref_survived_fc``         the rung at which the kit's shared ladder stopped, for a case that survived it
``no case:``                a net and stored value that the bench does not strike, for want of the diffusion
``q_glitch_ps``             the glitch after 45 fC on one net, stored value and CLK level, where Q recovers
``qcrit_min_fc``            the least ``qcrit_fc``, judged by the row ``dice_qcrit`` (at least 45 fC)
``ref_qcrit_min_fc``        the least ``ref_qcrit_fc``, judged by the row ``dice_ref_qcrit`` (at most 45 fC)
``qcrit_min_fc at:``        the case of the least figure, and how many other cases share it (the same for ``ref_``)
``q_glitch_max_ps``         the longest ``q_glitch_ps``
``miss:``                   an upset at or below 45 fC
==========================  ===========================================================================

The strike is a double-exponential current (rise 0.1 ps, fall 3.0 ps), written as ngspice's EXP source with equal delays and a peak of the charge divided by 2.9 ps. ngspice places no time point inside the 0.1 ps rise by itself, so a PWL source into a resistor places breakpoints after each strike: every 0.1 ps for 0.5 ps, every 0.5 ps to 3 ps and every 1 ps to 20 ps, so that the step is 1 ps or less in the strike window. The maximum step is 20 ps elsewhere. A 0 V source in series carries each strike's current, which the bench writes and integrates by trapezoids from 10 ps before the strike to 300 ps after it. A run whose charge differs from the request by more than 2 % is void and stops the bench. ngspice's own ``meas integ`` of that current read 48.7 fC for a 45 fC strike on SB at the 20 ps step, while its time points integrate to 45.02 fC, so the bench does not use it.

One start of ngspice runs several transients of one cell, stored value and phase, at most 12, with the strike sources altered between them (``alter``): a source on every net struck in any of them, those not struck in a transient set to nothing. Each start costs about 0.3 s before its first time point, so a net's rungs and the kit's cases at a rung share starts. The transients are the same as one transient per start: ``seu_dice`` at tt gave the same outcome for every strike both ways (2026-12-20, on the first layout and before the strikes after a capture).

The bench's settings were compared with the first bench's transient (7.2 ns with both phases, breakpoints every 0.02 ps for 0.5 ps, every 0.1 ps to 3 ps, every 0.5 ps to 20 ps and every 2 ps to 200 ps, a 5 ps step elsewhere) run at half of every one of those steps (``tests/test_crosscheck_seu.py``, tt, run in CI). The critical charges of net6 (stored 1 and 0, CLK high) and net2 (stored 1, CLK low) of sg13g2_dfrbp_1 must agree within 0.5 fC and the glitch after 45 fC on SB of ku_dicedff_x1 (stored 1, CLK low) within 2 ps. The same file compares the charge of a 45 fC strike on MA of ku_dicedff_x1 with the integral of the same source in a separate run at a uniform 0.005 ps step, the moment at which the clock branches have switched after a capture (stored 1) with ngspice's own measure of each branch in a separate deck at a 1 ps step, within 3 ps, and the outcomes of two master cases right after a capture (MD with 1 stored at the switch, MA with 1 stored 50 ps after it) with the same cases at half of every step. A run of that file on 2026-12-21 gave 7.34 fC on the bench and 7.34 fC on the first bench at half step for both cases of net6, 7.34 and 7.03 fC for net2 (the middles of neighbouring 0.31 fC intervals), a glitch of 172.37 ps against 171.34 ps, 45.016 fC delivered against 45.000 fC in the separate run, a switch 121.1 ps after CLK against 121.4 ps, and the same outcome at every rung for both master cases, each surviving 200 fC.

Results of ku_dicedff_x1
------------------------

The figures below are from the ``seu_dice`` bench at tt and at ss on 2026-12-21, both corners at once with 4 workers each on 8 cores (``python3 -m kudice.harden.bench seu ku_dicedff_x1 --reference sg13g2_dfrbp_1 --workers 4``), on the extracted netlist of the layout in which clocked inverters write the slave (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). Critical charges are in fC and glitches in ps. Where a net is struck in both clock phases, the lower critical charge and the longer glitch are given. A glitch of 0 means that Q never came within half the supply of the wrong value.

=================================  ======  ============  ============  =========  =========
Net of ku_dicedff_x1               Stored  Qcrit tt      Qcrit ss      Glitch tt  Glitch ss
=================================  ======  ============  ============  =========  =========
SB                                 1       200 or more   200 or more   172.4      274.0
SB                                 0       200 or more   200 or more   152.0      259.7
SC                                 1       200 or more   200 or more   82.2       132.1
QN                                 1       200 or more   200 or more   79.4       125.3
QN                                 0       200 or more   200 or more   86.4       129.6
Q                                  1       200 or more   200 or more   49.6       69.3
Q                                  0       200 or more   200 or more   42.7       62.3
master, right after a capture      either  200 or more   200 or more   none       none
every other case                   either  200 or more   200 or more   0          0
=================================  ======  ============  ============  =========  =========

``qcrit_min_fc`` is 200 fC (200 fC or more) at tt and at ss, over 103 cases at tt and 100 at ss, of which 53 and 49 are master cases right after a capture, so the row ``dice_qcrit`` (at least 45 fC) passes at both corners. ``q_glitch_max_ps`` is 172.37 ps at tt and 273.97 ps at ss, both after a strike on SB with 1 stored. No strike of the bench upset the cell below 200 fC. These figures hold for the bench's strike times: 1.5 ns before the clock edge that ends the struck net's phase, and for the master's nets also 0, 50, 100 and 150 ps after the clock branches switch on a capture that moves Q. A strike on DB while the master is open, shortly before the capturing edge, changes the value captured, as a glitch on D would. The inner nodes of the stacks are left out at the level where their one kind of diffusion cannot move them (``no case:``), and so are the inner nodes of the clocked inverters that write the slave, TSAP and TSCP at 1 and TSAN and TSCN at 0 in every case of the slave's hold phase. A strike on SB reaches Q through two inverters, and strikes on QN and Q glitch Q with any output stage. A strike that raises SC with 1 stored turns on the pull-down of SB, whose NMOS SC gates, so SB dips and Q with it.

The kit's sg13g2_dfrbp_1 was struck by the same bench on its GDS extracted by ``signoff extract``, with RESET_B held at 1, on its shared ladder:

=================================  ======  ============  ============
Case of sg13g2_dfrbp_1             Stored  Qcrit tt      Qcrit ss
=================================  ======  ============  ============
net2 (slave), CLK low              1       7.34          5.78
net6 (master), CLK high            1       7.34          6.41
net6 (master), CLK high            0       7.34          6.41
every other case                   either  above 7.5     above 7.5
=================================  ======  ============  ============

At both corners the ladder ran 2.5, 5 and 7.5 fC and stopped at 7.5 fC, where these three cases upset, and the other 33 cases survived 7.5 fC and were not run again. ``ref_qcrit_min_fc`` is 7.34 fC at tt and 5.78 fC at ss, so the row ``dice_ref_qcrit`` (at most 45 fC) passes. The bench before the diffusion rule, with its 7.2 ns transient and 5 ps step, gave 7.03 fC at tt on net2; the difference comes from the bench's settings, which ``tests/test_crosscheck_seu.py`` compares with the first bench's at half step.

Both nodes of each same-value pair were also struck at once, each with 45, 90 and 200 fC, in the hold phase of their latch, at both stored values (``make pairs``, ``python3 -m kudice.harden.bench pairs --charges 45 90 200``, on 2026-12-21 at tt and at ss). This gates nothing and shows why the pairs are kept apart. Every pair, (MA, MC), (MB, MD), (SA, SC) and (SB, SD), upset the cell at both values, at every charge and at both corners, with Q not recovering, as a DICE must.

Double-node strikes
-------------------

The double-node bench of ku_scdrldff_x1 strikes every pair of the nine storage nodes of each latch, 36 pairs, so that the five pair classes of the reference document (Sextuple Cross-Coupled-DICE Based Double-Node-Upset Recoverable and Low-Delay Flip-Flop for Aerospace Applications, Section 2.2) and every spaced ring pair are covered. Each pair is struck with 45 fC on each node, at both stored values, at the tt and ss corners. For the slave latch the class members are:

==============================  ======================================================================  =====
Class                           Members                                                                 Count
==============================  ======================================================================  =====
two common nodes                (N4, N5), (N4, N6), (N5, N6)                                            3
two complements of one node     (N4B1, N4B2), (N5B1, N5B2), (N6B1, N6B2)                                3
two complements of one ring     (N4B1, N5B1), (N4B2, N6B1), (N5B2, N6B2)                                3
common node and own complement  (N4, N4B1), (N4, N4B2), (N5, N5B1), (N5, N5B2), (N6, N6B1), (N6, N6B2)  6
complement and a far node       (N4B1, N6), (N4B2, N5), (N5B1, N6), (N5B2, N4), (N6B1, N5), (N6B2, N4)  6
==============================  ======================================================================  =====

The other 15 pairs are six neighbouring ring pairs, such as (N4B1, N5), and nine complement pairs across rings, such as (N4B1, N5B2). The master latch has the same pairs with N1 to N3 in place of N4 to N6. The double-node bench also strikes each branch's NCK and CK nets together with each storage node of the rings that the branch writes, in both clock phases. The P/N ratio sweep of the common-node stages (design review R10) runs (N4, N5), (N4, N6) and (N5, N6), because N6 also drives the output stage and its parasitics differ.

Bench run time
--------------

The bench prints its count of ngspice starts, of transients and their seconds of simulation for each cell and corner. Seconds of simulation are the CPU time of each ngspice process, which the pool takes as it reaps the process, since the wall time of a run grows with the load on the machine. The bench at tt and at ss at once, with 4 workers each on 8 cores, as under sign-off, printed on 2026-12-21:

===============  ======  ==============  ==========  =====================
Cell             Corner  ngspice starts  Transients  Seconds of simulation
===============  ======  ==============  ==========  =====================
ku_dicedff_x1    tt      70              658         561
sg13g2_dfrbp_1   tt      25              121         67
ku_dicedff_x1    ss      72              646         569
sg13g2_dfrbp_1   ss      25              121         66
===============  ======  ==============  ==========  =====================

Under ``signoff run`` on the same day, where the two corners also ran at once with 4 workers each, beside the model checks, the bench printed 583 s at tt and 558 s at ss (524 and 500 s of them for ku_dicedff_x1). ``seu_dice`` at both corners thus took 1,263 s of simulation in the first run and 1,141 s in the second, over the 800 s of the architecture's share for ku_dicedff_x1 with the kit's flip-flop, and the budget is listed in ``signoff/pending``. Of ku_dicedff_x1's 658 transients at tt, 6 are runs without a strike (one a stored value and phase, and one capture a stored value), 304 the 16 clock cases at 19 rungs each, 136 the 34 other cases at the bench's strike time at 4 rungs, and 212 the 53 master cases right after a capture at 4 rungs; no case upset, so none was bisected. At ss one more stack net is struck at the bench's strike time and four fewer right after a capture, since their levels differ. A transient right after a capture runs 5.7 ns against 4.6 and 4.9 ns, and took about 1.0 s against 0.8 s. The kit's flip-flop ran 4 runs without a strike, 3 rungs of each of its 36 cases and 3 halvings of each of its 3 failing cases. ``tests/test_seu_runs.py`` holds these counts of transients at tt, and the starts of ngspice at 8 workers, by replaying the outcomes of a recorded run (``tests/cases/seu_dice_runs_tt.csv``, written by ``make seu-runs``).

The other benches are not built. A projection scales the time of a transient by the count of devices, from ku_dicedff_x1's 0.86 s at 46 devices, and the count of transients by the count of cases, from its 652 transients a corner; each bench includes the kit's flip-flop at 133 s for both corners. ``seu_scdrl`` (about 105 devices, so about 2.0 s a transient, and about 1,450 transients a corner with its 144 double-node transients) comes to about 5,800 s at both corners, ``seu_dice2`` (92 devices, with the same net of every bit struck in one transient, so about ku_dicedff_x1's count of transients) about 2,370 s, and ``seu_dice4`` (184 devices) about 4,620 s. With seu_dice and the rewired fault's rerun of it at 1,263 s each, the four benches come to about 15,300 s against the 9,600 s of the benches' budget. This is arithmetic on cells that are not built, not a measurement.

The start-up file of every run folder sets ``set num_threads=1`` as well as ``OMP_NUM_THREADS=1``. ngspice 45 starts two threads of its own otherwise, and in the sketch run eight such runs side by side took 1.7 s to 21 s each against 0.4 s to 0.75 s with one thread.
