# Three-state inverter hr_einvn_2

hr_einvn_2 drives Z = !A when TE_B = 0 and leaves Z off when TE_B = 1. Its circuit is `cells/hr_einvn_2/hr_einvn_2.cdl`.

| device | function | size (um) |
|---|---|---|
| MN0, MP0 | inverter of TE_B, gives TE | 0.42/0.13 and 0.64/0.13 |
| MN1, MN3 | NMOS data devices, gate A, from NA1 and NA2 to Z | 0.74/0.13 each |
| MN2, MN4 | NMOS enable devices, gate TE, from VSS to NA1 and NA2 | 0.74/0.13 each |
| MP1, MP3 | PMOS data devices, gate A, from PA1 and PA2 to Z | 1.12/0.13 each |
| MP2, MP4 | PMOS enable devices, gate TE_B, from VDD to PA1 and PA2 | 1.12/0.13 each |

## Circuit

- The data devices sit next to Z, as in the kit's sg13g2_einvn_2. While the cell drives, the enable devices are on and hold the inner nodes NA1, NA2, PA1 and PA2 at their rails, so an edge of A switches Z alone and the inner nodes do not swing with it.
- While Z floats, the conducting data device joins its inner nodes to Z, and an edge of A couples onto Z through the data devices' gate overlap. The droop bench holds Z with A still and with A toggling, and the section on the device order below gives both.
- The drive of 2 comes from two stacks in parallel on each side, each of one finger at the row's largest widths, 0.74 um for NMOS and 1.12 um for PMOS, the sizes of the kit's cell. Each stack is a series pair like those of the C-elements, whose inner node needs no contact. Joining NA1 with NA2, or PA1 with PA2, would take a contact and a wire and changes nothing electrically.
- The TE inverter drives only the gates of MN2 and MN4, so it is small. TE_B drives the PMOS enable gates directly, which makes the PMOS side turn off one inverter delay before the NMOS side.

## Layout

The NMOS strip has the columns VSS, NA1, Z, NA2, VSS under the gates TE, A, A, TE, and the PMOS strip VDD, PA1, Z, PA2, VDD under TE_B, A, A, TE_B. `cells/hr_einvn_2/layout.py` draws it in eight sites.

- The enable inverter's source column is the left supply column of the stacks, so each ring holds one diffusion. Apart, the inverter, the Act.b space and the four-finger strip need 3.36 um across, and eight sites leave 3.12 um between the ring clearances. Shared, they need 2.88 um, which fits eight sites but not the 2.64 um of seven.
- The inverter stands 0.03 um further left than one column pitch, so that its gate keeps Gat.d from the wider Activ of the stack beside its own narrower source column.
- Poly cannot cross the ring band, so A joins its NMOS and PMOS straps on one straight Metal1 wire, as in hr_inv_2. Z rises on the right of its column beside it.
- The outer TE gates and the outer TE_B gates each close around A and Z, so each net crosses them on one Metal2 jumper. TE's runs along the NMOS strap row and TE_B's 0.415 um above it, both below the pins. TE_B comes down to its jumper on Metal1 at the right end. The inverter gate and the first TE_B finger share one PMOS strap.
- TE's jumper also joins the inverter's two drains on the first Metal2 track, over the inverter's TE_B wire and clear of the TE_B pin's track.
- Every pin stays on Metal1 at y = 2.31 on a Metal2 track, TE_B at 0.72, A at 1.68 and Z at 2.16, and each can leave upward on its track over no Metal2 of the cell. The LEF gives the Metal2 as an obstruction.
- The via of the TE_B jumper at the right end stands 0.225 um from the TE via below it. At the 0.22 um of V1.b, Magic reads the two cuts as one contact and LVS finds TE and TE_B shorted, so `blotra.layout` stops a draw in which Via1 cuts of two nets come that close.

## Disable delay

The disable delay is the time from the TE_B edge at 50% of VDD to the moment Z has moved by 10% of VDD away from the level it stood at when TE_B began to move. Z carries the load capacitance of the grid point and a 10 kohm resistor to the opposite rail: to VDD when Z was low, to VSS when it was high. The resistor is connected through the whole run, and TE_B is the straight ramp of every other input. `blotra.characterise` holds the definition in DISABLE_CHANGE and PULL_OHMS, which `blotra.tristate` reads too.

- The pull's own part of the delay is about 0.1 RC: 17 ps at 12 fF with Z's 4.9 fF, and 300 ps at the largest load of 300 fF. A weaker pull lets Z stand nearer its rail before the edge but makes the disable delay mostly a figure of the pull. With 50 kohm the 1 to z delay at the largest load was 1.7 ns in the first order of the devices, so we kept 10 kohm.
- Before the edge the driver holds Z against the pull, so Z stands a little off its rail. The characterisation stops if Z stands more than a third of VDD off its rail.
- The 0 to z edge is the slower one, 68.0 ps against 25.3 ps for 1 to z at tt, 40 ps and 12 fF, because the NMOS enable gates follow TE through the inverter.
- At slow TE_B edges the 1 to z delay is negative, down to -467 ps at 1.5 ns and 2 fF at tt. The PMOS enable devices weaken as TE_B rises, and the pull moves Z by 10% of VDD before TE_B reaches 50%. The enable delay is negative at the slowest edge too, as signoff's own runs also give.
- Liberty names a disable edge by the level that Z leaves: cell_rise is 0 to Z and cell_fall is 1 to Z, which is how OpenSTA builds its 0Z and 1Z arcs.
- **Transition.** After a disable, the edge on the net belongs to whatever drives or pulls it next, so no slew of the cell's own belongs in the table. Liberty and OpenSTA still need one for the 0Z and 1Z arcs. We write the disable delay in rise_transition and fall_transition, as the kit's library does for sg13g2_einvn_2, and zero where the delay is negative, since a slew below zero means nothing to a timer. The 20% to 80% time of the pulled edge would mostly measure our 10 kohm, 4 ns at the largest load.
- A disable arc carries no internal_power, because most of its energy is drawn through the pull that the definition adds.

An enable arc starts with Z at the rail opposite the level that A sets, where a 1 mS precharge holds it until 50 ps before TE_B starts to move. This is how signoff's arcs check starts an enabled output.

## Liberty

- `pin (Z)`: direction output, function "!A", three_state "TE_B", and capacitance, rise_capacitance and fall_capacitance measured with TE_B = 1 as charge over swing, the mean of the runs at A = 0 and A = 1, which join Z to the PMOS or the NMOS inner nodes.
- Timing groups of Z: combinational from A (negative_unate, measured with TE_B = 0 and written with no `when`), three_state_enable from TE_B (negative_unate, cell_rise z to 1 at A = 0, cell_fall z to 0 at A = 1) and three_state_disable from TE_B (positive_unate, cell_rise 0 to Z at A = 1, cell_fall 1 to Z at A = 0).
- internal_power of Z from A and from TE_B, the latter from the enable arcs.
- Every table of Z keeps the ngspice figures at the external load of its grid point and takes as index_2 that load plus Z's capacitance of the table's edge, rise_capacitance for the rise tables and fall_capacitance for the fall ones, as the kit's sg13g2_einvn_2 does. OpenSTA adds the driver's own pin capacitance to the net before it looks up a table, so it finds the figures of the external load. max_capacitance is the lesser of the last rise and fall indices.
- `tests/built/test_sta_tristate.py` runs OpenSTA on hr_einvn_2 at 40 ps with 2 fF and 12 fF on Z and holds its A to Z delays within 2% or 2 ps of a separate ngspice run of the extracted netlist at the same external loads.
- signoff's arcs check puts a table's index_2 on Z as an external capacitor beside the extracted netlist, which holds Z's capacitance already. Its delay and slew items of Z therefore simulate that capacitance twice and stand in `signoff/pending` under a tool row, and `blotra.arcs` stands in for them (below).
- Leakage in all four input states. With TE_B = 1, Z floats in the operating point at the level where the leakages balance.
- TE_B's capacitance is the mean of its runs at A = 0 and A = 1, 5.91 fF at tt in both.
- OpenSTA 3.1.0 and Yosys read a library with the cell with no warning, and OpenSTA shows the enable arcs as Z1 and Z0 and the disable arcs as 0Z and 1Z (`tests/test_tristate.py`).

## Verilog

`verilog/hr_einvn_2.v` drives Z with `notif0 drive_Z (Z, A, TE_B)`. Its specify block holds `(A => Z) = (rise, fall)` and `(TE_B => Z)` with Verilog's six delays (01, 10, 0z, z1, 1z, z0), all from the tt figures at blotra.verilog's slew of 40 ps and load of 6 fF per unit of drive. The enable arcs give z1 and z0 and the disable arcs 0z and 1z. TE_B cannot move Z between 0 and 1, so 01 and 10 take the enable delays. An Icarus bench in `tests/test_tristate.py` shows Z = !A with TE_B = 0, z with TE_B = 1, and the 1 to z delay over before the 0 to z one.

## blotra.tristate

signoff's arcs check simulates the data and enable arcs, but not three_state_disable arcs, and it compares no output capacitance. `blotra.tristate` checks both with its own ngspice deck on the netlist that signoff hands it, against the Liberty that the specification names for the corner.

- Z's off capacitance: Z is swept from VSS to VDD and back in 0.1 ns ramps with TE_B = 1, at A = 0 and A = 1, and the mean charge over swing is compared with the capacitance of pin Z. The bound is 5%.
- The disable delay by the definition above, both edges at 40 ps and 12 fF, with 1 ps time steps against the characterisation's 5 ps, compared with cell_rise and cell_fall of the three_state_disable group at the index of 12 fF plus Z's capacitance of the edge. A table with no such index fails the check. Each edge must agree within 5%, and disable_error_pct is the worse of the two.
- It prints its figures as `name = number` and exits non-zero on a mismatch, a missing or garbled Liberty or netlist, or an ngspice failure.
- The bench `tristate_hr_einvn_2` in `signoff/hr.toml` runs it at tt, ss and ff, the corners with a Liberty file. Its rows hr_einvn_2_off_capacitance and hr_einvn_2_disable_delay allow at most 5%.
- `tests/built/test_tristate_hand.py` compares the off capacitance that blotra.tristate measures with a hand sum of the capacitors on Z in the netlist and the junction, overlap and fringe of each drain on Z, from the kit's typical model parameters. It runs on the study cell hr_einvn_2_enable_next, where only the drains of the four off enable devices touch Z. In hr_einvn_2 a conducting data device also joins its inner nodes and its channel to Z, which the sum does not hold. The junctions are averaged over the swing and the overlap is taken at zero bias, so the sum reads high: 3.23 fF against 2.89 fF measured at tt. The test allows 0.8 to 1.3 of the measured value.

## Results

These figures come from `make` on commit f49d980, on the netlist that `signoff extract` writes. At 40 ps and 12 fF, in ps, with capacitances in fF:

| corner | A to Z rise | A to Z fall | enable z to 1 | enable z to 0 | disable 0 to z | disable 1 to z | Z off | TE_B | A |
|---|---|---|---|---|---|---|---|---|---|
| tt | 67.1 | 53.6 | 67.2 | 101.7 | 68.0 | 25.3 | 4.94 | 5.91 | 6.73 |
| ss | 98.7 | 78.9 | 98.4 | 154.9 | 82.6 | 28.2 | 4.99 | 5.75 | 6.49 |
| ff | 46.5 | 40.7 | 45.7 | 70.9 | 59.6 | 25.5 | 4.98 | 6.10 | 6.98 |

The spec check of `.ci/run` on a clean clone of commit 7e3ec32, which draws the same cell, runs blotra.tristate at tt, ss and ff. It agreed with these tables within 0.27% for both disable edges and 0.87% for Z's off capacitance, the worst of each at ss. The droop of Z and its least critical charge are given for both device orders in the next section.

## Device order

The plan's first order put the enable devices next to Z, so that a floating Z would see only the enable devices' drains. Beside the kit's sg13g2_einvn_2 that cell was 18% slower on A to Z rise and switched 26% more energy per transition, because its inner nodes swung with Z whenever it drove. We drew both orders with one generator, measured both after extraction the same way, and kept the data devices next to Z.

The first order stays as the study cell hr_einvn_2_enable_next. `draw_enable_next` of `cells/hr_einvn_2/layout.py` draws it in nine sites with the devices of hr_einvn_2, and its circuit `cells/hr_einvn_2_enable_next/hr_einvn_2_enable_next.cdl` holds the same ten devices with each stack's order swapped back. It is no library cell, so `signoff/hr.toml`, `lib/`, `lef/`, `verilog/` and the Makefile's CELLS leave it out. `make study` draws it, writes its LEF to `build/study` and extracts it. `signoff/study.toml` lists it beside every library cell and holds its droop and spacing benches, which `signoff sim` runs and no row reads.

```
make study
signoff run signoff/study.toml --only drc,lvs,abutment,pex,lef,original
```

That run ends with SIGNOFF PARTIAL, since it leaves the model and specification checks out. drc, lvs, abutment, pex, lef and original pass on the study cell.

### Runs

Every figure below comes from one of these runs on commit f49d980.

| run | command |
|---|---|
| comparison | `python3 -m blotra.compare --cells hr_einvn_2 hr_einvn_2_enable_next --out doc/einvn_orders.md --runs build/compare_orders --workers 3`, which wrote `doc/einvn_orders.md` and characterised the study cell at tt with the code of blotra.liberty |
| corner droop | `signoff sim signoff/hr.toml droop_hr_einvn_2 --corner tt,ss,ff,fs,sf --at temp=125 --at vdd=1.08,1.32 -j 1`, and the same of `signoff/study.toml droop_hr_einvn_2_enable_next` |
| single events at ss | `signoff sim signoff/hr.toml spacing_hr_einvn_2 --corner ss -j 1`, and the same of `signoff/study.toml spacing_hr_einvn_2_enable_next` |

The study cell has no spacing row, so its bench searches pairs at every corner asked for. No lane of the block uses it, so its pairs that hold A or TE_B are left to placement, and the least distances below are those inside each cell.

### Both orders

At tt, 40 ps and 12 fF, unless the row says otherwise.

| figure | hr_einvn_2, data next to Z | hr_einvn_2_enable_next | sg13g2_einvn_2 | run |
|---|---|---|---|---|
| worst droop with A still, high / low (% of VDD) | 2.68 (fs) / 29.46 (ff) | 2.05 (fs) / 31.25 (ff) | not run | corner droop |
| worst droop with A toggling, high / low (% of VDD) | 29.65 (fs) / 78.88 (ff) | 30.88 (fs) / 79.67 (ff) | not run | corner droop |
| droop at tt with A still, high / low (% of VDD) | 0.72 / 6.39 | 0.06 / 3.82 | 0.80 / 5.95 | comparison |
| droop at tt with A toggling, high / low (% of VDD) | 25.13 / 33.44 | 9.49 / 45.80 | 20.30 / 32.88 | comparison |
| least charge at tt, Z at 0 / Z at 1 (fC) | 18.43 / 20.60, both late | 17.59 / 18.32 late | 18.32 / 19.89 late | comparison |
| least charge at ss (fC) | 14.76 | 14.16 | not run | single events at ss |
| co-sensitized pairs at tt, inside the cell | 8, 2 | 8, 2 | 8, 2 | comparison |
| least pair distance inside the cell at tt and ss (um) | 2.119 | 1.887 | 2.013 | comparison, single events at ss |
| A to Z rise / fall (ps) | 67.1 / 53.6 | 76.6 / 65.4 | 65.1 / 52.5 | comparison |
| energy per transition (fJ) | 11.86 | 14.64 | 11.65 | comparison |
| area (um2) | 19.35 | 21.77 | 16.33 | comparison |

The worst droop is over the five corners at 125 C and 1.08 and 1.32 V, each at 1.08 V. At every corner, A still and then A toggling, in % of VDD:

| corner | VDD (V) | hr_einvn_2 high | hr_einvn_2 low | enable next high | enable next low |
|---|---|---|---|---|---|
| tt | 1.08 | 0.77 / 25.39 | 6.78 / 34.16 | 0.13 / 8.67 | 4.28 / 47.30 |
| tt | 1.32 | 0.69 / 24.94 | 6.21 / 32.97 | 0.03 / 9.90 | 3.47 / 44.82 |
| ss | 1.08 | 0.00 / 19.19 | 1.10 / 18.70 | 0.00 / 1.52 | 0.00 / 33.93 |
| ss | 1.32 | 0.00 / 19.31 | 0.92 / 18.89 | 0.00 / 3.96 | 0.00 / 32.39 |
| ff | 1.08 | 0.71 / 23.89 | 29.46 / 78.88 | 0.68 / 6.74 | 31.25 / 79.67 |
| ff | 1.32 | 0.64 / 24.17 | 26.36 / 74.95 | 0.58 / 7.17 | 27.42 / 75.04 |
| fs | 1.08 | 2.68 / 29.65 | 2.10 / 26.51 | 2.05 / 30.88 | 0.38 / 24.89 |
| fs | 1.32 | 2.24 / 28.93 | 2.30 / 25.89 | 1.49 / 29.02 | 0.32 / 25.82 |
| sf | 1.08 | 0.18 / 21.61 | 18.74 / 53.34 | 0.00 / 0.56 | 16.26 / 77.82 |
| sf | 1.32 | 0.19 / 21.43 | 16.30 / 50.35 | 0.00 / 1.12 | 13.60 / 70.94 |

### Why the data devices next to Z won

The plan ranks the floating-node figures first, the lower worst droop over both holds and the higher least critical charge, and then delay and energy, where the aim is within 5% of the kit's cell.

- **Droop.** The worst droop over both holds is 29.65% high and 78.88% low with the data next to Z, against 30.88% and 79.67%, so the order that the kit uses is the lower at both levels, by little. With A still, two off devices stand in series between Z and the far rail in either order. With A toggling, the data device on that side conducts for half of each period, so one off enable device is left, and both orders droop alike at the worst corners.
- **Coupling.** The feared harm is there. One edge of A moves a floating Z by 184 mV with the data next to Z and by 18 mV in the first order, at tt, 25 C and 1.2 V under 12 fF (`tests/built/test_toggle_hand.py`, which sets these beside 162 mV and 17 mV from the overlap, fringe and wiring that couple A to Z). A toggling A therefore lifts the high hold at tt to 25.13% against 9.49%, but leakage through the one off enable device sets the worst figures, and those are alike.
- **Critical charge.** With the data next to Z the conducting data device joins its inner nodes to Z, which adds their capacitance to the struck group: 18.43 fC against 17.59 fC at tt and 14.76 fC against 14.16 fC at ss. The least pair distance inside the cell is also the larger, 2.119 um against 1.887 um.
- **Delay and energy.** With the data next to Z, A to Z comes within 3.1% of the kit's cell on rise and 2.1% on fall, and the energy per transition within 1.8%, where the first order lay 17.6%, 24.5% and 25.7% above. Both orders use the kit's device sizes, which are the row's largest finger widths, so we sized nothing further. The enable and disable edges lie outside the aim. Enable z to 0 is 7.7% slower than the kit's and disable 0 to z 5.6% slower, as the datasheet gives.
- **Area.** Sharing the inverter's source column with the stacks saves a site, 19.35 um2 against 21.77 um2. The kit's cell is smaller only by the height that our rings take.

Both orders miss the 10% of the droop stretch rows once A toggles, and `signoff/pending` names the miss. A three-state output that must hold while its data moves needs a keeper or a bus holder on its net, as the merge stages have (design review case 27).

## blotra.arcs

`blotra.arcs` checks the data and enable tables of Z, delay and slew of both edges, against its own ngspice runs of the extracted netlist at tt, ss and ff. It stands in for signoff's arcs items of Z and takes its points from the Liberty alone, since `make check` runs it before signoff.

- Points: every grid point, and for each table and each index the middle of the interval where the table bends most. The bend of an interval is how far its chord lies from a parabola through three neighbouring indices at the interval's middle, in shares of the tolerance there, and the point lies on the other index's grid value where that bend is largest.
- Runs: a straight rail-to-rail ramp whose part between the Liberty's slew thresholds lasts the point's slew, the side level that the function and the three-state condition allow, and an external load of the table's index less Z's capacitance of the edge. An enable arc starts with Z held at the opposite rail by a switch that opens 10 ps before TE_B moves. Steps are 2 ps, and a run at 1 ps moved no figure at tt by more than 0.07 ps.
- A table holds where it lies within 5% or 2 ps of ngspice, whichever is wider. A missing table or threshold, a run that gives no figure, and an output that does not start at the opposite rail or end at its own fail the check.
- `tests/built/test_tristate_arcs.py` runs it, prints one line per item with both figures and lists its misses, which `signoff/pending` names under the bend points row.

In the test's run on commit 38661f5 all 600 grid items held. A one-off run of the same deck with the whole index on Z, which is not part of the project, gave 72.73 ps for A to Z rise at tt, 10 ps and 17.02 fF, where signoff's item reads 72.87 ps and the table 57.84 ps. Six items between grid points lie outside the tolerance, five of them TE_B to Z rise at 1000 and 1500 ps, where the enable delay turns negative at small loads and the fixed grid has no point.
