Design review
=============

This table follows each finding on the plan to its fix and to the test or run that covers it. A covering test that belongs to a part not built yet is named with that part and marked not yet run. Open items are also rows of ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 20 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q of ku_scdrldff_x1 taken straight from storage node N6
     - At 0.3 pF on Q, N6 is mid-rail when the slave closes after a 1 ns high phase, and the data is lost
     - high
     - Q driven from N6 by an output stage; the direct output kept only as a comparison
     - Logic and arc checks at every table point and a characterisation test at the largest load, with ku_scdrldff_x1 (step 5); not yet run
   * - R2
     - One clock net writes both nodes of a same-value pair
     - CLK high, D opposite, a strike on NCK writes MA and MC, and Q flips at 10 to 20 fC
     - high
     - Clock split into branches that each write one node of a ring; branch nets are sensitive pairs
     - ``seu_dice``: every clock branch net of ku_dicedff_x1 struck with CLK low and high, at both values, survives 200 fC at tt and ss (``signoff run``, 2026-12-20); ``seu_scdrl`` and ``seu_dice2``, ``seu_dice4`` (steps 5 and 8) not yet run
   * - R3
     - Bisection misreports a non-monotonic node
     - A clock node that fails at 20 to 35 fC and above 100 fC is reported near 90 fC
     - high
     - A fixed ladder first, bisection inside the lowest failing interval, a miss line for any failure at or below 45 fC
     - ``tests/test_upset.py``: a node that upsets from 20 to 35 fC and above 100 fC is reported at 20 fC, where a plain bisection settles above 100 fC
   * - R4
     - Ringed 12-track flip-flops cannot be routed on Metal1 and vertical Metal2
     - Three free horizontal tracks against at least nine nets across the densest cut
     - high
     - Metal2 in both directions inside flip-flops, the column above each pin kept free
     - The router has both (horizontal Metal2 in cells of kind flipflop, the Metal2 above each pin bar kept clear over its span); drc, lvs, lef and abutment of ku_dicedff_x1 and of the generator's flip-flop cases in ``signoff/cases.toml`` passed; the other flip-flops (steps 5 and 8) not yet built
   * - R5
     - Characterisation over its budget
     - About 11,600 bisection runs, 54 minutes on 8 cores against 12
     - high
     - Several offsets per transient, brackets from the neighbouring point, all bits in one run
     - Built with ku_dicedff_x1: five offsets a transient, each point started from its neighbours' prediction. ``make benchmark`` (3 runs, 8 cores) gives a median of 390 s for the four cells at both corners; the library's four flip-flops project to about 50 minutes, still over the budget, and open in ``signoff/pending``
   * - R6
     - Hardening benches over budget and past one bench run's 30-minute limit
     - ``seu_dice4`` alone about 36 minutes serially
     - medium
     - Benches run their cases in the characterisation pool, ladder first
     - ``seu_dice`` runs its cases in the characterisation pool, one ngspice thread each; its time is measured by ``benchmarks/harden.py`` (``doc/hardening.rst``, Bench run time). See also S5 and F6
   * - R7
     - A one-site ku_tap not clean beside every cell
     - Contacted ptap 0.105 um from an inverter's N+ Activ, below pSD.d
     - medium
     - Tap bands along the rails, NWell and tap pSD over the sides, side keep-outs from the rule table
     - ``signoff run``: abutment of every pair in every flip with ku_tap, and drc of each cell between taps. Run on ku_inv_x1, ku_buf_x4 and ku_tap; passed
   * - R8
     - Internal labels optional, but benches and the spacing report need them
     - Under the rewiring fault the changed layout has no net MA to strike
     - medium
     - A Metal1 text label on every internal net of a flip-flop
     - The generator labels every internal net of a cell of kind flipflop, and the bench stops on a named net missing from the netlist (``tests/test_upset.py``). The rewiring fault entry ``rewired_dice`` now routes and is caught by its strike bench in the faults check of the clean-clone .ci/run of 2026-12-20
   * - R9
     - Spacing traced through whole Activ polygons
     - The clean layout reports 0.00 um, since one strip joins every net
     - medium
     - Source and drain regions as Activ outside GatPoly, nets from their contacts, no tracing through supplies
     - ``tests/test_spacing.py`` keeps an inverter's Y drain and VSS source apart, and ``make spacing`` finds every pair of ku_dicedff_x1 at 2.0 um or more; the spacing fault entry is caught by the faults check of the clean-clone .ci/run of 2026-12-20 (D11)
   * - R10
     - Double-strike recovery depends on a narrow P/N ratio band
     - Recovery after a strike on (N4, N5) held only between ratios of about 1.8 and 2.2
     - medium
     - Ratio from a sweep at both corners and both values, the sweep kept as a test
     - The sizing sweep test and ``seu_scdrl`` (step 5); not yet run
   * - R11
     - The double-node pass rule differed from the locked row
     - A storage node left flipped while Q is right counted as a miss
     - low
     - ``dnu_misses`` counts Q alone; ``scdrl_dnu_unrecovered`` counts a flipped storage node
     - Both locked rows (step 5); not yet run

Cases of the second review
--------------------------

The five cases were found by reading the plan. Case S1 was run as a sketch; the others were checked by reasoning and arithmetic only, because the flip-flops are not built yet. Each held for the plan, and each rule is now in the description of the part, ``doc/hardening.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 8 17 15

   * - No.
     - Case
     - How it was shown
     - Severity
     - Fix
     - Covered by
   * - S1
     - Neighbouring DICE nodes left out of the sensitive pairs
     - Sketch ring at tt (``benches/sketch/dice_pair_strike.py``): each neighbouring pair flipped the ring at one stored value, from 6 fC; the listed pairs from 10 fC
     - high
     - Every neighbouring pair listed, direction from the gate connections, 2.0 um
     - The spacing row of ku_dicedff_x1 passes (2.000 um, its neighbouring pairs at 2.817 um or more); those of the other flip-flops (steps 5 and 8) not yet run
   * - S2
     - Clock branches spaced only between their CK nets
     - Reasoning: two NCK nets pulled low open both slave write paths, the mechanism of R2
     - high
     - All four net pairs of every two branches listed
     - The spacing row of ku_dicedff_x1 passes (its branch pairs at 23.28 um or more, its branch and storage pairs at 2.000 um or more); those of the other flip-flops (steps 5 and 8) not yet run
   * - S3
     - One pair per double-node class struck, sparing N6
     - Reasoning on the class lists; not simulated
     - high
     - All 36 pairs of each latch struck; (N4, N6) and (N5, N6) in the ratio sweep
     - ``seu_scdrl`` and the sweep test (step 5); not yet run
   * - S4
     - Clock nets struck in one phase only
     - Reasoning: a wrong master branch shows only with CLK high
     - medium
     - Every clock net struck with CLK low and high, the lower figure counts
     - ``seu_dice`` strikes every net that no latch owns in both phases (``tests/test_upset.py``, ``signoff run``); ``seu_scdrl``, ``seu_dice2`` and ``seu_dice4`` (steps 5 and 8) not yet run
   * - S5
     - Hardening benches over the 20-minute budget
     - Arithmetic: 8,944 runs, 37 minutes on 8 cores at 2 s a run
     - high
     - The fit is measured on ku_dicedff_x1. The ladder was to stop at 45 fC for the hardened cells; the bench as built runs every net to 200 fC, as the architecture's ladder does
     - ``benchmarks/harden.py`` (``doc/hardening.rst``, Bench run time); open in ``signoff/pending``

Review of the changed plan
--------------------------

The rules of ``doc/hardening.rst`` were reviewed once, as first written, by a reviewer who had only the second review's cases and the changed text. The reviewer ran small models of its own (the sketch ring with both wirings, three rings sharing N4 to N6, and one ring with a clock branch), none of which is a cell of the library. Each finding was then taken into the text as it stands now, which was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 27

   * - No.
     - Finding
     - Worked case
     - Severity
     - Resolution
   * - F1
     - The 21 class members leave out 15 of the 36 pairs of a latch, six of them neighbouring ring pairs
     - Three-ring model at 45 fC: all six left four nodes flipped at one stored value
     - high
     - All 36 pairs struck
   * - F2
     - The direction of a neighbouring pair was tied to the order in which a ring is listed
     - A mirror-wired ring flipped on (SA, SB) from 5 fC and held (SB, SC) to 200 fC
     - high
     - Direction taken from the gate of each node's NMOS in the schematic
   * - F3
     - Printing every survivor as 45 fC passes the kit's rows, which need at most 45 fC, and hides a bench whose strikes do not land
     - Reasoning: a kit cell at 52 fC, or a dead bench, prints 45 everywhere
     - high
     - Every net, the kit flip-flop's too, runs the whole ladder to 200 fC, and a survivor is printed as 200 fC with a note
   * - F4
     - Nothing kept one branch from writing two nodes of one ring
     - Ring with one branch writing (SA, SB): one strike on NCK flipped it from 15 fC
     - high
     - A branch writes exactly one node of each ring
   * - F5
     - No pair of a clock net with a storage node
     - NCK of the branch writing SA struck with SC flipped the slave at 20 fC; each alone held
     - high
     - Each branch's nets paired with every storage node of the rings it writes, spaced and struck
   * - F6
     - Several strikes per transient do not bring the benches within budget
     - Sketch: nine strikes in one transient took 3.4 s against 5.9 s; about 22 minutes remain
     - medium
     - The fit is stated as not shown; measured on ku_dicedff_x1, open in ``signoff/pending``
   * - F7
     - "Drain diffusions" let a spacing tool measure ring drains only
     - Reasoning: transmission-gate diffusions on a node collect charge too
     - medium
     - Every diffusion electrically on the net
   * - F8
     - Recovery could be judged after the rewrite, which erases an upset
     - Reasoning
     - medium
     - Q and every storage node compared 1 ns after each strike, before the next capture; one strike a transient (``tests/test_upset.py``)
   * - F9
     - 5 fC steps can miss a narrow failing window of a clock net
     - Reasoning: a window from 21 to 24 fC passes 20 and 25 fC
     - low
     - 2.5 fC steps for clock nets up to 45 fC (``tests/test_upset.py``, a window from 21 to 24 fC)
   * - F10
     - Charge per node and corners of the double-node strikes not stated
     - Reading
     - low
     - 45 fC on each node, tt and ss
   * - F11
     - The clause on pairs shared by two rings does nothing
     - Two SCDRL rings share one node, never a pair
     - low
     - Count of 36 ring pairs stated; the struck set holds every spaced pair

Findings while drawing the first cells
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - D1
     - The VSS tap band of a one-site ku_tap breaks pSD.k
     - A band implant 0.36 um tall over 0.48 um plus the two 0.03 um overhangs is 0.19 um2, below 0.25 um2
     - medium
     - Band implant 0.47 um tall (0.254 um2), NMOS row moved up to 0.54 um to keep pSD.j; ``check_rows`` refuses a template below pSD.k (``tests/test_template.py``); drc passed on ku_tap
   * - D2
     - ``OMP_NUM_THREADS=1`` does not give ngspice 45 one thread
     - Sketch: eight runs side by side took 1.7 s to 21 s each, against 0.4 s to 0.75 s with ``set num_threads = 1``
     - medium
     - The start-up file of every run folder sets ``num_threads`` to 1, for characterisation and benches alike (``kudice/simulate/spice.py``, which the run pool of ``kudice/simulate/pool.py`` writes into each run folder)
   * - D3
     - A 1 ps maximum step steps over the 0.1 ps rise of a strike
     - Sketch: 50.7 fC delivered for 45 fC requested
     - medium
     - A PWL source places a train of breakpoints after each strike, and every run measures its delivered charge and is void beyond 2 %; at half the step the critical charge and glitch of one case did not move (``tests/test_crosscheck_seu.py``)

Layout synthesis for sequential cells
-------------------------------------

The placer and router were rewritten for cells with internal feedback. The generator's own cases (``tests/cases/cells``: a 2:1 multiplexer with transmission gates, a transparent latch with clocked feedback, a master-slave flip-flop with asynchronous reset, and the DICE latch probe) are judged by ``signoff run signoff/cases.toml --only drc,lvs,lef,abutment``, which ``make test`` runs.

.. list-table::
   :header-rows: 1
   :widths: 5 22 25 8 20 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A gate contact has no room beside a series gate
     - Series gates on an uncontacted diffusion stand 0.31 um apart, and a 0.30 um pad is 0.095 um from the neighbouring line
     - high
     - Neighbouring gate columns that both need a contact and share a row stand at least 0.395 um apart; the router puts their pads on tracks that keep Gat.b
     - ``tests/test_place.py`` (two-gate series stack); ku_dicedff_x1 and the latch and flip-flop cases clean in drc and lvs
   * - R13
     - Congestion on single nodes misses clashes between different nodes
     - Columns 0.255 um apart, below the Metal1 pitch of 0.34 um
     - high
     - Every node, wire, contact, via and pin bar has the set of others whose shapes break a rule against its own, from the rule table; congestion is counted on these sets
     - ``tests/test_route.py`` (conflict sets on each side of M1.a + M1.b, two nets on neighbouring columns); the multiplexer case clean
   * - R14
     - Pin columns and added sites give a false capacity
     - A pin column kept clear over the whole height stops every horizontal Metal2 track
     - high
     - Metal2 kept clear over the pin bar's span alone; capacity at a cut less the tracks of a nearby fixed pin; orders over capacity dropped before routing
     - ``tests/test_place.py`` (a pin inside a dense group, an order over capacity); ku_dicedff4_x1 (step 8) not yet built
   * - R15
     - Pass counts bound the work only loosely
     - About 5 hours for a cell that cannot be routed
     - medium
     - A* inside each net's box plus a margin, only contested nets routed again, a count of node expansions per cell in ``tech/template.yaml``
     - ``tests/test_route.py`` (a case that stops by its expansion count, with the net's name); ``make benchmark``
   * - R16
     - Closed guard rings cut the gates off from the band
     - 0.21 um between the NMOS strip top and the ring, where a contact needs 0.44 um
     - medium
     - Open rings in cells of kind flipflop: the rail tap bands joined by side bars and by bars between device groups
     - drc and lvs of ku_dicedff_x1 in ``signoff run``, and of the latch, flip-flop and DICE latch probe cases in ``signoff/cases.toml``

Findings while drawing the sequential cases
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - D4
     - A side bar of an open ring flush with the cell side is not clean beside every neighbour
     - With the bar's pSD over the side by pSD.c1, a neighbour's N+ Activ at its side keep-out (pSD.d) is 0.15 um from it. With the pSD at the side, two flip-flops leave their bars' Activ 0.06 um apart, below Act.b
     - medium
     - Side bars stand pSD.b/2 + pSD.c1 (0.185 um) inside the cell, and the PMOS implant stops pSD.d short of every ntap bar; abutment of the cases in every flip with ku_tap passed
   * - D5
     - A via whose Metal2 ends along the column blocks horizontal Metal2 on the neighbouring track
     - The via's Metal2 is 0.29 um tall, 0.175 um from Metal2 on the next track, below M2.b; the DICE latch probe stayed contested after 60 passes
     - medium
     - In flip-flops each via may also end its Metal2 along the track (``ku_contact`` kind ``via1_across``); the probe then routed
   * - D6
     - An added site at the right side gives the router nothing where it is crowded
     - The multiplexer stayed contested in the best four orders at every width up to six added sites
     - medium
     - Added sites go into the cuts of highest demand, one each; the multiplexer routed one site wider
   * - D7
     - A piece grown to its least area along its bounding box edge left a notch
     - A via pad and a contact pad 50 nm apart gave a stepped piece, and the filler above it left a 15 nm notch (M1.a)
     - low
     - Growth fills the piece's whole bounding box, and gaps and notches of a net are closed by sizing up and down by half the spacing
   * - D8
     - The search over whole orders of a flip-flop never leaves the first choices of its first groups
     - All 2,000 orders tried for ku_dicedff_x1 kept the same order inside the first groups, with 24 diffusion breaks and series-stack middles joined in metal
     - medium
     - The groups of a flip-flop share no diffusion across their bars, so each group's order is searched apart, every first column getting its share, and ranked by breaks and then by series middles split; 14 breaks and 27.84 um (``tests/test_place.py``, ``stack_group``)
   * - D9
     - A bar alone does not hold a same-value pair at its spacing
     - Two inverters whose outputs are a pair, in two groups, stood 1.1 um apart across the bar
     - medium
     - The group after a bar moves over as far as the pairs across it need (``tests/test_place.py``, ``split_pair``)
   * - D10
     - The router did not route ku_dicedff_x1
     - In the best four orders at every width up to six added sites, two to six nets stayed contested after 30 passes, also with 100 million node expansions; the busiest cut has 11 nets
     - high
     - The present cost of congestion starts at 0.2 and grows by 1.1 a pass, up to 150 passes, the contested nets are taken in reverse order every other pass, and a net whose gaps cannot be filled counts as contested; ku_dicedff_x1 then routed at 27.84 um, clean in drc, lvs, lef and abutment (``signoff run``, ``tests/test_build.py``)
   * - D11
     - Without the pair constraint ku_dicedff_x1 does not route
     - The planted fault ``no_pair_spacing`` leaves out the only room that the pairs add, 0.98 um before the clock branch C group, and none of the best four orders at 0 to 6 added sites routes in 150 passes (28 plans), so its build stops before the spacing row
     - medium
     - Closed with D13 to D17: the fault copy routes in its first plan, 26.88 um wide, its spacing row measures 1.020 um, and the faults check of the clean-clone .ci/run of 2026-12-20 catches it. Before them, on 2026-12-20, copies of the generator that were not kept tried routing every net again in each pass, ripping up every net within 0.5 to 2 um of a contested set, ripping up only the contested paths of a net, Metal2 on every column, tracks at half the pitch with 400 passes, the via cost halved and tripled, a box margin of 3.84 um and four other group orders; none routed the fault copy
   * - D12
     - ku_dicedff_x1 routes in one of its plans only
     - Given 150 passes and a fresh count each, the first of the 12 plans at 0 to 2 added sites routes, at pass 126, and the other 11 do not. In the fault copy's first plan at pass 150, at the highest congestion cost, nets still overlapped: the Metal1 of storage net MB ran up the gate column of CKA through its gate contact
     - high
     - Closed with D13 to D17: ku_dicedff_x1 routes in 12 of its 12 plans after 19 to 151 passes (``make plans`` on 2026-12-20, 8 cores), and the rewired fault copy routes in its first plan, so the faults check of the clean-clone .ci/run of 2026-12-20 runs its strike bench
   * - D13
     - A gate contact beside Metal1 of another net has no place on its own column
     - A gate column stands 0.255 um from a contacted source or drain column, so a contact's Metal1 is 0.095 um from a riser there at every gate track. In plan 2 of ku_dicedff_x1 the contact of MA at 10.59 um and the riser of NCKA at 10.32 um stayed contested for 120 passes, each walled in by the other nets
     - high
     - A contact may also stand 0.085 um (M1.b + M1.a less the column step) off its column toward the next one, its Metal1 running on to that column's node at least M1.d in area; the poly pad still covers the gate line's centre (``tests/test_route.py``, a contact beside a riser)
   * - D14
     - Least-area landings of neighbouring vias close each other
     - A Metal2 landing 0.29 um wide on each of two vias one column apart on one track leaves 0.19 um, below M2.b; in ``mux2_tg`` the vias of A1B and M at 1.20 and 1.68 um stayed contested
     - medium
     - The Metal2 landing of a via along the column is at most the column pitch less M2.b wide (0.27 um) and 0.535 um tall; the Metal1 landing is a 0.30 um square, which keeps M1.b to the next column's (``tests/test_route.py``, each landing meets its least area alone)
   * - D15
     - History on the used element alone lets a net leave a contest by moving one element over
     - With the landings in the graph, 10 to 15 of the 17 nets of ku_dicedff_x1 were still contested at pass 150 in plans 1, 2 and 5. History on every element that two nets reach fell to 2 to 10 contested nets, but it also rises between two nets that do not meet, and ``mux2_tg`` then routed in 6 of 12 plans
     - medium
     - A contest raises the history of every element in the set of a contested element that the other net also reaches, used or not; ``mux2_tg`` routes in 8 of 12 plans
   * - D16
     - Faults of one net that no contest shows
     - Routings free of contests still broke the kit's rules within one net: corners 0.15 um apart (M1.b at 10.567, 1.04 um), corners overlapping in a neck (M1.a at 10.49, 3.15 um in the fault copy) and two gate contacts of one net moved toward each other (Cnt.b at 10.567, 1.26 um)
     - medium
     - Each is a contest of the net with itself: the net is routed again and the history near the fault rises (``tests/test_route.py``, corners just inside and outside the spacing, a neck, two contacts 0.335 and 0.34 um apart)
   * - D17
     - The horizontal Metal2 of a flip-flop is short of tracks
     - With the landings, the moved contacts and the give-way rule, and Metal2 on the nine Metal1 tracks, ku_dicedff_x1 routed in 1 to 3 of its 12 plans in 400 passes and its fault copy in at most one. Two nets crossing on Metal1 at 13.68 um in plan 3 found every Metal2 track there taken
     - high
     - Flip-flops also route Metal2 on the tracks beside the rails (0.42 and 4.62 um), which the rails close to Metal1 alone, so 11 tracks cross every cut. ku_dicedff_x1 then routes in 12 of 12 plans (``make plans``), and the fault copies ``no_pair_spacing`` and ``rewired_dice`` in their first plan

Router convergence and the first flip-flop's weaknesses
-------------------------------------------------------

Rows of the shared review of that name. R17, R18 and R21 concern the router, R19 and R20 the hardening benches.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 20 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Ripping up every neighbour of a contested net routes every net again
     - In plan 1 of ku_dicedff_x1, 14 to 16 of 17 nets share a conflict set with a contested net
     - high
     - Only contested nets are routed again. When their count has not fallen for ``search.stall`` passes (20), each contested net takes one uncontested net with it, the one whose elements its search would take most if that net cost nothing
     - ``tests/test_route.py``: a net that holds column 1 uncontested gives way after the count stalls (with ``stall`` 0 the case stays at two contested nets for all 12 passes), and the holder is the net that the contested net's search would cross; ``make plans`` on 2026-12-20 (8 cores, 54 s): ku_dicedff_x1 routes in 12 of its 12 plans, ``mux2_tg`` in 8 and ``dice_latch_probe`` in 12; the cases not tuned on, ``latch_tg``, ``dffr_ms``, ``sdff_ms`` and ``mux2_aoi``, in 12 each
   * - R18
     - Checking every ranked plan does not fit the expansion count or the layout budget
     - Twelve plans of ku_dicedff_x1 need about 19 million expansions, and a spent count stops the build
     - high
     - The build stops at the first plan that routes and writes its rank, added sites, passes and expansions into ``build/trace/CELL.json``. ``make plans`` routes each of the best twelve plans on its own with a fresh count, one per core, outside CI
     - ``tests/test_plans.py`` (a missing cell, a garbled search entry of the template and a cell that routes in none of its plans each fail with a message naming it); ``make plans`` on 2026-12-20 (8 cores, 54 s): ku_dicedff_x1 routes in 12 of its 12 plans, ``mux2_tg`` in 8 and ``dice_latch_probe`` in 12; the cases not tuned on, ``latch_tg``, ``dffr_ms``, ``sdff_ms`` and ``mux2_aoi``, in 12 each
   * - R19
     - A C-element output stage moves the Q glitch rather than removing it
     - Schematic sketch at 45 fC: a strike on the C-element's output holds Q wrong 116 to 142 ps at tt, against 71 to 78 ps for today's QN
     - medium
     - The C-element is a study, not built; adopted only if ``q_glitch_max_ps`` falls to the QN strike's glitch or below
     - ``seu_dice`` glitch lines on the extracted cell (``signoff run``, 2026-12-20): SB 127.8 and 141.0 ps, QN 77.9 and 85.9 ps, Q 41.9 and 48.3 ps at tt; SB 210.4 and 213.2 ps at ss
   * - R20
     - The glitch figure had no charge and no end
     - Every run recording a glitch to the next edge would print the strike-to-edge interval for every node of sg13g2_dfrbp_1
     - medium
     - ``q_glitch_ps`` from the 45 fC run only, from the strike to the next clock edge, only where Q recovers; none for the kit's flip-flop
     - ``tests/test_upset.py`` (an upsetting node prints a miss and no glitch; the kit cell prints none); ``seu_dice`` in ``signoff run``
   * - R21
     - Tuning the cost schedule on every own case leaves no case untuned
     - The four generator cases were kept as circuits the generator was not tuned to, and the schedule was then tuned on them
     - low
     - ``search`` is tuned on the library's cells, ``mux2_tg`` and ``dice_latch_probe``; ``latch_tg``, ``dffr_ms`` and the new ``sdff_ms`` and ``mux2_aoi`` are not used for tuning and are reported apart
     - ``make plans`` (``--untuned``) on 2026-12-20: ``latch_tg``, ``dffr_ms``, ``sdff_ms`` and ``mux2_aoi`` route in 12 of 12 plans each. The numbers of ``search`` were set on ku_dicedff_x1 and ``mux2_tg`` alone, but the results of these four cases were seen when the history rule of D15 was chosen over the rule it replaced (``mux2_aoi`` in 9 of 12 plans under that rule), so they are not wholly untuned

Review of the changed router
----------------------------

The router's changes (the landings, the moved contacts, Metal2 beside the rails, the history rule, contests after the search, the give-way rule, the schedule and ``make plans``) were written up as a changed plan and reviewed by one reviewer who had only the router issue's requirements and that plan. The reviewer worked each case from the rule values with arithmetic of its own. The plan's reviewer did not see the code, so several findings turned out to be held by it already, and the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 8 32

   * - No.
     - Finding
     - Worked case
     - Severity
     - Resolution
   * - V1
     - A moved contact's GatPoly pad can come within Gat.b of a neighbouring gate line
     - With the 0.085 um shift, a gate line 0.395 um ahead is 0.095 um from the pad, where the centred pad keeps 0.18 um
     - high
     - Held by the code: every element is checked against the fixed gate lines of other nets with Gat.b and is closed to its own net where it comes nearer (``Grid.own_fixed``), and the drawn cell is checked again before it is written. A negative shift gives no moved contact
   * - V2
     - A Metal2 landing 0.535 um tall puts its edges off the 5 nm grid
     - Half of 0.535 um is 0.2675 um; 0.53 um fails M2.d
     - medium
     - Fixed: centred landings are whole grid steps on each side, so the Metal2 landing is 0.27 by 0.54 um; ``tests/test_route.py`` checks every shape of a graph with moved contacts and both via kinds against the grid
   * - V3
     - Two GatPoly pads of one net nearer than Gat.b are not in the list of faults of one net
     - A moved pad and a same-net pad 0.51 um ahead, one track up, are 0.173 um apart corner to corner
     - medium
     - Held by the code: the corner check after the search runs on GatPoly as on both metals
   * - V4
     - Faults of one net are found after the search, and the whole net is then routed again
     - Two same-net contacts 0.31 um apart on one track leave 0.15 um between their cuts
     - medium
     - Open: the search does not keep a net's own elements apart. The net's routing is redone with history near the fault, which is a routing thrown away for a fault the search could have seen. Named in ``signoff/pending``
   * - V5
     - Metal2 on the tracks beside the rails can clash with a block's power vias on the rails and with pin access on the next track
     - Track-1 Metal2 spans 0.32 to 0.52 um; a rail via pad as tall as the rail (up to 0.24 um) leaves 0.08 um, a minimum pad 0.22 um
     - medium
     - Open until the register bank is built (order of work step 6); named in ``signoff/pending``. The cell's own checks (drc, abutment in every flip, lef) pass
   * - V6
     - Spacings at exactly the rule fail in floating point
     - 0.48 - 0.27 gives 0.20999999999999996 in Python
     - medium
     - Held by the code: every coordinate and rule value is a whole number of nanometres
   * - V7
     - Fewer landing variants than fit
     - A 0.21 by 0.43 um Metal1 bar fits beside Metal1 0.40 um away where the 0.30 um square does not
     - medium
     - Open: one compact landing per contact and per via along the column, two per via along the track. A first version with six variants per contact and three per via kind left 13 to 17 of the 17 nets of ku_dicedff_x1 contested to pass 150 in its first plan. Named in ``signoff/pending``
   * - V8
     - The stall that starts the give-way rule was underspecified
     - Counts of 6, 5, 6, 5 never stall against the previous pass
     - medium
     - Held by the code: a stall is no new least count in ``stall`` passes, the window starts again after each round, and a net is taken at most once a round (``tests/test_route.py``)
   * - V9
     - One count of expansions serves every plan the build tries
     - A failing plan of 400 passes leaves nothing for the next one unless it averages under 10,000 expansions a pass
     - medium
     - Open as a weakness: a failing plan of ku_dicedff_x1 took 1.0 to 2.4 million expansions before the tracks beside the rails, so the build tries two or three plans. Every plan of ku_dicedff_x1 now routes within 0.82 million (``make plans``)
   * - V10
     - Landings one column and one track apart break M2.b corner to corner
     - 0.2068 um between a landing and a via pad of the next column on the next track
     - medium
     - Held by the code: conflict sets use the Euclidean distance between boxes
   * - V11
     - Two contested nets can be sent into the same freed place
     - Both searches want the place of the same holder
     - low
     - Open as a weakness; they contest again and the negotiation goes on
   * - V12
     - The length of a via's landing along the track was ambiguous
     - 0.43 um in all gives 0.086 um2
     - low
     - Held by the code: the pad and 0.43 um beyond it, 0.144 um2 (``tests/test_route.py``)
   * - V13
     - Landings may cross the cell side
     - A landing on the first column reaches 0.335 um past the side
     - low
     - Held by the code: an element nearer a side than half its layer's spacing is unusable
   * - V14
     - The plan left out requirements on tuning, the planted fault, the layout budget and CI
     - Reading
     - low
     - They are in the README, ``signoff/kudice.toml`` and the closing figures of this review
   * - V15
     - The placer's capacity at a cut counts nine Metal2 tracks, the router eleven in flip-flops
     - Reading
     - low
     - Open as a weakness: the placer may drop an order that the router could route

Physical strikes, constraint tables between points, pins for a router
---------------------------------------------------------------------

Rows of the shared review of that name. R23, R26 and R27 came with the upset bench's repair, R22 and R24 with the constraint tables between points. R25 concerns pins, and R28 and R29 the committed hardening report; they belong to later issues and are not rows here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 20 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - A finer constraint index multiplies a characteriser already four times over budget
     - 128 setup and hold searches at 12 s each took 1,530 of ku_dicedff_x1's 2,600 s; five points per axis with all 16 cell midpoints would make 41 searches a table and about 99 min for the library on 8 cores
     - high
     - Four points per axis, 0.0186, 0.0966, 0.51636 and 2.5074 ns; the three diagonal midpoints of each table in characterisation, all nine by ``make midpoints`` outside sign-off. Each search is one ngspice run of a fixed number of halvings, each halving a transient of one capture after a reset capture on fast clock edges, which took the cell from 3,583 s to 876 s of simulation at both corners on the same day
     - ``tests/test_char_runs.py`` (the runs of each step at each corner); ``tests/test_sequential.py`` (the bisection, its moved brackets and its tries as ngspice placed them); the runs and seconds that ``make lib`` prints for each cell and corner; ``library:budget:characterisation`` in ``signoff/pending`` while the 600 s share is not met
   * - R23
     - The new strike ladder alone leaves the benches about three times over budget
     - ku_dicedff_x1 less the impossible strikes, 16 clock cases at 19 runs and 34 others at 4, is 440 runs at 1.89 s, 832 s a corner, and seu_dice about 2,050 s at both corners
     - medium
     - Each phase in a transient of its own (4.9 and 4.6 ns against 7.2 ns), a 20 ps step outside the 20 ps strike window, and up to 12 transients of one cell, stored value and phase in one start of ngspice; the kit's flip-flop on one shared ladder, rung by rung; a count of runs held by a test; the settings compared with the first bench's at half step
     - ``tests/test_seu_runs.py`` (444 transients of ku_dicedff_x1 and 121 of sg13g2_dfrbp_1 at tt, replayed from ``tests/cases/seu_dice_runs_tt.csv``); ``tests/test_crosscheck_seu.py`` (the kit's net6 and net2 within 0.5 fC and the SB glitch within 2 ps of the first bench at half step); the seconds of simulation that seu_dice prints for each cell and corner: 676 s at both corners in ``make seu`` and 777 s under ``signoff run`` on 8 cores on 2026-12-20, in CPU time, against the 800 s share
   * - R24
     - Interpolated hold can never be made "never shorter" by adding points
     - Hold with D rising was 7.7 ps (tt) and 14.7 ps (ss) short at 0.0966 ns, a concave stretch where every chord lies below the curve, and the search step alone makes about half the midpoints come out short
     - medium
     - Where a table's bilinear value at a diagonal midpoint is short of the search there by more than 2 ps, the four entries about it are raised by the shortfall, an entry of two such midpoints by the larger; setup tables are treated the same, since a short setup is as unsafe. The Liberty header gives each table's differences and raises. A raise is kept only where ``signoff run`` still passes arcs
     - ``tests/test_sequential.py`` (a shortfall just over and just under 2 ps; an entry of two short midpoints; a table above its searches left alone); ``tests/test_midpoints.py`` (a difference just past 5 ps in either sign); ``tests/test_crosscheck_flipflop.py`` (setup and hold at the first diagonal midpoint against a separate sweep of D's arrival)
   * - R26
     - The budget rows add to more than 60 minutes
     - 1 + 12 + 8 + 20 + 5 + 15 = 61 min before clone, install, extraction, views and gate-level simulation; the rewired-DICE fault reruns seu_dice at both corners and was counted nowhere
     - medium
     - The architecture's rows are rebalanced to 56 min in sequence. Here seu_dice is held to the bench row's share by its seconds of simulation at both corners (at most 800 s), and the rewired fault's run of it is counted with the benches
     - The time of ``.ci/run`` on a clean clone, which the closing note of each change gives with its core count
   * - R27
     - A bench's time limit is reached by the whole bench phase, not by its own corner
     - Signoff starts every bench and corner at once, so seu_dice's two corners shared 8 cores with 16 workers, and under load its tt run passed the 20-minute limit
     - high
     - ``minutes = 40`` for seu_dice in ``signoff/kudice.toml``; under sign-off the pool of each corner has the cores divided by the count of corners (4 of 8), so the two corners of one bench start no more ngspice runs than there are cores; the budget is held by the printed seconds of simulation and the run-count test
     - ``tests/test_seu_runs.py``; ``tests/test_upset.py`` (the pool's size under sign-off); the seconds of simulation that seu_dice prints in ``signoff run``

Review of the repaired strike bench
-----------------------------------

The bench's rules and its run time, as written in ``doc/hardening.rst`` (sections Single-node strikes and Bench run time), were reviewed by one reviewer who had only the requirements of the upset-bench issue and that text. The reviewer ran the bench's own code in a folder of its own: a full run at ss, the 50 cases of ku_dicedff_x1 at ss at the bench's step and at a quarter of it, ``alter`` against a start of its own, and a replay of the recorded outcomes. The reviewer did not see the README, these rows or the package move. The last column says what was done with each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 37

   * - No.
     - Finding
     - Failing case
     - Severity
     - Done
   * - W1
     - The printed seconds of simulation were the wall time of each start of ngspice, which load changes
     - The same bench at tt printed 290, 318 and 364 s alone and 384 s under sign-off; 364 s at both corners scaled by the sign-off load gives about 882 s, over 800 s
     - medium
     - Each start's seconds are now the CPU time of its ngspice process, taken when the pool reaps it (``kudice/simulate/pool.py``). ``tests/test_characterise.py`` runs a stand-in that computes for 0.3 s and waits 0.6 s, and the pool must count 0.25 to 0.5 s
   * - W2
     - The run-count test held transients, not starts of ngspice, which cost about 0.3 s each
     - With one transient a start, starts went from 46 and 29 to 444 and 121 while the transients stayed at 444 and 121, about 294 s more at both corners
     - medium
     - ``tests/test_seu_runs.py`` also holds the starts at 8 workers (46 and 29), and the bench prints its workers beside its starts
   * - W3
     - A device line cut short stopped the bench with a traceback and no file or line
     - ``X0 VSS RESET_B net10 VSS`` in the kit flop's netlist gave an ``IndexError`` in the diffusion reader
     - medium
     - A transistor's line needs its model after its four nodes, and a capacitor's or resistor's its value, or the bench stops with the file and line (``tests/test_upset.py``, this line among the garbled cases)
   * - W4
     - The 0.5 fC tolerance of the half-step comparison does not fit the bisection's 0.3125 fC intervals
     - True values 0.316 fC apart can print middles 0.625 fC apart and fail; net2 already prints 7.34 against 7.03 fC
     - low
     - Kept as it is: the tolerance is the requirement's, and a false failure would show in CI. Named in the closing note of the change
   * - W5
     - The kit's shared ladder has 5 to 15 fC between rungs above 10 fC, so a narrow failing window of a kit clock net there would be passed over
     - A window from 11 to 14 fC survives the 10 and 15 fC rungs
     - low
     - Kept: the rungs are the architecture's. Today the ladder stops at 7.5 fC at both corners, below every such gap
   * - W6
     - The sense of a strike is set by the net's level against half the supply, and floating stack nodes sit near it
     - The kit's net12 is at 0.575 V of 1.2 V at tt, and MAN of ku_dicedff_x1 at 0.68 V of 1.08 V at ss
     - low
     - Kept as the architecture's rule. The reviewer checked every ``no case:`` line at tt and found no struck case lost. Named in the closing note of the change
   * - W7
     - The projection for the benches not built counted the kit's flip-flop in one bench only
     - Counted the same way for each bench, about 7,740 s, not 7,300 s (7,750 s with the figures of the CPU-time run)
     - low
     - Corrected in ``doc/hardening.rst``
   * - W8
     - At ss the master is still being written 0.5 ns after the falling edge, when clock nets are struck with CLK low
     - MB at 0.61 V and MA at 0.17 V of 1.08 V at 1.9 ns
     - low
     - Kept: a strike on a clock net then meets a master in the middle of its write, which is the harder case. The reviewer's runs of the 8 such cases at ss at 45 and 200 fC moved Q by at most 5.7 % of the supply
   * - W9
     - The text reviewed did not cover the pairs study, the package move, the short tests and these rows
     - Reading
     - low
     - They are in ``doc/hardening.rst`` (pairs), the README (``kudice/simulate``), ``tests/test_upset.py``, ``tests/test_layering.py`` and the rows above

Review of the changed characterisation plan
-------------------------------------------

The search of setup, hold and pulse width as implemented for the constraint tables between points (the README's Characterisation paragraphs on flip-flops, with the capture frames, the pass criterion, the halvings, the raise rule and the budget) was written up as a plan and reviewed by one reviewer who had only the requirements of that change and the plan. The reviewer worked each case with small calculations of its own, ran no ngspice and did not see the code. The review came after the first full run of the new characteriser, not before it. The last column says what was done with each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 37

   * - No.
     - Finding
     - Failing case
     - Severity
     - Done
   * - C1
     - The diagonal midpoints miss tables that are short off the diagonal or along a grid line
     - A table whose curvature along D and along CLK have opposite signs is within 2 ps at the three diagonal midpoints and 7.9 ps short at the centre of the cell at D 1.512, CLK 0.058 ns, and 8.0 ps short along the CLK 0.0966 ns line
     - high
     - Open, ``library:review:constraint_edges`` in ``signoff/pending``. ``make midpoints`` searches every cell centre and lists a table past 5 ps; the midpoints of the grid lines are searched by neither
   * - C2
     - A raised entry can break signoff's check that the cell is disturbed 30 % short of the table value
     - A hold of 4 ps raised to 10 ps by a 6 ps shortfall next to it still works at 7 ps
     - high
     - The raises are kept only because ``signoff run --only liberty,arcs,logic`` passed with them at tt and ss; signoff picks one grid point a table, so a raise elsewhere is not re-simulated. No point is added to the index in their place
   * - C3
     - The setup reference had D still ramping at the clock edge for slow D
     - At a D transition of 2.5074 ns (4.18 ns swing) the reference D was at 64 % of its swing at the clock's 50 % crossing
     - medium
     - Fixed: the reference D ends its ramp HOLD_NS before the latest try's D edge begins, more than 0.5 ns before the clock's 50 % crossing
   * - C4
     - The setup frame could put the capturing clock ramp inside the reset for slow clocks
     - D at 0.0186 ns and CLK at 2.5074 ns
     - high
     - Held by the code, which the plan did not say: the capturing clock ramp starts no earlier than 0.3 ns after the reset's fall (``tests/test_sequential.py``, every capture of the grid drawn in order)
   * - C5
     - Reading Q at two instants is not the same as the last 50 % crossing at most 10 % late
     - Q crosses at 140 ps, sags to 40 % between 200 and 400 ps and reaches its rail at 700 ps; both reads pass
     - medium
     - Open, named in the closing note of the change; the end read within 10 % of the rail catches a DICE restored by 1.2 ns after the later edge and not after that
   * - C6
     - The bisection assumes that pass and fail are monotonic in the offset and never checks it
     - A failing island at 26 to 30 ps in a bracket of 0 to 64 ps is never tried
     - medium
     - Open, named in the closing note of the change; the signoff arcs check at one point a table is the only second look
   * - C7
     - "Largest difference" has no sign rule
     - +1, -3 and -12 ps
     - medium
     - Held by the code: the header and ``make midpoints`` take the largest in size with its sign, and a miss is past 5 ps in either sign (``tests/test_midpoints.py``)
   * - C8
     - Run counts are not fixed while brackets can move
     - 168 to 1,344 runs for both corners
     - medium
     - ``tests/test_char_runs.py`` holds the runs of each step for a stand-in flip-flop with the committed tables; ``make lib`` prints the runs and seconds of each cell and corner
   * - C9
     - The plan left out the results per cell, progress lines, the cross-check, the short tests, the review rows and the regenerated views
     - Reading
     - medium
     - They are in the README, ``tests/test_results.py``, ``tests/test_crosscheck_flipflop.py``, ``tests/test_midpoints.py``, rows R22 and R24 above and the committed views
   * - C10
     - The 1.2 ns judging window runs from 50 % points
     - CLK at 2.5074 ns is at 79 % of its swing at the end read
     - low
     - Held by the code, which times the end read from the end of the later ramp of clock and data

The master's hold right after a capture
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 37

   * - No.
     - Finding
     - Failing case
     - Severity
     - Done
   * - H1
     - The slave's transmission gates pulled MA and MC toward mid supply at each capture, while the master's stacks alone held them
     - MD, 1 stored, struck as the clock branches switch: 9.61 fC at tt, 5.86 fC at ss
     - high
     - The slave is written from MB and MD through clocked inverters; ``seu_dice`` strikes the master right after a capture

The changed circuit and the bench's strikes right after a capture were written up as a plan (the requirements of the hardening row, the fault, the circuit before and after, the new cases and their first figures) and reviewed by one reviewer who had only that plan. The reviewer ran sketch schematics of both circuits, without layout parasitics, at tt and ss with the kit's models. The review came after the layout and the first runs of the changed cell, before its views were committed. Where the last column names a probe, it was a run of the bench's own decks on the extracted cell outside the project's tests, on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 37

   * - No.
     - Finding
     - Failing case
     - Severity
     - Done
   * - E1
     - A strike on DB after CLK rises and before the clock branches switch writes MA and MC at once, since DB drives both master inputs
     - Sketch: 13.4 fC at ss and 14.8 fC at tt at the CLK edge, both circuits alike. Probe: 30 fC upsets at tt (CLK + 41 ps, 1 stored; CLK - 1 ps, 0 stored) and at ss (CLK + 0 ps, 0 stored), 45 fC at ss (CLK + 82 ps, 1 stored); 20 fC and less survive
     - high
     - Open, ``library:review:db_aperture`` in ``signoff/pending``. The master is still open there, as for a glitch on D. The reviewer's repair, a second data inverter for TMC with the two a sensitive pair, survived 45 fC in the sketch and is not built
   * - E2
     - The strikes right after a capture start only when the clock branches have switched, 120 to 200 ps after CLK
     - Sketch of the old circuit: MC with 1 stored upset at 5.6 fC 60 ps after CLK at ss, below the 9.1 fC found at the switch
     - medium
     - Open, ``library:review:capture_gap``. Probe of the changed cell at ss: MA to MD at both values survived 45 fC at 0 to 160 ps after CLK. The bench starts at the switch, as the issue that asked for these cases sets it
   * - E3
     - The sense of a net with one kind of diffusion is read from its level, so a floating node near half the supply can be left out where a strike could still move it
     - Sketch: TSAP at 0.683 V at ss with 1 stored, SAN at 0.549 V against a mid level of 0.540 V
     - medium
     - Open, ``library:review:sense_by_level``. Every case of the bench still strikes only in a sense that the net's diffusion allows
   * - E4
     - The slave is not struck right after the falling edge, where SA and SC dip together while the master is written with the opposite value
     - Sketch, no strike: SA and SC dip to 8.1 % of the supply at ss (6.3 % with the transmission gates); 200 strikes of the slave's nets there survived 45 fC
     - medium
     - Open, ``library:review:slave_early``. The capture transient's low phase is 0.8 ns, too short to judge such strikes
   * - E5
     - At ss the strike at the switch falls inside D's ramp back to the opposite
     - D ramps from 1.98 to 2.02 ns, the strike falls at 1.990 to 1.992 ns
     - low
     - Kept: D moves 200 ps after the edge as the issue's cases do, so the first strike meets the data move as it would in a pipeline
   * - E6
     - The new cases cost more than the bench's share allows
     - About 410 s of simulation for the master's cases at both corners, 4 transients each
     - medium
     - Open, ``library:budget:benches`` with the measured 1,263 s; a ladder that starts at 45 fC for storage nets would change the architecture's ladders and is not done

Q's transition at the least load
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 37

   * - No.
     - Finding
     - Failing case
     - Severity
     - Done
   * - T1
     - The CLK to Q decks' step followed the clock's ramp, not Q's edge
     - At 0.001 pF, Liberty Q rise 37.3 ps against 18.4 ps (tt, slowest clock)
     - high
     - Edge runs with breakpoints about Q's edge

Constraints after a stopped clock
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 37

   * - No.
     - Finding
     - Failing case
     - Severity
     - Done
   * - H1
     - Setup and hold searched after 0.8 ns of CLK high only
     - Setup, D falling, D 0.0186, CLK 0.51636 ns, ss: Liberty 28.90 ps, 39.1 ps after 100 ns high
     - high
     - Also captured after CLK stopped high 1 us; 6 ps step

Review of the stopped-clock capture
-----------------------------------

The stopped-clock capture and the finer step were written up as a plan (the issue's requirements, the captures before and after, the steps, the read-out through a timer, and the figures of the first probes) and reviewed by one reviewer who had only that plan. The reviewer read the search code of the working tree and ran one two-line ngspice deck, and no characterisation run. The review came before the Liberty files were written again. The last column says what was done with each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 37

   * - No.
     - Finding
     - Failing case
     - Severity
     - Done
   * - H2
     - Each try's data corners were written through a vector at six digits, a 10 ps grid a microsecond into a run
     - 1002.8940 ns is written 1002.890 ns, so a try runs 4 ps early and an 18.6 ps ramp becomes 10 or 20 ps long
     - high
     - The data source counts from a delay 1 ns before the clock falls; setup at the point went from 37.25 to 38.25 ps at ss (probe, 2026-12-21)
   * - H3
     - A longer low phase before the capture is not searched, and the figure does not rise steadily with it
     - Cross-check deck at ss after 1 us high: 39.8, 40.5, 40.0, 40.9 and 35.5 ps after 3, 30, 100, 300 and 1000 ns low
     - high
     - Open, ``library:review:stopped_low``
   * - H4
     - The stopped capture lies 1.3 to 1.6 ps below the cross-check deck at the same high phase, for reasons not found
     - After 100 ns high, 37.50 against 39.12 ps at ss and -23.75 against -22.46 ps at tt
     - medium
     - Open, ``library:review:stopped_low``; within the 2 ps the cross-check allows
   * - H5
     - The stopped capture's step was not studied
     - Steps up to 10 ns with breakpoints 12 ps apart, against a reference CLK to Q 10 ps slow in an earlier probe
     - medium
     - Breakpoints 6 or 12 ps apart and steps up to 1 or 10 ns gave 38.25 ps at ss; the earlier probe's breakpoints were an ``alter`` that ngspice ignored
