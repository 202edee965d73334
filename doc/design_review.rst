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
     - open (unit cases of the pair rule and the pair search on hr_cel2_1)
   * - 2
     - With the keeper removed, LVS names inner nets only from labels, so the droop bench that probes XB stops on an ngspice error, which is no catch.
     - high
     - Every net a bench probes (XB, X, NS, PS) carries a Metal1 label in the top cell. The layout library refuses a label that is not on its own net's Metal1.
     - open (the keeper-removed fault caught by its droop row); the label check is tested in ``tests/test_layout.py``
   * - 3
     - With a PMOS keeper alone, a held-low XB at ff and 125 C drifts to 84 to 100% of VDD within 1 us and the keeper completes the flip.
     - high
     - hr_cel2k_1 has a weak PMOS and a weak NMOS keeper, both gated by X.
     - open (the locked droop rows at tt, ss and ff, both levels)
   * - 4
     - A 0.15/0.18 um NMOS keeper is written at ss and at ff -40 C but not at fs -40 C, a corner that no check ran.
     - high
     - A write bench runs at every corner at -40 and 125 C and at fs and sf. Both keepers are sized against it.
     - open (the locked write-margin row, the fs and sf rows, and a failing case with the undersized keeper)
   * - 5
     - The single-event study at a 1 ps step takes 52 to 102 minutes on 2 cores, which takes CI past 60 minutes.
     - high
     - A 10 ps maximum step with a breakpoint at the strike, 8 bisection steps between 0.5 and 50 fC, and only the gating rows in CI.
     - open (8-step, 10 ps result within 2% of a 12-step, 1 ps run; stage times of ``make check``)
   * - 6
     - Each layout fault rebuilt through ``make`` costs about 150 minutes on 2 cores.
     - high
     - ``make gds CELL=NAME`` draws one cell, and each fault's build remakes only what its patch touches.
     - ``make gds CELL=NAME`` exists; open (``signoff run --only faults`` within 5 minutes on 2 cores)
   * - 7
     - Droop read from the level at the start of the window counts the coupling overshoot of the input edge, 10.3 to 15.5% of VDD for a cell that settles at the rail.
     - medium
     - Droop is the worst departure toward the opposite rail from the driven rail, from 1 ns after a 50 ps edge to the end of the window.
     - open (droop unit tests and the keeper cell at about 0%)
   * - 8
     - With pSD spacing at both device ends, 0.44 um gate contact rows and a 0.48 um NWell gap, the row needs 5.08 um against 5.04 um.
     - medium
     - Outer ring segments are centred on the cell's top and bottom edges under the rails and shared with the flipped row. Gate straps take 0.37 um beside each device, and NWell starts 0.24 um above the ptap ring (NW.f). The row template holds the result.
     - ``signoff run signoff/hr.toml``, drc and abutment items, on hr_inv_2, whose 0.74 um NMOS and 1.12 um PMOS fingers are the row's largest, alone and in every pair and flip with the other step-1 cells
   * - 9
     - With A over B in both stacks, XB's neighbour is A in one stack and B in the other, so A, B and XB cross in the ring band where only Metal1 runs.
     - medium
     - A is the device next to XB in both stacks.
     - open (the C-elements pass LVS with no Metal2)
   * - 10
     - signoff does not simulate three_state_disable arcs or compare an output's capacitance, so the off-state capacitance and disable arc of hr_einvn_2 are checked by nobody.
     - medium
     - blotra.tristate measures Z's capacitance with the driver off and one disable arc at one point, with a stated definition.
     - open (its unit test fails on a Liberty with Z's capacitance doubled or the disable edges swapped)
