Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding below came with a failing case, and the plan was changed as its fix says. A covering test or run marked open does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A pair counted as co-sensitized below half of the smaller single charge is never flagged, because charges that add linearly never fall below one half. The pair rule then finds nothing or finds rounding.
     - high
     - Nodes joined through a conducting channel form one struck group. A pair of groups is co-sensitized below 0.7 of QaQb/(Qa+Qb). Inputs are driven by extracted hr_inv_2 drivers, so a strike on both copies is in the search.
     - ``tests/test_see.py``: the pair rule just above and just below 0.7 of the linear charge, with unequal singles in both orders and with one or both singles above the search; ``signoff run signoff/hr.toml``, spec: the benches spacing_hr_cel2_1 and spacing_hr_cel2k_1 run the pair search at tt and ss, with hr_inv_2 drivers on both inputs
   * - 2
     - With the keeper removed, LVS names inner nets only from labels, so the droop bench that probes XB stops on an ngspice error, which is no catch.
     - high
     - Every net a bench probes (XB, X, NS, PS) carries a Metal1 label in the top cell. The layout library refuses a label that is not on its own net's Metal1.
     - ``signoff run signoff/hr.toml``, faults: the keeper_removed_droop entry is caught by the low-level droop row (88.4% at ff) while the bench probes the labelled XB; the label check is tested in ``tests/test_layout.py``
   * - 3
     - With a PMOS keeper alone, a held-low XB at ff and 125 C drifts to 84 to 100% of VDD within 1 us and the keeper completes the flip.
     - high
     - hr_cel2k_1 has a weak PMOS and a weak NMOS keeper, both gated by X.
     - ``signoff run signoff/hr.toml``, spec: the locked droop rows of hr_cel2k_1 at all five corners, 1.08 and 1.32 V and 30 mismatch samples, at most 0.28% (``doc/cel2.md``)
   * - 4
     - A 0.15/0.18 um NMOS keeper is written at ss and at ff -40 C but not at fs -40 C, a corner that no check ran.
     - high
     - A write bench runs at every corner at -40 and 125 C and at fs and sf. Both keepers are sized against it.
     - ``signoff run signoff/hr.toml``, spec: the locked write-margin row at 20 points, at least 36.2% at fs, -40 C and 1.08 V; ``tests/built/test_keeper_hand.py`` keeps the failing case, an NMOS keeper of 0.42/0.13 um that gives -31% there
   * - 5
     - The single-event study at a 1 ps step takes 52 to 102 minutes on 2 cores, which takes CI past 60 minutes.
     - high
     - A 10 ps maximum step with a breakpoint at the strike, and only the gating rows in CI. Case 11 widened the bisection to 10 steps between 0.5 and 200 fC.
     - ``tests/built/test_see_steps.py``: the 10-step, 10 ps search gives 4.319 fC on XB of hr_cel2_1 held low at tt, against 4.340 fC from 14 steps at 1 ps, 0.5% apart; ``signoff run signoff/hr.toml --only spec -j 3`` with the three single-event benches took 777 s on commit afa50e1; ``make check`` on commit 637f410, pinned to 6 of this machine's 8 cores, took 15.6 min, of which the signoff stage, which runs the gating benches beside every other check, took 590 s; with the spacing benches and without the repeated study of hr_cel2_1, ``make check`` on commit e5f85bb, pinned the same way, took 14.6 min, 637 s of it in the signoff stage
   * - 6
     - Each layout fault rebuilt through ``make`` costs about 150 minutes on 2 cores.
     - high
     - ``make gds CELL=NAME`` draws one cell, and each fault's build remakes only what its patch touches.
     - ``signoff run signoff/hr.toml --only faults`` catches all four entries in 134 s on 2 cores (``taskset -c 0,1`` on commit 396ecd0), each fault rebuilding one cell with ``make gds CELL=NAME``
   * - 7
     - Droop read from the level at the start of the window counts the coupling overshoot of the input edge, 10.3 to 15.5% of VDD for a cell that settles at the rail.
     - medium
     - Droop is the worst departure toward the opposite rail from the driven rail, from 1 ns after a 50 ps edge to the end of the window.
     - ``tests/test_keeper.py`` (overshoot past the rail, coupling inside the first ns, both levels) and the locked droop rows, where hr_cel2k_1 reads below 0.3% at every corner and the keeper-removed copy reads 88.4% at ff
   * - 8
     - With pSD spacing at both device ends, 0.44 um gate contact rows and a 0.48 um NWell gap, the row needs 5.08 um against 5.04 um.
     - medium
     - Outer ring segments are centred on the cell's top and bottom edges under the rails and shared with the flipped row. Gate straps take 0.37 um beside each device, and NWell starts 0.24 um above the ptap ring (NW.f). The row template holds the result.
     - ``signoff run signoff/hr.toml``, drc and abutment items, on hr_inv_2, whose 0.74 um NMOS and 1.12 um PMOS fingers are the row's largest, alone and in every pair and flip with the other step-1 cells
   * - 9
     - With A over B in both stacks, XB's neighbour is A in one stack and B in the other, so A, B and XB cross in the ring band where only Metal1 runs.
     - medium
     - A is the device next to XB in both stacks.
     - ``signoff run signoff/hr.toml``, lvs: both C-elements pass with Metal1 only
   * - 10
     - signoff does not simulate three_state_disable arcs or compare an output's capacitance, so the off-state capacitance and disable arc of hr_einvn_2 are checked by nobody.
     - medium
     - blotra.tristate measures Z's capacitance with the driver off and one disable arc at one point, with a stated definition.
     - ``tests/test_tristate.py``: blotra.tristate fails on a Liberty with Z's capacitance doubled and on one with the disable edges swapped; ``tests/built/test_tristate_hand.py`` holds Z's off capacitance to a hand sum; ``signoff run signoff/hr.toml``, spec: the rows hr_einvn_2_off_capacitance and hr_einvn_2_disable_delay at tt, ss and ff

A second reading of the plan and the specification gave cases 11 to 13, and a random fault draw on the landed step-1 cells gave case 14. Nothing was simulated for cases 11 and 13, because the cells they concern are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 11
     - In hr_cel2_1 at A = B = 1 a strike on one input driver only makes the cell hold, so each single counts as the top of the range and the pair of drivers is listed only far below the charge at which both drivers together upset the output. The pair that the merge stage exists for is never listed and its spacing never measured.
     - high
     - A pair is co-sensitized when it upsets within the range while neither group does alone, or below 0.7 of QaQb/(Qa+Qb). The range is 0.5 to 200 fC in 10 bisection steps.
     - ``signoff run signoff/hr.toml``, spec: spacing_hr_cel2_1 lists the pair of the A and B drivers at A = B = 1, where neither upsets the cell alone below 200 fC (``doc/see.md``); ``tests/test_see.py``: the pair that upsets where both singles are above the search is listed; ``tests/built/test_pair_threshold.py`` lists the same driver pair with a full search
   * - 12
     - The specification table had no row for the 1.0 um separation, so a co-sensitized pair 0.6 um apart passed every row and the pair-too-close fault had nothing to fail.
     - high
     - The locked table holds spacing_CELL.least_um at least 1.0 um at tt and ss for hr_cel2_1, hr_cel2k_1, hr_vote3m_1 and hr_maj3_1. The bench fails on a missing pair list, layout or block.
     - ``signoff run signoff/hr.toml``, spec: the rows of hr_cel2_1 and hr_cel2k_1 at tt and ss (the rows of the step-3 cells stay pending until their cells exist); faults: pair_too_close fails the row of hr_cel2_1; ``tests/test_spacing.py``: pairs 0.995 and 1.005 um apart in a cell and 0.98 and 1.02 um apart in a block lane, the least over two lanes in both orders, and a missing pair list, layout, netlist or block
   * - 13
     - The write row read only tt, ss and ff, and the fight at fs and sf ran in a second bench with no row and no stated supply, so a keeper with 3% margin at sf would ship.
     - high
     - The locked table names fs and sf (1.08 V, 125 C, no Liberty). The write row holds at all five corners at -40 and 125 C and at 1.08 and 1.32 V, and so do the droop rows. There is no second bench.
     - ``signoff run signoff/hr.toml``, lock and spec: the write row at 20 points and its mismatch row pass; ``tests/built/test_keeper_hand.py`` keeps a keeper too strong for the stack, which fails at fs
   * - 14
     - hr_buf_4 with a 0.6 um gap cut through its ptap1 ring passed drc, abutment, lvs and every other check, because the ring check ran only in the unit tests.
     - high
     - The ring check runs on every cell that ``make`` and ``make gds`` draw and stops the build on an open ring or a device outside it.
     - the open_ring fault in ``signoff run signoff/hr.toml``, faults; unit case with a gap of one grid step

The pair search and the comparison changed the plan once more, and gave cases 15 to 17.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 15
     - Bisecting every pair from 200 fC takes 36 searches of 12 transients for each C-element in each state set, about 200 s for each cell and corner on one core, and the four spacing runs would take the gating benches further past their 15 minute line on 2 cores.
     - medium
     - The rule needs one transient to decide. Each pair is struck first at its threshold, 200 fC where neither single upsets and 0.7 of the linear charge otherwise, and only a pair that upsets there is bisected, between 0.5 fC and the threshold. The bench see_hr_cel2_1, which repeated the study that see_hr_cel2k_1 runs for the keeper margin, is gone, and the stretch row of hr_cel2_1 reads the figure of see_hr_cel2k_1.
     - ``tests/built/test_pair_threshold.py``: the verdicts of both searches agree on a listed and an unlisted pair of hr_cel2_1; ``tests/test_see.py``: a pair that does not upset at its threshold costs one transient; ``make check`` on commit e5f85bb, where the spec check with both spacing benches at tt and ss took 389 s on 6 cores
   * - 16
     - The map that the layout library writes holds each diffusion area as a box, and a keeper device's area is narrower than its box beside the gate, so a distance read from the map can be short, and a kit cell has no map at all.
     - medium
     - A pair inside a cell is measured on the cell's GDS. ``blotra.netmap`` extracts the nets and devices with klayout.db and names them by matching the layout against the extracted netlist with KLayout's netlist comparer. Distances are taken between polygon edges, not boxes.
     - ``tests/built/test_netmap_cells.py``: the map of hr_cel2_1, hr_cel2k_1 and hr_einvn_2 against the layout library's boxes; ``tests/test_netmap.py``: the kit's sg13g2_einvn_2 and a netlist that does not match; ``tests/test_spacing.py``: a square inside the box of an L-shape is measured from the L
   * - 17
     - A driver pair is only as far apart as the block places it, and the block's lane check measured both kinds of diffusion together, while a strike on a group at 1 needs n diffusion and one at 0 needs p.
     - medium
     - The spacing bench measures a pair with an input over every lane of the routed block, on the kind of diffusion that the strike needs. The block flow keeps its own lane check in ``make block``. ``make route`` builds the block without it, for the fault that moves a lane's drivers.
     - ``tests/test_spacing.py``: a group at 1 is measured on its n diffusion only; faults: pair_too_close, built with ``make route``

Cases 18 to 25 came from a third reading, of the plan for step 3 against the landed step-2 study and comparison table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 18
     - The kit configuration beside hr_cel2k_1 ties TE_B of sg13g2_einvn_2 to VSS, so its Z is driven in every state and never floats. Its least critical charge, 54.7 fC at Z, is that of a driven, loaded output, set beside our floating XB at 7.2 fC.
     - high
     - Every kit configuration has its rival's ports and does its rival's job, and a merge floats where the rival does: the kit C-element beside both C-elements, the kit three-state merge (sg13g2_xor2_1 on TE_B, sg13g2_einvn_2, sg13g2_inv_1) beside hr_cel2_1, the same with sg13g2_sighold on its merge node beside hr_cel2k_1, and the kit voter and majority beside the voters. The three-state merges do not have the C-element's function: the walk of their netlists measured X = B without the holder and X = B + A IQ with it, and the comparison states that function.
     - ``tests/built/test_kit_configurations.py``: the next state that the walk of each configuration's netlist measures, and a bench of its own that walks into every held state; ``doc/comparison.md``: the kit C-element and both kit three-state merges beside the C-elements, with the droop of M of both three-state merges
   * - 19
     - The kit three-state merge races. sg13g2_einvn_2 passes an edge of A in 24 to 28 ps while sg13g2_xor2_1 takes 61 to 99 ps to turn it off, so the held states that the characteriser reaches by moving A are never held.
     - high
     - The configuration takes its data from the later copy B, its own next-state function is measured and stated, and only the states that it really holds are characterised. Its upset from a strike on B's driver alone is a result.
     - ``tests/built/test_kit_configurations.py``: the race of both three-state merges, in which an edge of B passes and an edge of A holds; ``doc/comparison.md``: the least charge of a strike on one copy's driver while the copies agree
   * - 20
     - The mux voter passes one copy's edge. With A = B, A's transmission gate is on and sg13g2_mux2_1 passes A0 in 78 ps, while the cancelling path through the xor and S takes 142 to 238 ps, so a strike on A's driver alone upsets the voter and the pairs with A are never listed.
     - high
     - A voter's three driver pairs come from its function, not from the search. Its select leaves A before an edge of A reaches A's gate and returns only after that edge has settled, and the plain form is measured beside it.
     - open: a case in which a strike on A's driver alone must not upset hr_vote3m_1, and the spacing bench printing all three driver pairs
   * - 21
     - Every bench holds A still while Z floats, so the three-state order with the data devices next to Z wins every column, while its harm, an edge of A coupling onto a floating Z through the data devices' overlap, shows nowhere.
     - medium
     - The droop bench adds a hold with A toggling, run on both orders, and the floating-node figures rank first.
     - ``doc/einvn.md``, device order: both orders after extraction with A still and toggling at every corner, least charge, pairs, delay and energy, from the runs it names on commit f49d980; ``tests/test_keeper.py``: a made-up toggling bump read as droop and a still hold worse than the toggling one; ``tests/built/test_toggle_hand.py``: the step of one A edge on a floating Z of both orders against the overlap, fringe and wiring that couple it, within 1.5
   * - 22
     - The pulse generation ratio injects one charge only, so if no node pulses at that charge both delay cells score zero and the ranking says nothing.
     - medium
     - The bench also bisects, for each node over 0.5 to 200 fC, the charge at which the output pulse equals the delay, and claims nothing of strikes that were not run.
     - open: the table of that charge for each node of hr_dlys_1 and sg13g2_dlygate4sd1_1
   * - 23
     - The budget counted the faults twice and the voters' searches short, so the new spacing runs would take 9 to 12 min on 2 cores against the 6 min allowed.
     - medium
     - The budget table is rebuilt from the README's stages. A cell's single-group charges and its pair search run in one bench, as ``spacing_hr_einvn_2`` now does, and the fallback is to share transients, never to drop a corner.
     - open: ``make check`` stage times on 2 cores after the step-3 cells
   * - 24
     - The strike lands about 1 ns after the state's last edge. hr_cel2_1's floating XB leaks from 1.38 V to 1.26 V in 1 us at tt and its critical charge falls from 4.29 to 3.85 fC, so the study reports a figure that holds only just after an edge.
     - medium
     - Holding and three-state cells are struck early and at the end of the 1 us hold at the corner's temperature, and each group reports the lesser.
     - ``signoff run signoff/hr.toml``, spec: ``see_hr_cel2k_1`` strikes both C-elements and ``spacing_hr_einvn_2`` strikes hr_einvn_2 early and late at every corner, and the keeper margin reads the lesser; ``tests/built/test_see_hold.py``: the late search on XB of hr_cel2_1 at tt within 2% of one transient of the whole hold at the 10 ps step; ``tests/test_see.py``: the lesser of the two times in both orders, a missing or garbled result and the strike time in each deck; ``doc/see.md`` gives both times at every corner
   * - 25
     - The Liberty of hr_einvn_2 indexed Z's tables by the external load and gave Z its off capacitance, 2.89 fF. OpenSTA adds that capacitance to the net, so at 2 fF and 40 ps it reported A to Z fall 49.3 ps against the table's 42.8 ps.
     - medium
     - Three-state tables are indexed by the external load plus the pin's own capacitance.
     - ``tests/built/test_sta_tristate.py``: OpenSTA's A to Z delays of hr_einvn_2 at 2 and 12 fF and 40 ps within 2% or 2 ps of ngspice at the same external loads, at tt; ``tests/test_tristate.py``: a table indexed by the bare load fails. signoff's arcs items of Z stand in the pending list under a tool row.
   * - 26
     - An edge of A kicks the floating Z of the order with the data devices next to Z to 1.324 V at tt, 10.3% of VDD past the rail toward the level held. The single-event study took a state as reached only within 10% of VDD of its level on either side, so it stopped, and the order could not be ranked.
     - medium
     - A state is reached where its output stands within 10% of VDD of its rail toward the other level, or past that rail, as the droop bench already counts a swing past the rail as no droop.
     - ``tests/test_see.py``: outputs just inside and just outside the tenth at both levels, a kick past each rail, and an output beyond VDD past the rail, which fails
   * - 27
     - With A toggling while Z floats, the data device on the far side conducts half of each period in either order, so one off enable device is left between Z and the far rail. Z of hr_einvn_2 then droops up to 29.6% of VDD high at fs and 78.9% low at ff in 1 us at 125 C, where a hold with A still reaches 29.5% low at ff.
     - medium
     - None in this cell: a three-state output that must hold while its data moves needs a keeper or a bus holder on the net, as the merge stages have. The droop rows of hr_einvn_2 stay stretch rows and the pending list names the miss.
     - ``signoff run signoff/hr.toml``, spec: the stretch rows hr_einvn_2_droop_high and hr_einvn_2_droop_low read the worse of the still and the toggling hold at every corner and supply

   * - 28
     - A keeper that the stack cannot write leaves the single-event walk short of its states and X without an edge to time. With an NMOS keeper of 0.5/0.13 um the walk stopped at tt, and the sweep ended without a record of any point.
     - medium
     - The sweep runs the write bench of every point first and times and droops only the points whose stack writes XB at every corner. A walk that does not reach its states marks the point's charge as not reached, which the choice accepts only where the write margin already loses.
     - ``tests/test_sizing.py``: a point not reached loses in either order, a walk not reached where the stack writes fails, a point below zero margin has no droop or delay, and the plot leaves such a point out
   * - 29
     - The chosen keeper keeps 15.17% of write margin at sf, 125 C and 1.08 V on the circuit and after extraction, 0.17% above the rule's 15%, and costs 27% of A to X delay and 42% of energy per transition against the first keeper.
     - low
     - None: the plan's rule ranks by the least critical charge alone and the locked rows pass. ``doc/keeper.md`` names the point that would keep 24% of margin and a faster edge.
     - ``signoff run signoff/hr.toml``, spec: hr_cel2k_1_write_margin and hr_cel2k_1_write_margin_mismatch

Cases 30 to 34 came from a fourth reading, of the static C-element, the three-state sign-off gap and the budgets against the landed keeper study. Case 30 came from a second OpenSTA and ngspice run written apart from the project's code and from the arcs items of the clean-clone report of commit 2cb8cce. Nothing was simulated for cases 31 to 34, which came from the landed files and the bench times of that run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 30
     - The tool row on hr_einvn_2's Z holds 73 failing arcs items, delay and slew of A to Z and TE_B to Z at tt, ss and ff. Its stand-in held only A to Z delay at tt, 40 ps, 2 and 12 fF, its figures belonged to the first device order, and items such as TE_B to Z rise at tt, 1500 ps and 7.024 fF (table -5.36 ps, signoff 82.54 ps) were not shown to be the tool's double count rather than the design's error.
     - medium
     - ``blotra.arcs`` runs ngspice at every grid point of Z's data and enable tables and at the middle of the interval where each table bends most along each index, at tt, ss and ff, with the external load set to the index less Z's capacitance of the edge, and holds each within 5% or 2 ps. All 73 items lie on grid points, where it finds no miss, so the tool row keeps them with current figures. Its six misses between grid points are the design's and stand under the bend points row.
     - ``tests/built/test_tristate_arcs.py``: 600 grid items held on commit 38661f5, among them -5.42 ps against the table's -5.36 ps at the item above, one line per item with both figures, and the six misses listed
   * - 31
     - A stand-in that reads signoff's grid and bend points from report.json finds none, or an older run's, because ``make check`` runs the built tests before ``signoff run`` and signoff empties its report folder first.
     - high
     - ``blotra.arcs`` takes its points, thresholds and Z's capacitance from the Liberty alone and reads nothing of signoff's report. A missing table or threshold and a run that gives no figure fail.
     - ``tests/test_arcs.py``: a missing table, a missing Liberty, garbled thresholds and tables, a run that gives no figure or a garbled line, an output off its starting rail, the bend picked in either order and the tolerance just inside and past 5% and 2 ps
   * - 32
     - The ranking for release 2 could pick a stage that the library cannot use: a kit configuration that cannot sit in the guard-ringed row, a voter that needs three copies, or a stage that passes one copy's strike.
     - medium
     - Only our own two-input C-elements are ranked, only those that reject a 200 fC strike on either copy's driver in every agreeing state and lie within 4/3 of the kit C-element's area are admitted, and they rank by least charge over the five corners. The kit rows and the voters stand beside as reference.
     - open: the comparison's ranking and its unit case come with hr_cel2s_1
   * - 33
     - The budget priced hr_cel2s_1's spacing bench at half its cost, and with the step-3 cells the 2-core run would come to about 57 minutes, past the plan's 50-minute line.
     - medium
     - One single-group study of a cell at a corner serves every bench of a signoff run. ``blotra.see`` keeps a store of locked records beside the run folders, keyed by a digest of the code, the cell's and its driver's circuits, the header with every file that it includes, the start-up file, VDD and the search's settings. The first bench that needs a record searches and writes it, and any other waits for its lock and reads it. No corner, strike time or row is dropped.
     - ``tests/test_shared.py``: a second reader gets the first's record without a search, a record of another key is not reused, a garbled record fails in one line, a partial one is searched again, and two processes at once give one search in either order of the cells; ``signoff sim`` of see_hr_cel2k_1 and both spacing benches of the C-elements pinned to 2 cores, 24.0 min on commit 2cb8cce and 17.2 min on commit 96e9a2d with the same records and figures (``doc/see.md``); the README's 2-core stage table from a clean-clone run after the saving
   * - 34
     - No planted case shows the in-cell path of ``blotra.spacing`` catching a close pair, since the pair fault moves two lane drivers in the block.
     - low
     - The fix as written cannot be drawn. The listed pair inside hr_einvn_2, te at 1 with Z's group at 0, needs te's n diffusion and Z's p diffusion, and the row keeps every n area at least 1.76 um from every p area across the NWell gap, so no move of te that keeps the ring closed brings it inside the separation. The planted case takes te with Z's group at 1 instead, where both need n diffusion, from a pair list written by hand. Its patch draws te's NMOS column 0.95 um from Z's, with one NMOS path where the stack has two and a schematic to match, since ``signoff extract`` writes no netlist of a layout that does not match its schematic.
     - ``tests/built/test_incell_pair.py``: 0.950 um on the copy with ``tests/faults/te_near_z.patch`` and 1.180 um on the drawn cell
   * - 35
     - Liberty misses between grid points were named for hr_einvn_2's Z alone, and the keeper's mismatch write margin was stated for every corner.
     - low
     - Both statements now say what holds.
     - None, since only documents and one error message changed
