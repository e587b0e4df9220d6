Hardening rules for the flip-flops and their benches
====================================================

The rules below apply to parts that are not built yet: ku_dicedff_x1, ku_scdrldff_x1, ku_dicedff2_x1, ku_dicedff4_x1 and the ``seu_*`` benches. They refine the architecture's sections on flip-flop circuits, multi-bit flip-flops and hardening benches, and they hold from the first commit of each part. Each open item is listed in ``signoff/pending``.

Sensitive pairs of a DICE ring
------------------------------

A DICE ring has four nodes X0 to X3. X0 and X2 hold the stored value and X1 and X3 its complement. Two kinds of node pair upset the ring when one particle strikes both nodes:

* the same-value pairs (X0, X2) and (X1, X3), at either stored value;
* every neighbouring pair (Xi, Xi+1), taken round the ring. Such a pair flips the ring when Xi holds 0 and Xi+1 holds 1, so that the strike raises Xi and lowers Xi+1. Both nodes then float, and the two other nodes each have both devices on and settle in the flipped state.

A node at 0 is raised by charge collected at its PMOS drain, and a node at 1 is lowered by charge collected at its NMOS drain. The spacing of a neighbouring pair is therefore measured from the PMOS drain diffusions of Xi to the NMOS drain diffusions of Xi+1. The spacing of a same-value pair is measured between all drain diffusions of its two nodes. Every pair keeps the template's 2.0 um.

Each ring thus gives six pairs: two same-value pairs and four neighbouring pairs. ku_dicedff_x1 has two rings (master MA to MD, slave SA to SD) and lists twelve ring pairs. ku_scdrldff_x1 has six rings (DICE1 to DICE6) and lists every pair of each ring once; a pair that two rings share is listed once. The multi-bit cells list the pairs of every bit.

The sketch run ``benches/sketch/dice_pair_strike.py`` (one DICE ring, 8 transistors, W 0.5 um and 0.75 um, typical corner, 25 C, 2 fF per node) showed this at 45 fC and at 20 fC. Each neighbouring pair flipped the ring at one stored value and recovered at the other, and each same-value pair flipped it at both. At SA = 1 the pair (SB, SC) flipped the ring from 6 fC on and the pair (SA, SC) from 10 fC on.

Clock branch pairs
------------------

Every clock branch has two nets, NCK and CK. For every two branches of a cell, all four net pairs are sensitive pairs: NCK with NCK, CK with CK, and NCK of each branch with CK of the other. A strike that pulls both NCK nets low opens the write paths of both branches, as a strike on one shared clock net would. The spacing is measured between all drain diffusions of the two nets, and the cell's YAML lists the four pairs.

Single-node strikes on clock nets
---------------------------------

A clock net belongs to no latch. Every internal clock net is therefore struck twice at each stored value, once with CLK low and once with CLK high, each time with D at the opposite of the stored value. The lower critical charge of the two is the node's figure and enters ``qcrit_min_fc``. Storage, output-stage and series-stack nodes are struck in hold mode of the latch that owns them, as the architecture states.

Double-node strikes
-------------------

The double-node bench of ku_scdrldff_x1 strikes every member of each of the five pair classes of the reference document (Sextuple Cross-Coupled-DICE Based Double-Node-Upset Recoverable and Low-Delay Flip-Flop for Aerospace Applications, Section 2.2), not one representative. For the slave latch these are:

=============================  =====================================================================  =====
Class                          Members                                                                Count
=============================  =====================================================================  =====
two common nodes               (N4, N5), (N4, N6), (N5, N6)                                           3
two complements of one node    (N4B1, N4B2), (N5B1, N5B2), (N6B1, N6B2)                               3
two complements of one ring    (N4B1, N5B1), (N4B2, N6B1), (N5B2, N6B2)                               3
common node and own complement (N4, N4B1), (N4, N4B2), (N5, N5B1), (N5, N5B2), (N6, N6B1), (N6, N6B2) 6
complement and a far node      (N4B1, N6), (N4B2, N5), (N5B1, N6), (N5B2, N4), (N6B1, N5), (N6B2, N4) 6
=============================  =====================================================================  =====

The master latch has the same 21 members with N1 to N3 in place of N4 to N6. Each member is struck at 45 fC at both stored values and both corners. The P/N ratio sweep of the common-node stages (design review R10) runs (N4, N5), (N4, N6) and (N5, N6), because N6 also drives the output stage and its parasitics differ.

Bench run time
--------------

Every row of the specification needs a critical charge of at least 45 fC and no more. In ``signoff run`` the ladder therefore stops at 45 fC (5, 10, 15, 20, 25, 30, 35, 40 and 45 fC), and a node that survives 45 fC is printed as 45 fC. The steps at 60, 90, 135 and 200 fC, and the bisection above 45 fC, run in ``make datasheets`` for the datasheets only.

One transient holds several strikes: the ladder charges of one node and stored value are struck one after the other, and the cell is written again through D and CLK between strikes, so that each strike starts from a settled state. A strike that is not recovered ends that transient, and the following charges of the ladder run in a new one.

For the four hardened cells (172 storage, clock and series nets) the whole ladder is 8,944 runs at both corners and both stored values, 37 minutes on 8 cores at 2 s a run, against a budget of 20 minutes. Stopping at 45 fC leaves 6,192 runs (26 minutes), and several strikes per transient bring it within budget. A 2-core machine needs about four times as long.

Every bench and characterisation deck sets ``set num_threads = 1`` in its control block as well as ``OMP_NUM_THREADS=1``. ngspice 45 starts two threads of its own otherwise, and in the sketch run eight such runs side by side took 1.7 s to 21 s each against 0.4 s to 0.75 s with one thread. Each strike also places a time point at its start through a one-shot PULSE source, because a 1 ps maximum step alone stepped over the 0.1 ps rise and delivered 12.7 % too much charge.
