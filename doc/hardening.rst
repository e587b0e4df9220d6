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

Every clock branch is an inverter pair (NCK and CK) from CLK. A branch writes exactly one node of each ring that it serves, through the transmission gates on NCK and CK. A branch that wrote two nodes of one ring could flip the ring alone, since one strike on its NCK net would open both writes.

For every two branches of a cell, all four net pairs are sensitive pairs: NCK with NCK, CK with CK, and NCK of each branch with CK of the other. A strike that pulls both NCK nets low opens the write paths of both branches, as a strike on one shared clock net would. In addition, the NCK and CK nets of each branch form a sensitive pair with every storage node of each ring that the branch writes into: a strike that opens the write of one node while it moves that node's same-value partner defeats the ring as a double strike on the pair would. The spacing of a clock pair is measured between every diffusion on either net.

Single-node strikes
-------------------

The strike bench (``python3 -m kudice.harden.bench seu``, the ``seu_dice`` bench of ``signoff/kudice.toml``) strikes every net of a cell's schematic except the supplies and the input pins, on the netlist that ``signoff extract`` writes of the cell's layout. A net is struck in hold mode of the latch that owns it. The storage nets of each latch are listed under ``storage`` in the cell description, with the CLK level at which the latch holds under ``hold``. A series-stack net belongs to a latch when it drives no gate and its channel ends, supplies apart, are storage nets of that latch alone. Every other net belongs to no latch (the clock branches, the output stage and Q) and is struck twice, once with CLK low and once with CLK high. The lower critical charge of the two enters ``qcrit_min_fc``. Every case is run at both stored values, with D at the opposite of the stored value.

Each transient holds one strike:

==========  ============================================================
Time (ns)   Event
==========  ============================================================
1.0         CLK rises and stores the value
1.3         D moves to the opposite value
2.2         strike on a net struck with CLK high
3.7         CLK falls
4.2         strike on a net struck with CLK low
5.7         CLK rises and stores the opposite value
7.2         end of the transient
==========  ============================================================

Clock and data ramps take 40 ps, and Q is loaded with 5 fF. The transient starts from 0 V on every node (``uic``) and not from an operating point, because a DICE in hold has several operating points and ngspice's gmin stepping failed on the schematic of ku_dicedff_x1. The first clock edge writes both latches before any strike.

A run without a strike, one for each cell and stored value, gives the level of every struck net at each strike time and of every storage net 1 ns later. The bench stops if that run does not hold the value through both phases and store its opposite at 5.7 ns. The level at the strike time sets the sense of the current: charge is taken out of a net at 1 and put into a net at 0.

After each strike Q must be back within 10 % of its rail 1 ns after the strike and stay there until the edge at 5.7 ns, which must then store the opposite value. Every storage net must be within 10 % of the supply of its level in the run without a strike, 1 ns after the strike. A run that fails either counts as an upset. The second kind is printed as Q recovering with a storage net left flipped.

The charge ladder is 5, 10, 15, 20, 25, 30, 35, 40, 45, 60, 90, 135 and 200 fC. Clock nets, whose response is not monotonic, get 2.5 fC steps from 2.5 to 45 fC in addition. A clock net here is a net that no latch owns and that gates a device with a channel end on a storage net. The rungs up to 45 fC run first, and the upper rungs only where none of them upset. The bench then bisects inside the lowest failing interval to 0.5 fC, in at most 8 steps, and prints the middle of the last interval. Because 45 fC is a rung, that middle lies on the same side of 45 fC as the true figure. A net that survives every rung is printed as 200 fC, with a note that it survives the whole ladder. The kit's flip-flop runs the same ladder, so its ``ref_qcrit_min_fc`` is always a measured figure.

Only the 45 fC run of each case gives a glitch figure: the time that Q spends more than half the supply away from its stored value, from the strike to the next clock edge (3.7 ns or 5.7 ns). A run after which Q does not recover prints a ``miss:`` line and no glitch, and the kit's flip-flop gets no glitch figure. Every upset at or below 45 fC is named in a ``miss:`` line, one line for each case and kind of upset with the charges at which it was seen.

==========================  ===========================================================================
Line                        Meaning
==========================  ===========================================================================
``qcrit_fc``                critical charge of one net of the hardened cell, stored value and CLK level
``ref_qcrit_fc``            the same for the kit's flip-flop
``q_glitch_ps``             the glitch after 45 fC on one net, stored value and CLK level, where Q recovers
``qcrit_min_fc``            the least ``qcrit_fc``, judged by the row ``dice_qcrit`` (at least 45 fC)
``ref_qcrit_min_fc``        the least ``ref_qcrit_fc``, judged by the row ``dice_ref_qcrit`` (at most 45 fC)
``q_glitch_max_ps``         the longest ``q_glitch_ps``
``miss:``                   an upset at or below 45 fC
==========================  ===========================================================================

The strike is a double-exponential current (rise 0.1 ps, fall 3.0 ps), written as ngspice's EXP source with equal delays and a peak of the charge divided by 2.9 ps. ngspice places no time point inside the 0.1 ps rise by itself, so a PWL source into a resistor places breakpoints after each strike: every 0.02 ps for 0.5 ps, every 0.1 ps to 3 ps, every 0.5 ps to 20 ps and every 2 ps to 200 ps. The maximum step is 5 ps elsewhere. A 0 V source in series measures the charge that each strike delivers, and a run whose charge differs from the request by more than 2 % is void and stops the bench.

The step was checked at half of every one of these values (``tests/test_crosscheck_seu.py``, tt): the critical charge of net6 of sg13g2_dfrbp_1 (stored 1, CLK high) came out 7.34 fC at both steps, and the glitch after 45 fC on SB of ku_dicedff_x1 (stored 1, CLK low) 141.1 ps at both. The same test compares the charge of a 45 fC strike on MA of ku_dicedff_x1 with the integral of the same source in a separate run at a uniform 0.005 ps step: 45.004 fC against 45.000 fC.

Results of ku_dicedff_x1
------------------------

The figures below are from ``make seu`` at tt and at ss on 2026-12-20, on the layout that the router of the plans report draws (the ``seu_dice`` bench, extracted netlists, tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). The layout before it gave 169.66 and 156.46 fC, both on MAP, and no strike on MCP below 200 fC. Critical charges are in fC and glitches in ps. Where a net is struck in both clock phases, the lower critical charge and the longer glitch are given. A glitch of 0 means that Q never came within half the supply of the wrong value.

=================================  ======  ============  ============  =========  =========
Net of ku_dicedff_x1               Stored  Qcrit tt      Qcrit ss      Glitch tt  Glitch ss
=================================  ======  ============  ============  =========  =========
SB                                 1       200 or more   200 or more   142.6      187.2
SB                                 0       200 or more   200 or more   126.1      216.0
QN                                 1       200 or more   200 or more   79.4       121.9
QN                                 0       200 or more   200 or more   87.5       129.9
Q                                  1       200 or more   200 or more   48.5       69.0
Q                                  0       200 or more   200 or more   42.1       62.3
MAP                                0       197.3         167.9         0          0
MCP                                0       179.1         160.0         0          0
every other net, both values       either  200 or more   200 or more   0          0
=================================  ======  ============  ============  =========  =========

``qcrit_min_fc`` is 179.05 fC at tt and 160.01 fC at ss, so the row ``dice_qcrit`` (at least 45 fC) passes at both corners, and ``q_glitch_max_ps`` is 142.61 ps at tt and 215.97 ps at ss, both after a strike on SB. No single strike on a storage net, a clock branch or a series-stack net of the rings upset the cell below 200 fC, apart from MAP and MCP holding 0, after which Q recovered but SA or SC was left flipped. A strike on SB reaches Q through two inverters, as the architecture's first bench found, and strikes on QN and Q glitch Q with any output stage.

The kit's sg13g2_dfrbp_1 was struck by the same bench on its GDS extracted by ``signoff extract``, with RESET_B held at 1:

=================================  ======  ============  ============
Net of sg13g2_dfrbp_1              Stored  Qcrit tt      Qcrit ss
=================================  ======  ============  ============
net2 (slave)                       1       7.0           5.8
net6 (master)                      1       7.3           6.4
net6 (master)                      0       7.3           6.4
net5 (slave)                       1       9.8           8.3
net5 (slave)                       0       11.1          9.5
net9 (master stack)                0       13.0          31.4
clkneg                             1       15.8          13.9
net3 (slave stack)                 1       40.2          39.2
net7 (master stack)                0       52.3          70.1
net12 (slave stack)                1       52.3          200 or more
clkpos                             1       118.7         200 or more
every other net and value          either  200 or more   200 or more
=================================  ======  ============  ============

``ref_qcrit_min_fc`` is 7.03 fC at tt and 5.78 fC at ss, so the row ``dice_ref_qcrit`` (at most 45 fC) passes. net4, the master's second node, survives every charge of the ladder at both values, as in the architecture's first bench.

Both nodes of each same-value pair were also struck at once with 45 fC each, in the hold phase of their latch, at both stored values (``make pairs``, ``python3 -m kudice.harden.bench pairs``, on 2026-12-20 at tt and at ss, with the same outcome at both corners). This gates nothing and shows why the pairs are kept apart:

============  ==========================  ==========================
Pair          Stored 1                    Stored 0
============  ==========================  ==========================
(MA, MC)      Q does not recover          Q does not recover
(MB, MD)      recovers                    recovers
(SA, SC)      Q does not recover          Q does not recover
(SB, SD)      recovers                    Q does not recover
============  ==========================  ==========================

The pairs of the clock-gated nodes (MA, MC) and (SA, SC) upset the cell at both values, as a DICE must. The complement pairs recover at 45 fC except (SB, SD) with 0 stored, and they stay sensitive pairs because of that case. Why (MB, MD) recovers was not studied further.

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

``benchmarks/harden.py`` (``make benchmark``) ran ``seu_dice`` three times at each corner on 8 cores on 2026-12-20. The median was 336 s at tt (335 to 393 s) and 349 s at ss (336 to 391 s), so the bench takes about 686 s, 11.4 minutes, of the 20-minute budget for every bench of the library at both corners. One run at tt (``make seu``) made 1,674 ngspice runs with 2,734 s of simulation: 908 runs and 1,717 s for ku_dicedff_x1 (23 nets, 58 cases) and 766 runs and 1,017 s for sg13g2_dfrbp_1. A net that survives the ladder takes 13 runs, or 22 for a clock net.

The other benches are not built. Scaled by their count of cases and by device count against ku_dicedff_x1's 1.9 s a run, ``seu_scdrl`` (about 51 nets, with its double-node strikes and the kit's flip-flop) would take about 35 minutes at both corners, ``seu_dice2`` about 25 and ``seu_dice4`` about 80, so the set is about seven times over the budget, and ``seu_dice4`` at one corner would pass the 30-minute limit of one bench run. The budget row stays open in ``signoff/pending``. Several strikes per transient, fewer upper rungs for nets that survive 45 fC, or striking one bit of a multi-bit cell with the shared nets are the choices left, and none of them is made here.

The start-up file of every run folder sets ``set num_threads=1`` as well as ``OMP_NUM_THREADS=1``. ngspice 45 starts two threads of its own otherwise, and in the sketch run eight such runs side by side took 1.7 s to 21 s each against 0.4 s to 0.75 s with one thread.
