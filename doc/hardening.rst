Hardening rules for the flip-flops and their benches
====================================================

The rules below apply to ku_dicedff_x1, ku_scdrldff_x1, ku_dicedff2_x1, ku_dicedff4_x1 and the ``seu_*`` benches. Of these, only ku_dicedff_x1 is built so far, with its layout and its spacing report. They refine the architecture's sections on flip-flop circuits, multi-bit flip-flops and hardening benches, and they hold from the first commit of each part. Each open item is listed in ``signoff/pending``. The findings that led to them are in the project's design review.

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

Storage, output-stage and series-stack nodes are struck in hold mode of the latch that owns them, as the architecture states. A clock net belongs to no latch. Every internal clock net is therefore struck twice at each stored value, once with CLK low and once with CLK high, each time with D at the opposite of the stored value. The lower critical charge of the two is the node's figure and enters ``qcrit_min_fc``.

After each strike the bench compares Q and every storage node with their values before the strike, 1 ns after the strike and before anything else is driven. A node counts as recovered only if all of them are back within 10 % of their rails then, and the following clock edge captures correctly.

The charge ladder is 5, 10, 15, 20, 25, 30, 35, 40 and 45 fC for every net of a hardened cell, and 2.5 fC steps from 2.5 to 45 fC for clock nets, whose response is not monotonic. At the first failing step the bench bisects to 0.5 fC inside the lowest failing interval and stops that node. A net of a hardened cell that survives 45 fC is printed as 45 fC, because every hardened row needs at least 45 fC and no more. The kit flip-flop is never cut off: its ladder runs on through 60, 90, 135 and 200 fC until a step fails, so that its ``ref_qcrit_min_fc`` is a measured figure. A bench whose strikes do not land then shows as a failed reference row. The steps above 45 fC for the hardened cells run in ``make datasheets`` only.

One transient may hold several strikes on one node and stored value. The comparison above is made before each following strike, the cell is then written again through D and CLK, and the next strike starts only after the written state has settled.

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

For the four hardened cells (172 storage, clock and series nets) the full 13-step ladder is 8,944 runs at both corners and both stored values, 37 minutes on 8 cores at 2 s a run, against a budget of 20 minutes. Stopping at 45 fC leaves 6,192 runs (26 minutes) before the second clock phase, the finer clock ladder, the kit flip-flop, the double-node strikes and the ratio sweep are added. In the sketch run one transient with nine strikes took about 3.4 s against 5.9 s for nine single runs, since each ngspice run has about 0.3 s of fixed cost. Several strikes per transient therefore save little on their own, and the fit of the budget is not shown. The bench time is measured on ku_dicedff_x1 when it is first built, on the 8 cores of the CI machine, and the budget row stays in ``signoff/pending`` until the whole set is measured within it. A 2-core machine needs about four times as long and does not fit the CI limit.

Every bench and characterisation deck sets ``set num_threads = 1`` in its control block as well as ``OMP_NUM_THREADS=1``. ngspice 45 starts two threads of its own otherwise, and in the sketch run eight such runs side by side took 1.7 s to 21 s each against 0.4 s to 0.75 s with one thread. Each strike also places a time point at its start through a one-shot PULSE source, because a 1 ps maximum step alone stepped over the 0.1 ps rise and delivered 12.7 % too much charge.
