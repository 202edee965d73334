# Single-event study

`blotra.see` finds the critical charge of every struck group of a cell in every state, on the extracted netlists at one corner. signoff runs it as the command bench `see_hr_cel2k_1`, which studies hr_cel2_1 as well. The pair search and the spacing of co-sensitized pairs run in the benches `spacing_hr_cel2_1`, `spacing_hr_cel2k_1` and `spacing_hr_einvn_2` of `blotra.spacing`. The last also prints hr_einvn_2's least single charge for its stretch row, so that its single-group study runs once, and it runs the pair search only at the corners of the cell's spacing row.

## Bench

- Each input is driven by an extracted hr_inv_2, which an ideal source feeds, and the output carries the inputs of four hr_inv_2. A driver's output is the cell's input, so a strike on a driver is in the search.
- The strike is an EXP current source, I0 (exp(-t/100 ps) - exp(-t/5 ps)) after the strike, of charge I0 x 95 ps. A group at 1 is struck by a pulse that pulls it down and a group at 0 by one that pulls it up.
- The transient runs 5 ns past the strike with a 10 ps largest step. ngspice puts no breakpoint at an EXP source's delay, so a PWL source beside it marks the strike. Without the mark a 10 ps step straddles the 5 ps rise and a struck capacitor took 1.3% less charge than Q. With it the step is 0.2% short.
- The cell is walked into each state one input at a time, each vector lasting 1 ns. A holding cell, and hr_einvn_2 with Z off, is brought to both levels that it can hold: for a held level, both inputs at that level first, then one moves.
- A transient of the walk alone gives each net's level at the moment of the strike. Nets joined through a conducting channel form one group, which is struck at one member. Rails join nothing and are never struck. A group at 1 is sensitive only if an NMOS drain or source lies on it, and a group at 0 only if a PMOS one does. A driver's output counts with the driver's diffusions.
- The cell is upset when its output crosses VDD/2 within 5 ns of the strike. We also record whether the output ends the window on the far side, which for a held level means that the level is lost.
- The search runs at 200 fC, then at 0.5 fC, then 10 steps of geometric bisection between them, all in one ngspice process. The critical charge is the geometric mean of the last bracket, within 0.3%. A group that 200 fC does not upset is above 200 fC. An upset at 0.5 fC, a missing trial or a step off the bisection fails the run.
- `tests/built/test_see_steps.py` checks that the 10-step, 10 ps search lies within 2% of a 14-step, 1 ps search on XB of hr_cel2_1 held low at tt (design review finding 5). They gave 4.319 and 4.340 fC, 0.5% apart.

## Keeper margin

The locked row `hr_cel2k_1_keeper_margin` takes the least critical charge of hr_cel2k_1 over its groups and states, less that of hr_cel2_1. Where a cell withstands 200 fC in every group, its least is known only as a bound, and the bench prints no number for it. The margin is then taken against 200 fC, which keeps its sign. Where both cells withstand 200 fC the margin is not decided and the bench fails.

## Co-sensitized pairs

A merge stage exists to reject a strike on one of its two copies, so the pair that matters most is two groups struck together. The benches `spacing_hr_cel2_1` and `spacing_hr_cel2k_1` run the single study of their cell at the corner and then the pair search.

- In each state, every two sensitive groups are struck at once by two sources of the single strike's shape, each with the same charge.
- Two charges that add linearly would upset the cell at QaQb/(Qa+Qb), where a single that does not upset within the search counts as 200 fC. A pair is co-sensitized when it upsets within the search while neither group does alone, or when its critical charge is below 0.7 of that linear charge.
- The rule needs only one transient to decide. The pair is struck at its threshold, 200 fC where neither single upsets and 0.7 of the linear charge otherwise. A pair that does not upset there is not co-sensitized and costs one transient. A pair that does is bisected in 10 steps between 0.5 fC and its threshold, so that its critical charge is reported.
- `tests/built/test_pair_threshold.py` runs two pairs of hr_cel2_1 at A = B = 1 both ways. The driver pair is listed by both at the same charge. The pair of X and the merge node, bisected from 200 fC, upsets above its threshold, where the short search stopped after one transient.

Each co-sensitized pair is measured from the diffusion that the strike needs, n for a group at 1 and p for a group at 0, over all members of each group.

- A pair inside the cell is measured on build/gds/CELL.gds. `blotra.netmap` extracts the layout's nets and devices with klayout.db and names them by matching them against the extracted netlist. The map that the layout library writes beside the GDS gives only each area's box, which is wider than the diffusion beside a keeper's narrow gate.
- A pair where a group holds one of the cell's inputs spans cells, since the input's diffusion lies in its driver. It is measured in the routed block, on the block nets of the merge stage's pins with every driver on them, and the least over every lane that uses the cell is taken.
- The bench prints `pairs`, the count of co-sensitized pairs, and `least_um`, the least distance, which the locked rows hold to the specification's separation. It fails when the block or the cell's layout is missing or does not match its netlist. A cell without a co-sensitized pair prints no `least_um`, so its row fails.
- The planted fault pair_too_close moves the drivers of lane 1, a hr_cel2_1 lane, to either side of the VSS rail between two rows, with their output NMOS diffusions 0.96 um apart. That is the least distance that two output diffusions can have in the row, and the nearest it comes to 0.05 um inside the separation. Its build is `make route`, the block without the lane check of `make block`.

## Results

The figures come from the signoff stage of `make check`, run by `.ci/run` on a clean clone of commit 4592598 pinned to 6 of this machine's 8 cores. The stage took 481 s of the 11.0 min run, the spec check 278 s of it and the faults check 202 s. The single-group figures are the same as on commit 20058d2, where the pair search did not exist yet. `python3 tools/see_tables.py build/signoff/hr/spec` wrote the tables from the records that each bench leaves in its run folder. A group named by its members is struck at the member in the fourth column. Inner nets of hr_einvn_2 keep the names that Magic gives them: net_2_03_0_48 and net_3_05_0_48 are NA1 and NA2, net_2_03_2_98 and net_3_05_2_98 are PA1 and PA2.

### Least critical charge

Each cell's least over its groups and states, with the group and state that set it. The keeper margin is the row `hr_cel2k_1_keeper_margin`, which passes at every corner.

| corner | hr_cel2_1 | hr_cel2k_1 | hr_einvn_2 | keeper margin (fC) |
|---|---|---|---|---|
| tt | 4.29 (ns xb, A=1 B=0 X=0) | 7.23 (ns xb, A=1 B=0 X=0) | 17.59 (Z, A=1 TE_B=1 Z=0) | 2.93 |
| ss | 3.82 (ns xb, A=1 B=0 X=0) | 5.85 (ns xb, A=1 B=0 X=0) | 14.67 (Z, A=1 TE_B=1 Z=0) | 2.04 |
| ff | 4.77 (ns xb, A=1 B=0 X=0) | 8.77 (ns xb, A=1 B=0 X=0) | 19.77 (Z, A=1 TE_B=1 Z=0) | 4.00 |
| fs | 3.60 (ps xb, A=0 B=1 X=1) | 5.92 (ns xb, A=1 B=0 X=0) | 13.52 (Z, A=0 TE_B=1 Z=1) | 2.32 |
| sf | 3.44 (ns xb, A=1 B=0 X=0) | 5.79 (ns xb, A=1 B=0 X=0) | 13.28 (Z, A=1 TE_B=1 Z=0) | 2.35 |

- XB is the weak node of both C-elements. It floats when A and B differ, and there it takes 3.4 to 4.8 fC to flip hr_cel2_1. The keeper of hr_cel2k_1 raises this to 5.8 to 8.8 fC, a margin of 2.0 to 4.0 fC. The margin is small because the keeper is long and weak, which the write margin asks for (`doc/cel2.md`).
- The held low level of XB (X = 1) is the stronger one in hr_cel2k_1, 12.3 and 12.8 fC at tt, because the keeper's NMOS, which holds it, is stronger than its PMOS of the same size.
- A strike on an input driver upsets a C-element in a held state at 67 to 88 fC at tt. With A = B a strike on one driver does not upset the cell below 200 fC, which is what the pair search is for.
- Z of hr_einvn_2 with the cell off sets its least, 13.3 to 19.8 fC, with four inverter inputs as its only load. The stretch row of hr_einvn_2 is met and that of hr_cel2_1 is not.

### Co-sensitized pairs

Each C-element has two co-sensitized pairs at tt and at ss, and both are the pair of its A and B drivers, with A = B. Neither driver upsets the cell alone below 200 fC, and struck together they upset it at 51 to 94 fC. No pair inside a cell is listed, the pair of the keeper's driver X and the merge node XB included, which the thesis warns of: struck together they do not upset hr_cel2k_1 below 0.7 of the linear charge of their singles. The locked spacing rows pass at 3.82 um, the distance at which the block places every lane's drivers, and the pair_too_close fault fails the row of hr_cel2_1 at 0.96 um.

| cell | corner | state | first group | second group | pair charge (fC) | threshold (fC) | distance (um) | measured in |
|---|---|---|---|---|---|---|---|---|
| hr_cel2_1 | tt | A=0 B=0 X=0 | A | B | 89.99 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | tt | A=1 B=1 X=1 | A | B | 75.94 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | ss | A=0 B=0 X=0 | A | B | 56.02 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | ss | A=1 B=1 X=1 | A | B | 50.72 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2k_1 | tt | A=0 B=0 X=0 | A | B | 93.75 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | tt | A=1 B=1 X=1 | A | B | 83.39 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | ss | A=0 B=0 X=0 | A | B | 59.05 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | ss | A=1 B=1 X=1 | A | B | 56.68 | 200.00 | 3.820 | lane2_merge of the block |
| hr_einvn_2 | tt | A=0 TE_B=1 Z=1 | A | TE_B | 99.40 | 200.00 | 3.944 | lane0_output of the block |
| hr_einvn_2 | tt | A=0 TE_B=1 Z=1 | A | te | 89.46 | 200.00 | 5.900 | lane0_output of the block |
| hr_einvn_2 | tt | A=1 TE_B=0 Z=0 | Z net_2_03_0_48 net_2_03_2_98 net_3_05_0_48 net_3_05_2_98 | te | 23.69 | 34.28 | 1.887 | hr_einvn_2's layout |
| hr_einvn_2 | tt | A=1 TE_B=1 Z=0 | A | TE_B | 84.38 | 200.00 | 3.530 | lane0_output of the block |
| hr_einvn_2 | ss | A=0 TE_B=1 Z=1 | A | TE_B | 65.61 | 200.00 | 3.944 | lane0_output of the block |
| hr_einvn_2 | ss | A=0 TE_B=1 Z=1 | A | te | 55.69 | 200.00 | 5.900 | lane0_output of the block |
| hr_einvn_2 | ss | A=0 TE_B=1 Z=1 | net_2_03_0_48 | te | 16.82 | 20.89 | 1.887 | hr_einvn_2's layout |
| hr_einvn_2 | ss | A=0 TE_B=1 Z=1 | net_3_05_0_48 | te | 16.82 | 20.89 | 2.447 | hr_einvn_2's layout |
| hr_einvn_2 | ss | A=1 TE_B=0 Z=0 | Z net_2_03_0_48 net_2_03_2_98 net_3_05_0_48 net_3_05_2_98 | te | 17.01 | 24.44 | 1.887 | hr_einvn_2's layout |
| hr_einvn_2 | ss | A=1 TE_B=1 Z=0 | A | TE_B | 56.35 | 200.00 | 3.530 | lane0_output of the block |

hr_einvn_2 has four co-sensitized pairs at tt and six at ss. Its A and TE_B drivers are listed in both states where Z is off, and A's driver with the enable node te where Z is off and high. Inside the cell, Z's group with te is listed where the cell drives Z low, and at ss NA1 and NA2 each with te where Z is off and high. The locked spacing row of hr_einvn_2 passes at 1.887 um, the distance between te and both Z's group and NA1 in the cell. The drivers are 3.53 um apart or more, since the block fixes every lane's merge stage and its enable inverter four sites apart.

### hr_cel2_1 at tt

| state | group | level | struck at | critical charge (fC) | held level lost |
|---|---|---|---|---|---|
| A=0 B=0 X=0 | A | 0 | A | above 200 |  |
| A=0 B=0 X=0 | B | 0 | B | above 200 |  |
| A=0 B=0 X=0 | X | 0 | X | 58.70 | no |
| A=0 B=0 X=0 | ns | 0 |  | not sensitive |  |
| A=0 B=0 X=0 | ps xb | 1 | xb | 24.12 | no |
| A=0 B=1 X=0 | A | 0 | A | 84.38 | yes |
| A=0 B=1 X=0 | B | 1 | B | above 200 |  |
| A=0 B=1 X=0 | X | 0 | X | 67.95 | no |
| A=0 B=1 X=0 | ns | 0 |  | not sensitive |  |
| A=0 B=1 X=0 | ps xb | 1 | xb | 4.55 | yes |
| A=0 B=1 X=1 | A | 0 | A | above 200 |  |
| A=0 B=1 X=1 | B | 1 | B | 67.16 | yes |
| A=0 B=1 X=1 | X | 1 | X | 61.52 | no |
| A=0 B=1 X=1 | ns | 0 |  | not sensitive |  |
| A=0 B=1 X=1 | ps xb | 0 | ps | 4.32 | yes |
| A=1 B=0 X=0 | A | 1 | A | above 200 |  |
| A=1 B=0 X=0 | B | 0 | B | 81.47 | yes |
| A=1 B=0 X=0 | X | 0 | X | 77.74 | no |
| A=1 B=0 X=0 | ns xb | 1 | ns | 4.29 | yes |
| A=1 B=0 X=0 | ps | 1 |  | not sensitive |  |
| A=1 B=0 X=1 | A | 1 | A | 70.79 | yes |
| A=1 B=0 X=1 | B | 0 | B | above 200 |  |
| A=1 B=0 X=1 | X | 1 | X | 56.02 | no |
| A=1 B=0 X=1 | ns xb | 0 | xb | 4.47 | yes |
| A=1 B=0 X=1 | ps | 1 |  | not sensitive |  |
| A=1 B=1 X=1 | A | 1 | A | above 200 |  |
| A=1 B=1 X=1 | B | 1 | B | above 200 |  |
| A=1 B=1 X=1 | X | 1 | X | 49.25 | no |
| A=1 B=1 X=1 | ns xb | 0 | xb | 30.66 | no |
| A=1 B=1 X=1 | ps | 1 |  | not sensitive |  |

### hr_cel2k_1 at tt

| state | group | level | struck at | critical charge (fC) | held level lost |
|---|---|---|---|---|---|
| A=0 B=0 X=0 | A | 0 | A | above 200 |  |
| A=0 B=0 X=0 | B | 0 | B | above 200 |  |
| A=0 B=0 X=0 | X | 0 | X | 61.52 | no |
| A=0 B=0 X=0 | ns | 0 |  | not sensitive |  |
| A=0 B=0 X=0 | ps xb | 1 | xb | 27.60 | no |
| A=0 B=1 X=0 | A | 0 | A | 88.42 | yes |
| A=0 B=1 X=0 | B | 1 | B | above 200 |  |
| A=0 B=1 X=0 | X | 0 | X | 67.16 | no |
| A=0 B=1 X=0 | ns | 0 |  | not sensitive |  |
| A=0 B=1 X=0 | ps xb | 1 | xb | 7.98 | yes |
| A=0 B=1 X=1 | A | 0 | A | above 200 |  |
| A=0 B=1 X=1 | B | 1 | B | 84.38 | no |
| A=0 B=1 X=1 | X | 1 | X | 56.35 | no |
| A=0 B=1 X=1 | ns | 0 |  | not sensitive |  |
| A=0 B=1 X=1 | ps xb | 0 | ps | 12.31 | no |
| A=1 B=0 X=0 | A | 1 | A | above 200 |  |
| A=1 B=0 X=0 | B | 0 | B | 84.87 | yes |
| A=1 B=0 X=0 | X | 0 | X | 68.75 | no |
| A=1 B=0 X=0 | ns xb | 1 | ns | 7.23 | yes |
| A=1 B=0 X=0 | ps | 1 |  | not sensitive |  |
| A=1 B=0 X=1 | A | 1 | A | 82.91 | no |
| A=1 B=0 X=1 | B | 0 | B | above 200 |  |
| A=1 B=0 X=1 | X | 1 | X | 55.37 | no |
| A=1 B=0 X=1 | ns xb | 0 | xb | 12.82 | no |
| A=1 B=0 X=1 | ps | 1 |  | not sensitive |  |
| A=1 B=1 X=1 | A | 1 | A | above 200 |  |
| A=1 B=1 X=1 | B | 1 | B | above 200 |  |
| A=1 B=1 X=1 | X | 1 | X | 51.31 | no |
| A=1 B=1 X=1 | ns xb | 0 | xb | 37.41 | no |
| A=1 B=1 X=1 | ps | 1 |  | not sensitive |  |

### hr_einvn_2 at tt

| state | group | level | struck at | critical charge (fC) | held level lost |
|---|---|---|---|---|---|
| A=0 TE_B=0 Z=1 | A | 0 | A | 97.67 | no |
| A=0 TE_B=0 Z=1 | TE_B | 0 | TE_B | above 200 |  |
| A=0 TE_B=0 Z=1 | Z net_2_03_0_48 net_2_03_2_98 net_3_05_0_48 net_3_05_2_98 | 1 | Z | 51.31 | no |
| A=0 TE_B=0 Z=1 | te | 1 | te | above 200 |  |
| A=0 TE_B=1 Z=0 | A | 0 | A | above 200 |  |
| A=0 TE_B=1 Z=0 | TE_B | 1 | TE_B | 81.47 | no |
| A=0 TE_B=1 Z=0 | Z | 0 | Z | 17.79 | no |
| A=0 TE_B=1 Z=0 | net_2_03_0_48 | 0 |  | not sensitive |  |
| A=0 TE_B=1 Z=0 | net_2_03_2_98 | 1 |  | not sensitive |  |
| A=0 TE_B=1 Z=0 | net_3_05_0_48 | 0 |  | not sensitive |  |
| A=0 TE_B=1 Z=0 | net_3_05_2_98 | 1 |  | not sensitive |  |
| A=0 TE_B=1 Z=0 | te | 0 | te | above 200 |  |
| A=0 TE_B=1 Z=1 | A | 0 | A | above 200 |  |
| A=0 TE_B=1 Z=1 | TE_B | 1 | TE_B | above 200 |  |
| A=0 TE_B=1 Z=1 | Z | 1 | Z | 18.54 | yes |
| A=0 TE_B=1 Z=1 | net_2_03_0_48 | 0 |  | not sensitive |  |
| A=0 TE_B=1 Z=1 | net_2_03_2_98 | 1 |  | not sensitive |  |
| A=0 TE_B=1 Z=1 | net_3_05_0_48 | 1 | net_3_05_0_48 | 35.29 | yes |
| A=0 TE_B=1 Z=1 | net_3_05_2_98 | 1 |  | not sensitive |  |
| A=0 TE_B=1 Z=1 | te | 0 | te | above 200 |  |
| A=1 TE_B=0 Z=0 | A | 1 | A | 83.88 | no |
| A=1 TE_B=0 Z=0 | TE_B | 0 | TE_B | above 200 |  |
| A=1 TE_B=0 Z=0 | Z net_2_03_0_48 net_2_03_2_98 net_3_05_0_48 net_3_05_2_98 | 0 | Z | 64.84 | no |
| A=1 TE_B=0 Z=0 | te | 1 | te | above 200 |  |
| A=1 TE_B=1 Z=0 | A | 1 | A | above 200 |  |
| A=1 TE_B=1 Z=0 | TE_B | 1 | TE_B | above 200 |  |
| A=1 TE_B=1 Z=0 | Z | 0 | Z | 17.59 | yes |
| A=1 TE_B=1 Z=0 | net_2_03_0_48 | 0 |  | not sensitive |  |
| A=1 TE_B=1 Z=0 | net_2_03_2_98 | 1 |  | not sensitive |  |
| A=1 TE_B=1 Z=0 | net_3_05_0_48 | 0 |  | not sensitive |  |
| A=1 TE_B=1 Z=0 | net_3_05_2_98 | 0 | net_3_05_2_98 | 33.28 | yes |
| A=1 TE_B=1 Z=0 | te | 0 | te | above 200 |  |
| A=1 TE_B=1 Z=1 | A | 1 | A | above 200 |  |
| A=1 TE_B=1 Z=1 | TE_B | 1 | TE_B | 75.94 | no |
| A=1 TE_B=1 Z=1 | Z | 1 | Z | 18.87 | yes |
| A=1 TE_B=1 Z=1 | net_2_03_0_48 | 0 |  | not sensitive |  |
| A=1 TE_B=1 Z=1 | net_2_03_2_98 | 1 |  | not sensitive |  |
| A=1 TE_B=1 Z=1 | net_3_05_0_48 | 0 |  | not sensitive |  |
| A=1 TE_B=1 Z=1 | net_3_05_2_98 | 1 |  | not sensitive |  |
| A=1 TE_B=1 Z=1 | te | 0 | te | 29.43 | no |
