# Single-event study

`blotra.see` finds the critical charge of every struck group of a cell in every state, on the extracted netlists at one corner. A holding or three-state cell is struck twice in each state, soon after the state's last edge and again at the end of the droop bench's 1 us hold, and each group reports the lesser of the two charges (design review case 24). signoff runs the study as the command bench `see_hr_cel2k_1`, which studies hr_cel2_1 as well. The pair search and the spacing of co-sensitized pairs run in the benches `spacing_hr_cel2_1`, `spacing_hr_cel2k_1` and `spacing_hr_einvn_2` of `blotra.spacing`. The last also prints hr_einvn_2's least single charge for its stretch row, so that its single-group study runs once, and it runs the pair search only at the corners of the cell's spacing row.

## Bench

- Each input is driven by an extracted hr_inv_2, which an ideal source feeds, and the output carries the inputs of four hr_inv_2. A driver's output is the cell's input, so a strike on a driver is in the search.
- The strike is an EXP current source, I0 (exp(-t/100 ps) - exp(-t/5 ps)) after the strike, of charge I0 x 95 ps. A group at 1 is struck by a pulse that pulls it down and a group at 0 by one that pulls it up.
- The transient runs 5 ns past the strike with a 10 ps largest step. ngspice puts no breakpoint at an EXP source's delay, so a PWL source beside it marks the strike. Without the mark a 10 ps step straddles the 5 ps rise and a struck capacitor took 1.3% less charge than Q. With it the step is 0.2% short.
- The cell is walked into each state one input at a time, each vector lasting 1 ns. A holding cell, and hr_einvn_2 with Z off, is brought to both levels that it can hold: for a held level, both inputs at that level first, then one moves. The early strike lands 1 ns after the last vector ends, 2 ns after the state's last edge.
- A transient of the walk alone gives each net's level at the moment of the strike. Nets joined through a conducting channel form one group, which is struck at one member. Rails join nothing and are never struck. A group at 1 is sensitive only if an NMOS drain or source lies on it, and a group at 0 only if a PMOS one does. A driver's output counts with the driver's diffusions.
- The cell is upset when its output crosses VDD/2 within 5 ns of the strike. We also record whether the output ends the window on the far side, which for a held level means that the level is lost.
- The search runs at 200 fC, then at 0.5 fC, then 10 steps of geometric bisection between them, all in one ngspice process. The critical charge is the geometric mean of the last bracket, within 0.3%. A group that 200 fC does not upset is above 200 fC. At the early strike an upset at 0.5 fC, a missing trial or a step off the bisection fails the run.
- `tests/built/test_see_steps.py` checks that the 10-step, 10 ps search lies within 2% of a 14-step, 1 ps search on XB of hr_cel2_1 held low at tt (design review finding 5). They gave 4.319 and 4.340 fC, 0.5% apart.
- Within one signoff run the single-group study of a cell at a corner runs once. The first bench that needs it, see_hr_cel2k_1 or a C-element's spacing bench, runs it and writes a record to a store beside the run folders, keyed by a digest of the code, the cell's and its driver's subcircuits, the header with every file that it includes, the start-up file, VDD and the search's settings. Any other bench waits for the record's lock and reads it, and its log names the folder where the search ran. A `signoff sim` of see_hr_cel2k_1 and both C-elements' spacing benches pinned to 2 cores took 24.0 min on commit 2cb8cce and 17.2 min on commit 96e9a2d, with each spacing bench at tt or ss down from 223 to 249 s to 57 to 83 s. Other runs loaded the remaining cores differently during the two. Every record and figure of those benches was the same in both runs.

## Strike times

A node that floats in a state leaks after the state's last edge. XB of hr_cel2_1 at A=1 B=0 X=0 at tt stands at 1.397 V at the early strike and at 1.260 V 1 us later, so a strike soon after the edge overstates what the cell withstands through a hold.

- Every holding and three-state cell (kind holding or tristate in its `cell.toml`) is struck early and late in each state. A logic cell is struck early only.
- The late strike lands 1000 ns after the state's last edge, at the end of the droop bench's hold (`blotra.keeper.HOLD_NS`). It runs at the temperature that signoff's header sets for the corner, 25 C at tt, 125 C at ss, fs and sf and -40 C at ff. The droop bench itself runs at 125 C at every corner.
- The groups and the direction of each strike come from the levels at the early strike, so both strikes hit the same group the same way.
- Each group reports the lesser charge. Its record keeps the charge at both times and names the time that set it, and a tie goes to the early strike. The cell's least, the keeper margin and the stretch rows read the lesser.

We reach the end of the hold once for each state, not once for each trial.

- One ngspice run walks the cell into the state and holds it at the droop bench's 1 ns largest step up to 1 ns before the late strike, and prints the level of every net of the bench that no source drives. These are the cell's ports and inner nets, the load outputs and the inner nets of the drivers and loads.
- The late search starts from those levels through `.ic`, without `uic`, so that ngspice settles the devices' own nodes around them. The inputs stand at the walk's last vector. The strike lands 1 ns later, with the same 10 ps largest step and 5 ns window as the early one, so a trial runs 6 ns and never the hold.

Two cases arise only late.

- A state whose output has crossed VDD/2 before the late strike has leaked away. Its groups need no charge, so we record them as leaked and do not strike them.
- A group that 0.5 fC upsets at the late strike lies below the search. It is a result there, not a failure, because a node that has leaked may stand just short of flipping.

Both count as no charge in the cell's least and print as 0. The keeper margin takes such a least as 0.5 fC, a bound that keeps the margin's sign.

`tests/built/test_see_hold.py` compares the late search once with one transient of the walk and the whole hold at the 10 ps step, on XB of hr_cel2_1 at A=1 B=0 X=0 at tt, the group that sets the cell's least there. On commit 99c48e2 the early search gave 4.294 fC and the late one 3.864 fC. The full transient did not upset the cell at 3.787 fC, 2% below the late figure, and upset it at 3.941 fC, 2% above, so its own critical charge lies within 2% of the late search. The test took 56 s on 2 cores.

## Keeper margin

The locked row `hr_cel2k_1_keeper_margin` takes the least critical charge of hr_cel2k_1 over its groups, states and strike times, less that of hr_cel2_1. Where a cell withstands 200 fC in every group, its least is known only as a bound, and the bench prints no number for it. The margin is then taken against 200 fC, which keeps its sign. In the same way a least below the search is taken as 0.5 fC. Where both cells lie beyond the same end of the search the margin is not decided and the bench fails.

## Co-sensitized pairs

A merge stage exists to reject a strike on one of its two copies, so the pair that matters most is two groups struck together. The benches `spacing_hr_cel2_1` and `spacing_hr_cel2k_1` run the single study of their cell at the corner and then the pair search.

- In each state, every two sensitive groups are struck at once by two sources of the single strike's shape, each with the same charge.
- Two charges that add linearly would upset the cell at QaQb/(Qa+Qb), where a single that does not upset within the search counts as 200 fC. A pair is co-sensitized when it upsets within the search while neither group does alone, or when its critical charge is below 0.7 of that linear charge.
- The rule needs only one transient to decide. The pair is struck at its threshold, 200 fC where neither single upsets and 0.7 of the linear charge otherwise. A pair that does not upset there is not co-sensitized and costs one transient. A pair that does is bisected in 10 steps between 0.5 fC and its threshold, so that its critical charge is reported.
- The pair search follows the strike times of the single study. A holding or three-state cell's pairs are struck early and late, each time from the singles of that time and the late ones from the state's late start. A pair of which one group is below the search alone at that time has no threshold and is not struck. The spacing benches measure every pair that either time lists.
- `tests/built/test_pair_threshold.py` runs two pairs of hr_cel2_1 at A = B = 1 both ways. The driver pair is listed by both at the same charge. The pair of X and the merge node, bisected from 200 fC, upsets above its threshold, where the short search stopped after one transient.

Each co-sensitized pair is measured from the diffusion that the strike needs, n for a group at 1 and p for a group at 0, over all members of each group.

- A pair inside the cell is measured on build/gds/CELL.gds. `blotra.netmap` extracts the layout's nets and devices with klayout.db and names them by matching them against the extracted netlist. The map that the layout library writes beside the GDS gives only each area's box, which is wider than the diffusion beside a keeper's narrow gate.
- A pair where a group holds one of the cell's inputs spans cells, since the input's diffusion lies in its driver. It is measured in the routed block, on the block nets of the merge stage's pins with every driver on them, and the least over every lane that uses the cell is taken.
- The bench prints `pairs`, the count of co-sensitized pairs, and `least_um`, the least distance, which the locked rows hold to the specification's separation. It fails when the block or the cell's layout is missing or does not match its netlist. A cell without a co-sensitized pair prints no `least_um`, so its row fails.
- The planted fault pair_too_close moves the drivers of lane 1, a hr_cel2_1 lane, to either side of the VSS rail between two rows, with their output NMOS diffusions 0.96 um apart. That is the least distance that two output diffusions can have in the row, and the nearest it comes to 0.05 um inside the separation. Its build is `make route`, the block without the lane check of `make block`.

## Results

The figures come from the spec check of `.ci/run` on a clean clone of commit 4a77c0e, pinned to 6 of this machine's 8 cores with `taskset -c 0-5`, while a comparison run used two of the others. In that commit hr_cel2k_1 has the sized keeper of `doc/keeper.md`. `python3 tools/see_tables.py build/signoff/hr/spec` wrote the tables from the records that each bench leaves in its run folder and from the run's `values.csv`. A group named by its members is struck at the member in the fourth column. Inner nets of hr_einvn_2 keep the names that Magic gives them. net_1_37_0_48 and net_2_39_0_48 are NA1 and NA2, the nodes between the NMOS of each stack. net_1_37_2_98 and net_2_39_2_98 are PA1 and PA2, the same nodes of the PMOS stacks. The spec check took 536 s in that run.

The late strike's cost was measured on 2 cores before hr_einvn_2 took its present order. The spec check took 1301 s on commit 6df2800 and 906 s on commit df5ef9a, the same check before the late strike, both with `signoff run signoff/hr.toml --only spec` pinned with `taskset -c 0,1`. The 395 s more is about 6.6 min on 2 cores, and the check's 21.7 min stay within the plan's estimate of 27 min for it.

### Least critical charge

Each cell's least over its groups and states at each strike time, with the group and state that set it, and the lesser of the two.

| corner | cell | early strike (fC) | late strike (fC) | least (fC) | set by |
|---|---|---|---|---|---|
| tt | hr_cel2_1 | 4.29 (ns xb, A=1 B=0 X=0) | 3.86 (ns xb, A=1 B=0 X=0) | 3.86 | late strike |
| tt | hr_cel2k_1 | 17.08 (ps xb, A=0 B=1 X=1) | 17.28 (ps xb, A=0 B=1 X=1) | 17.08 | early strike |
| tt | hr_einvn_2 | 18.98 (Z net_1_37_0_48 net_2_39_0_48, A=1 TE_B=1 Z=0) | 18.43 (Z net_1_37_0_48 net_2_39_0_48, A=1 TE_B=1 Z=0) | 18.43 | late strike |
| ss | hr_cel2_1 | 3.82 (ns xb, A=1 B=0 X=0) | 3.13 (ps xb, A=0 B=1 X=1) | 3.13 | late strike |
| ss | hr_cel2k_1 | 12.31 (ps xb, A=0 B=1 X=1) | 12.53 (ps xb, A=0 B=1 X=1) | 12.31 | early strike |
| ss | hr_einvn_2 | 15.92 (Z net_1_37_0_48 net_2_39_0_48, A=1 TE_B=1 Z=0) | 14.76 (Z net_1_37_2_98 net_2_39_2_98, A=0 TE_B=1 Z=0) | 14.76 | late strike |
| ff | hr_cel2_1 | 4.77 (ns xb, A=1 B=0 X=0) | 4.27 (ns xb, A=1 B=0 X=0) | 4.27 | late strike |
| ff | hr_cel2k_1 | 22.75 (ps xb, A=0 B=1 X=1) | 22.89 (ps xb, A=0 B=1 X=1) | 22.75 | early strike |
| ff | hr_einvn_2 | 21.21 (Z net_1_37_0_48 net_2_39_0_48, A=1 TE_B=1 Z=0) | 20.12 (Z net_1_37_0_48 net_2_39_0_48, A=1 TE_B=1 Z=0) | 20.12 | late strike |
| fs | hr_cel2_1 | 3.60 (ps xb, A=0 B=1 X=1) | 2.20 (ns xb, A=1 B=0 X=0) | 2.20 | late strike |
| fs | hr_cel2k_1 | 14.25 (ps xb, A=0 B=1 X=1) | 14.42 (ps xb, A=0 B=1 X=1) | 14.25 | early strike |
| fs | hr_einvn_2 | 15.46 (Z net_1_37_2_98 net_2_39_2_98, A=0 TE_B=1 Z=1) | 11.88 (Z net_1_37_0_48 net_2_39_0_48, A=1 TE_B=1 Z=1) | 11.88 | late strike |
| sf | hr_cel2_1 | 3.44 (ns xb, A=1 B=0 X=0) | leaked before the strike (A=0 B=1 X=1) | leaked before the strike | late strike |
| sf | hr_cel2k_1 | 13.13 (ps xb, A=0 B=1 X=1) | 13.20 (ps xb, A=0 B=1 X=1) | 13.13 | early strike |
| sf | hr_einvn_2 | 14.33 (Z net_1_37_0_48 net_2_39_0_48, A=1 TE_B=1 Z=0) | 4.29 (Z net_1_37_2_98 net_2_39_2_98, A=0 TE_B=1 Z=0) | 4.29 | late strike |

- XB is the weak node of hr_cel2_1. It floats when A and B differ and leaks toward the far rail, so the late strike sets the cell's least at every corner. At tt it falls from 4.29 to 3.86 fC, at fs from 3.60 to 2.20 fC. At sf both states that hold X at 1 lose it before the late strike, because XB, held low, drifts up past the output inverter's threshold within 1 us at 125 C, so the cell's least there is no charge.
- The keeper of hr_cel2k_1 restores XB to the rail, so the late charges lie 0 to 3% above the early ones and the early strike sets the least at every corner.
- Z of hr_einvn_2 floats with TE_B = 1 and leaks, with four inverter inputs as its only load. The data device that A turns on joins its two inner nodes to Z, so they are struck as one group with Z. The least falls from 15.46 to 11.88 fC at fs and from 14.33 to 4.29 fC at sf, where a held low Z has risen toward the threshold. The stretch row of hr_einvn_2 is missed at sf only, and that of hr_cel2_1 at every corner.
- Every figure of hr_cel2_1 is the same as in the run of commit 6df2800.
- In hr_cel2k_1 the held low level of XB (X = 1) sets the least, 17.08 and 17.59 fC at tt, and the held high level keeps 21.09 and 21.97 fC, because the sized keeper's PMOS is the stronger half.
- A strike on an input driver upsets a C-element in a held state at 67 to 88 fC in hr_cel2_1 and 93 to 118 fC in hr_cel2k_1 at tt. With A = B a strike on one driver does not upset the cell below 200 fC, which is what the pair search is for.

### Keeper margin

The row `hr_cel2k_1_keeper_margin` as the run judged it, with the least of each cell.

| corner | hr_cel2k_1 (fC) | hr_cel2_1 (fC) | keeper margin (fC) |
|---|---|---|---|
| tt | 17.08 | 3.86 | 13.22 |
| ss | 12.31 | 3.13 | 9.18 |
| ff | 22.75 | 4.27 | 18.48 |
| fs | 14.25 | 2.20 | 12.04 |
| sf | 13.13 | leaked before the strike | 12.63 |

- The margin passes at every corner, the least being 9.18 fC at ss. The first keeper gave 2.72 fC there, and the sized keeper raised the keeper cell's least at every corner.
- At sf the plain cell's least is below the search, so the margin is taken against 0.5 fC.

### Co-sensitized pairs

The late strike lists the same pairs as the early one, and no other. Each C-element has two co-sensitized pairs at tt and at ss at each strike time, and both are the pair of its A and B drivers, with A = B, whose charges do not change between the two times. Neither driver upsets the cell alone below 200 fC, and struck together they upset it at 51 to 103 fC. No pair inside a cell is listed, the pair of the keeper's driver X and the merge node XB included, which the thesis warns of: struck together they do not upset hr_cel2k_1 below 0.7 of the linear charge of their singles. The locked spacing rows pass at 3.82 um, the distance at which the block places every lane's drivers, and the pair_too_close fault fails the row of hr_cel2_1 at 0.96 um.

| cell | corner | strike | state | first group | second group | pair charge (fC) | threshold (fC) | distance (um) | measured in |
|---|---|---|---|---|---|---|---|---|---|
| hr_cel2_1 | tt | early | A=0 B=0 X=0 | A | B | 89.99 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | tt | late | A=0 B=0 X=0 | A | B | 89.99 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | tt | early | A=1 B=1 X=1 | A | B | 75.94 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | tt | late | A=1 B=1 X=1 | A | B | 75.94 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | ss | early | A=0 B=0 X=0 | A | B | 56.02 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | ss | late | A=0 B=0 X=0 | A | B | 56.02 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | ss | early | A=1 B=1 X=1 | A | B | 50.72 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2_1 | ss | late | A=1 B=1 X=1 | A | B | 50.72 | 200.00 | 3.820 | lane0_merge of the block |
| hr_cel2k_1 | tt | early | A=0 B=0 X=0 | A | B | 102.95 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | tt | late | A=0 B=0 X=0 | A | B | 102.95 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | tt | early | A=1 B=1 X=1 | A | B | 88.94 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | tt | late | A=1 B=1 X=1 | A | B | 88.94 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | ss | early | A=0 B=0 X=0 | A | B | 67.56 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | ss | late | A=0 B=0 X=0 | A | B | 67.56 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | ss | early | A=1 B=1 X=1 | A | B | 61.52 | 200.00 | 3.820 | lane2_merge of the block |
| hr_cel2k_1 | ss | late | A=1 B=1 X=1 | A | B | 61.52 | 200.00 | 3.820 | lane2_merge of the block |
| hr_einvn_2 | tt | early | A=0 TE_B=1 Z=1 | A | TE_B | 102.35 | 200.00 | 3.944 | lane0_output of the block |
| hr_einvn_2 | tt | early | A=0 TE_B=1 Z=1 | A | te | 92.66 | 200.00 | 5.250 | lane0_output of the block |
| hr_einvn_2 | tt | late | A=0 TE_B=1 Z=1 | A | TE_B | 102.35 | 200.00 | 3.944 | lane0_output of the block |
| hr_einvn_2 | tt | late | A=0 TE_B=1 Z=1 | A | te | 92.66 | 200.00 | 5.250 | lane0_output of the block |
| hr_einvn_2 | tt | early | A=1 TE_B=0 Z=0 | Z net_1_37_0_48 net_2_39_0_48 | te | 24.09 | 33.68 | 2.119 | hr_einvn_2's layout |
| hr_einvn_2 | tt | late | A=1 TE_B=0 Z=0 | Z net_1_37_0_48 net_2_39_0_48 | te | 24.09 | 33.68 | 2.119 | hr_einvn_2's layout |
| hr_einvn_2 | tt | early | A=1 TE_B=1 Z=0 | A | TE_B | 82.91 | 200.00 | 3.530 | lane0_output of the block |
| hr_einvn_2 | tt | late | A=1 TE_B=1 Z=0 | A | TE_B | 82.91 | 200.00 | 3.530 | lane0_output of the block |
| hr_einvn_2 | ss | early | A=0 TE_B=1 Z=1 | A | TE_B | 67.56 | 200.00 | 3.944 | lane0_output of the block |
| hr_einvn_2 | ss | early | A=0 TE_B=1 Z=1 | A | te | 57.68 | 200.00 | 5.250 | lane0_output of the block |
| hr_einvn_2 | ss | late | A=0 TE_B=1 Z=1 | A | TE_B | 67.95 | 200.00 | 3.944 | lane0_output of the block |
| hr_einvn_2 | ss | late | A=0 TE_B=1 Z=1 | A | te | 57.35 | 200.00 | 5.250 | lane0_output of the block |
| hr_einvn_2 | ss | early | A=1 TE_B=0 Z=0 | Z net_1_37_0_48 net_2_39_0_48 | te | 17.50 | 24.09 | 2.119 | hr_einvn_2's layout |
| hr_einvn_2 | ss | late | A=1 TE_B=0 Z=0 | Z net_1_37_0_48 net_2_39_0_48 | te | 17.50 | 24.09 | 2.119 | hr_einvn_2's layout |
| hr_einvn_2 | ss | early | A=1 TE_B=1 Z=0 | A | TE_B | 55.37 | 200.00 | 3.530 | lane0_output of the block |
| hr_einvn_2 | ss | late | A=1 TE_B=1 Z=0 | A | TE_B | 55.37 | 200.00 | 3.530 | lane0_output of the block |

hr_einvn_2 has four co-sensitized pairs at tt and four at ss at each strike time, and their charges move by 0.6% or less between the two. Its A and TE_B drivers are listed in both states where Z is off, and A's driver with the enable node te where Z is off and high. Inside the cell, Z's group, which holds NA1 and NA2 while the cell drives Z low, is listed with te. The pairs of NA1 and NA2 with te that the first order showed at ss are not found in this order, and at tt the study finds no inner node sensitive apart from Z's group. The locked spacing row of hr_einvn_2 passes at 2.119 um, the distance between te and Z's group in the cell. The drivers are 3.53 um apart or more, since the block fixes every lane's merge stage and its enable inverter four sites apart.

Each group at tt at both strike times, the time that set its charge, and whether the strike at that time left the held level lost.

### hr_cel2_1 at tt

| state | group | level | struck at | early strike (fC) | late strike (fC) | set by | held level lost |
|---|---|---|---|---|---|---|---|
| A=0 B=0 X=0 | A | 0 | A | above 200 | above 200 | early |  |
| A=0 B=0 X=0 | B | 0 | B | above 200 | above 200 | early |  |
| A=0 B=0 X=0 | X | 0 | X | 58.70 | 58.70 | early | no |
| A=0 B=0 X=0 | ns | 0 |  | not sensitive |  |  |  |
| A=0 B=0 X=0 | ps xb | 1 | xb | 24.12 | 24.12 | early | no |
| A=0 B=1 X=0 | A | 0 | A | 84.38 | 83.88 | late | yes |
| A=0 B=1 X=0 | B | 1 | B | above 200 | above 200 | early |  |
| A=0 B=1 X=0 | X | 0 | X | 67.95 | 66.38 | late | no |
| A=0 B=1 X=0 | ns | 0 |  | not sensitive |  |  |  |
| A=0 B=1 X=0 | ps xb | 1 | xb | 4.55 | 4.40 | late | yes |
| A=0 B=1 X=1 | A | 0 | A | above 200 | above 200 | early |  |
| A=0 B=1 X=1 | B | 1 | B | 67.16 | 66.77 | late | yes |
| A=0 B=1 X=1 | X | 1 | X | 61.52 | 57.68 | late | no |
| A=0 B=1 X=1 | ns | 0 |  | not sensitive |  |  |  |
| A=0 B=1 X=1 | ps xb | 0 | ps | 4.32 | 4.10 | late | yes |
| A=1 B=0 X=0 | A | 1 | A | above 200 | above 200 | early |  |
| A=1 B=0 X=0 | B | 0 | B | 81.47 | 80.99 | late | yes |
| A=1 B=0 X=0 | X | 0 | X | 77.74 | 69.16 | late | no |
| A=1 B=0 X=0 | ns xb | 1 | ns | 4.29 | 3.86 | late | yes |
| A=1 B=0 X=0 | ps | 1 |  | not sensitive |  |  |  |
| A=1 B=0 X=1 | A | 1 | A | 70.79 | 70.38 | late | yes |
| A=1 B=0 X=1 | B | 0 | B | above 200 | above 200 | early |  |
| A=1 B=0 X=1 | X | 1 | X | 56.02 | 55.05 | late | no |
| A=1 B=0 X=1 | ns xb | 0 | xb | 4.47 | 4.34 | late | yes |
| A=1 B=0 X=1 | ps | 1 |  | not sensitive |  |  |  |
| A=1 B=1 X=1 | A | 1 | A | above 200 | above 200 | early |  |
| A=1 B=1 X=1 | B | 1 | B | above 200 | above 200 | early |  |
| A=1 B=1 X=1 | X | 1 | X | 49.25 | 49.25 | early | no |
| A=1 B=1 X=1 | ns xb | 0 | xb | 30.66 | 30.66 | early | no |
| A=1 B=1 X=1 | ps | 1 |  | not sensitive |  |  |  |

### hr_cel2k_1 at tt

| state | group | level | struck at | early strike (fC) | late strike (fC) | set by | held level lost |
|---|---|---|---|---|---|---|---|
| A=0 B=0 X=0 | A | 0 | A | above 200 | above 200 | early |  |
| A=0 B=0 X=0 | B | 0 | B | above 200 | above 200 | early |  |
| A=0 B=0 X=0 | X | 0 | X | 60.10 | 60.10 | early | no |
| A=0 B=0 X=0 | ns | 0 |  | not sensitive |  |  |  |
| A=0 B=0 X=0 | ps xb | 1 | xb | 38.07 | 38.07 | early | no |
| A=0 B=1 X=0 | A | 0 | A | 105.39 | 105.39 | early | yes |
| A=0 B=1 X=0 | B | 1 | B | above 200 | above 200 | early |  |
| A=0 B=1 X=0 | X | 0 | X | 62.61 | 62.61 | early | no |
| A=0 B=1 X=0 | ns | 0 |  | not sensitive |  |  |  |
| A=0 B=1 X=0 | ps xb | 1 | xb | 21.97 | 21.97 | early | yes |
| A=0 B=1 X=1 | A | 0 | A | above 200 | above 200 | early |  |
| A=0 B=1 X=1 | B | 1 | B | 111.74 | 112.39 | early | yes |
| A=0 B=1 X=1 | X | 1 | X | 53.15 | 53.15 | early | no |
| A=0 B=1 X=1 | ns | 0 |  | not sensitive |  |  |  |
| A=0 B=1 X=1 | ps xb | 0 | ps | 17.08 | 17.28 | early | yes |
| A=1 B=0 X=0 | A | 1 | A | above 200 | above 200 | early |  |
| A=1 B=0 X=0 | B | 0 | B | 118.47 | 118.47 | early | yes |
| A=1 B=0 X=0 | X | 0 | X | 63.34 | 63.34 | early | no |
| A=1 B=0 X=0 | ns xb | 1 | ns | 21.09 | 21.21 | early | yes |
| A=1 B=0 X=0 | ps | 1 |  | not sensitive |  |  |  |
| A=1 B=0 X=1 | A | 1 | A | 93.20 | 93.20 | early | yes |
| A=1 B=0 X=1 | B | 0 | B | above 200 | above 200 | early |  |
| A=1 B=0 X=1 | X | 1 | X | 52.84 | 52.84 | early | no |
| A=1 B=0 X=1 | ns xb | 0 | xb | 17.59 | 17.59 | early | yes |
| A=1 B=0 X=1 | ps | 1 |  | not sensitive |  |  |  |
| A=1 B=1 X=1 | A | 1 | A | above 200 | above 200 | early |  |
| A=1 B=1 X=1 | B | 1 | B | above 200 | above 200 | early |  |
| A=1 B=1 X=1 | X | 1 | X | 50.42 | 50.42 | early | no |
| A=1 B=1 X=1 | ns xb | 0 | xb | 41.08 | 41.08 | early | no |
| A=1 B=1 X=1 | ps | 1 |  | not sensitive |  |  |  |

### hr_einvn_2 at tt

| state | group | level | struck at | early strike (fC) | late strike (fC) | set by | held level lost |
|---|---|---|---|---|---|---|---|
| A=0 TE_B=0 Z=1 | A | 0 | A | 93.75 | 93.75 | early | no |
| A=0 TE_B=0 Z=1 | TE_B | 0 | TE_B | above 200 | above 200 | early |  |
| A=0 TE_B=0 Z=1 | Z net_1_37_2_98 net_2_39_2_98 | 1 | Z | 50.72 | 50.72 | early | no |
| A=0 TE_B=0 Z=1 | net_1_37_0_48 | 0 |  | not sensitive |  |  |  |
| A=0 TE_B=0 Z=1 | net_2_39_0_48 | 0 |  | not sensitive |  |  |  |
| A=0 TE_B=0 Z=1 | te | 1 | te | above 200 | above 200 | early |  |
| A=0 TE_B=1 Z=0 | A | 0 | A | above 200 | above 200 | early |  |
| A=0 TE_B=1 Z=0 | TE_B | 1 | TE_B | 83.88 | 83.39 | late | no |
| A=0 TE_B=1 Z=0 | Z net_1_37_2_98 net_2_39_2_98 | 0 | Z | 19.43 | 19.31 | late | yes |
| A=0 TE_B=1 Z=0 | net_1_37_0_48 | 0 |  | not sensitive |  |  |  |
| A=0 TE_B=1 Z=0 | net_2_39_0_48 | 0 |  | not sensitive |  |  |  |
| A=0 TE_B=1 Z=0 | te | 0 | te | above 200 | above 200 | early |  |
| A=0 TE_B=1 Z=1 | A | 0 | A | above 200 | above 200 | early |  |
| A=0 TE_B=1 Z=1 | TE_B | 1 | TE_B | above 200 | above 200 | early |  |
| A=0 TE_B=1 Z=1 | Z net_1_37_2_98 net_2_39_2_98 | 1 | Z | 20.84 | 20.60 | late | yes |
| A=0 TE_B=1 Z=1 | net_1_37_0_48 | 0 |  | not sensitive |  |  |  |
| A=0 TE_B=1 Z=1 | net_2_39_0_48 | 0 |  | not sensitive |  |  |  |
| A=0 TE_B=1 Z=1 | te | 0 | te | above 200 | above 200 | early |  |
| A=1 TE_B=0 Z=0 | A | 1 | A | 80.99 | 80.99 | early | no |
| A=1 TE_B=0 Z=0 | TE_B | 0 | TE_B | above 200 | above 200 | early |  |
| A=1 TE_B=0 Z=0 | Z net_1_37_0_48 net_2_39_0_48 | 0 | Z | 63.34 | 63.34 | early | no |
| A=1 TE_B=0 Z=0 | net_1_37_2_98 | 1 |  | not sensitive |  |  |  |
| A=1 TE_B=0 Z=0 | net_2_39_2_98 | 1 |  | not sensitive |  |  |  |
| A=1 TE_B=0 Z=0 | te | 1 | te | above 200 | above 200 | early |  |
| A=1 TE_B=1 Z=0 | A | 1 | A | above 200 | above 200 | early |  |
| A=1 TE_B=1 Z=0 | TE_B | 1 | TE_B | above 200 | above 200 | early |  |
| A=1 TE_B=1 Z=0 | Z net_1_37_0_48 net_2_39_0_48 | 0 | Z | 18.98 | 18.43 | late | yes |
| A=1 TE_B=1 Z=0 | net_1_37_2_98 | 1 |  | not sensitive |  |  |  |
| A=1 TE_B=1 Z=0 | net_2_39_2_98 | 1 |  | not sensitive |  |  |  |
| A=1 TE_B=1 Z=0 | te | 0 | te | above 200 | above 200 | early |  |
| A=1 TE_B=1 Z=1 | A | 1 | A | above 200 | above 200 | early |  |
| A=1 TE_B=1 Z=1 | TE_B | 1 | TE_B | 78.20 | 78.20 | early | no |
| A=1 TE_B=1 Z=1 | Z net_1_37_0_48 net_2_39_0_48 | 1 | Z | 21.21 | 20.96 | late | yes |
| A=1 TE_B=1 Z=1 | net_1_37_2_98 | 1 |  | not sensitive |  |  |  |
| A=1 TE_B=1 Z=1 | net_2_39_2_98 | 1 |  | not sensitive |  |  |  |
| A=1 TE_B=1 Z=1 | te | 0 | te | 30.31 | 30.48 | early | no |
