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
- signoff's arcs check puts a table's index_2 on Z as an external capacitor beside the extracted netlist, which holds Z's capacitance already. Its delay and slew items of Z therefore simulate that capacitance twice and stand in `signoff/pending`, and the OpenSTA test stands in for them.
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

TRISTATE_AGREEMENT

## Study layout with the data devices next to Z

`doc/comparison.md` sets hr_einvn_2 beside the kit's sg13g2_einvn_2, which is faster on A to Z rise and smaller. The kit puts the data devices next to Z. We draw that order as a study cell, hr_einvn_2_data_next, to compare it with hr_einvn_2 before either order is chosen. It is not a library cell, so `signoff/hr.toml`, `lib/`, `lef/`, `verilog/` and the Makefile's CELLS leave it out.

- Its circuit `cells/hr_einvn_2_data_next/hr_einvn_2_data_next.cdl` holds the ten devices of hr_einvn_2 with the same names and sizes and each stack's series order swapped. MN1 and MN3 (gate A) run from NA1 and NA2 to Z, and MN2 and MN4 (gate TE) from VSS to NA1 and NA2. The PMOS side is alike.
- The function `draw_data_next` of `cells/hr_einvn_2/layout.py` draws it with the devices of hr_einvn_2, and `cells/hr_einvn_2_data_next/layout.py` hands that function to `blotra.build`. The layout of hr_einvn_2 is unchanged.
- The NMOS strip has the columns VSS, NA1, Z, NA2, VSS under the gates TE, A, A, TE, and the PMOS strip VDD, PA1, Z, PA2, VDD under TE_B, A, A, TE_B.

### Layout

- The enable inverter's source column is the left supply column of the stacks, so each ring holds one diffusion. Apart, the inverter, the Act.b space and the four-finger strip need 3.36 um across, and eight sites leave 3.12 um between the ring clearances. Shared, they need 2.88 um, which fits eight sites but not the 2.64 um of seven.
- The inverter stands 0.03 um further left than one column pitch, so that its gate keeps Gat.d from the wider Activ of the stack beside its own narrower source column.
- Poly cannot cross the ring band, so A joins its NMOS and PMOS straps on one straight Metal1 wire, as in hr_inv_2. Z rises on the right of its column beside it.
- The outer TE gates and the outer TE_B gates each close around A and Z, so each net crosses them on one Metal2 jumper. TE's runs along the NMOS strap row and TE_B's 0.415 um above it, both below the pins. TE_B comes down to its jumper on Metal1 at the right end. The inverter gate and the first TE_B finger share one PMOS strap.
- TE's jumper also joins the inverter's two drains on the first Metal2 track, over the inverter's TE_B wire and clear of the TE_B pin's track.
- Every pin stays on Metal1 at y = 2.31 on a Metal2 track, TE_B at 0.72, A at 1.68 and Z at 2.16, and each can leave upward on its track over no Metal2 of the cell. The LEF gives the Metal2 as an obstruction.
- The via of the TE_B jumper at the right end stands 0.225 um from the TE via below it. At the 0.22 um of V1.b, Magic reads the two cuts as one contact and LVS finds TE and TE_B shorted, so `blotra.layout` stops a draw in which Via1 cuts of two nets come that close.

### Drawing and checking it

The study configuration `signoff/study.toml` lists the study cell beside every library cell, so its abutment check places the study cell next to each of them. It reads the library cells from `build/gds`, so it runs after `make`. It includes the specification for its corners and holds the droop and spacing benches of the study cell, which `signoff sim` runs and no row reads. The study cell's LEF goes to `build/study`, because signoff's rebuilt check compares every LEF in `build/lef` with a committed one.

```
make gds CELL=hr_einvn_2_data_next
python3 -m blotra.lef --out build/study hr_einvn_2_data_next
signoff run signoff/study.toml --only drc,lvs,abutment,pex,lef,original
signoff extract signoff/study.toml hr_einvn_2_data_next
```

The run ends with SIGNOFF PARTIAL, since it leaves the model and specification checks out. It is not a sign-off. The layout is `build/gds/hr_einvn_2_data_next.gds` and the extracted netlist `build/extracted/hr_einvn_2_data_next.spice`.

| cell | row height (um) | width (um) | area (um2) | devices |
|---|---|---|---|---|
| hr_einvn_2 | 5.04 | 4.32 | 21.77 | 10 |
| hr_einvn_2_data_next | 5.04 | 3.84 | 19.35 | 10 |
| sg13g2_einvn_2 | 3.78 | 4.32 | 16.33 | 10 |

The areas are signoff's CELL.area_um2 and the kit's LEF size, and the device counts those of the extracted netlists. The study cell is one 0.48 um site narrower than the kit cell and larger only by the height that our rings take. drc, lvs, abutment, pex, lef and original all pass on the study cell.

### Both orders after extraction

We measured hr_einvn_2 and the study cell on the netlists that `signoff extract` writes from their layouts, each figure with the same bench for both, and the kit's sg13g2_einvn_2 where that bench runs on a kit cell. Each run below has a name that the tables use, the command and the commit it ran on. All ran with at most four ngspice processes at once.

| run | command | commit |
|---|---|---|
| delay | `python3 -m blotra.liberty hr_einvn_2_data_next hr_einvn_2 --corners tt --out build/study/lib --lef build/study --workers 4` | a68726a |
| kit delay | `python3 -m blotra.kit hr_einvn_2 --out build/study/kit.json --workers 4` | a68726a |
| energy and droop at tt | the command below | 29cce2d |
| corner droop | `signoff sim signoff/hr.toml droop_hr_einvn_2 --corner tt,ss,ff,fs,sf --at temp=125 --at vdd=1.08,1.32 -j 4` and the same of `signoff/study.toml droop_hr_einvn_2_data_next` | 490e8b0 |
| single events at tt | `signoff sim signoff/hr.toml spacing_hr_einvn_2 --corner tt -j 1` and the same of `signoff/study.toml spacing_hr_einvn_2_data_next` | 490e8b0 |
| single events at ss | the two commands above with `--corner ss` | 490e8b0 |

The run "energy and droop at tt" calls the energy and droop benches of blotra.compare on the rows that `blotra.compare --cells hr_einvn_2 hr_einvn_2_data_next` sets up, which are both orders, sg13g2_einvn_2 and sg13g2_ebufn_2. That comparison cannot write its page, since the study cell's single-event study stops at tt, as the last part of this section explains.

```
python3 -c 'import dataclasses, sys; from blotra import compare, characterise as char; tt = char.corners()["tt"]; hot = dataclasses.replace(tt, temp=compare.DROOP_TEMP); found = compare.entries("build/extracted", "build/study/bench", chosen=sys.argv[1:]); [print(name, "energy_fj = %.2f" % compare.energy(entry.cell, entry.netlist, f"build/study/bench/energy/{name}", tt)[0], " ".join(f"{key} = {value:.2f}" for key, value in compare.droop(name, entry.droop, entry.netlist, f"build/study/bench/droop/{name}", hot).items())) for name, entry in found.items()]' hr_einvn_2 hr_einvn_2_data_next
```

The single-event runs of the study cell run the spacing bench of hr_einvn_2 on it. The study cell has no spacing row, so its bench searches pairs at every corner that `signoff sim` asks for. No lane of the block uses it, so a pair that holds A or TE_B is left to the placement of its drivers and gives no distance.

#### Delay, energy and area

At tt, 40 ps and 12 fF, in ps. The last two columns give each order against the kit cell.

| figure | hr_einvn_2 | hr_einvn_2_data_next | sg13g2_einvn_2 | run | hr_einvn_2 against the kit | data next against the kit |
|---|---|---|---|---|---|---|
| A to Z rise | 76.6 | 67.1 | 65.1 | delay, kit delay | +17.6% | +3.0% |
| A to Z fall | 65.4 | 53.6 | 52.5 | delay, kit delay | +24.5% | +2.1% |
| enable z to 1 | 59.2 | 67.2 | 68.1 | delay, kit delay | -13.0% | -1.2% |
| enable z to 0 | 90.7 | 101.7 | 94.4 | delay, kit delay | -3.9% | +7.8% |
| disable 0 to z | 61.1 | 68.0 | 64.4 | delay, kit delay | -5.1% | +5.5% |
| disable 1 to z | 19.4 | 25.3 | 25.8 | delay, kit delay | -24.9% | -2.0% |
| energy per transition (fJ) | 14.64 | 11.86 | 11.65 | energy and droop at tt | +25.7% | +1.8% |
| area (um2) | 21.77 | 19.35 | 16.33 | LEF SIZE | +33.3% | +18.5% |

The delay run gives hr_einvn_2 the same figures as `lib/hr_tt.lib`. The kit delay run gives the kit cell the figures of `build/lib/kit.json`, and the energy of hr_einvn_2 and the kit cell equals that of `doc/comparison.md`. With the data devices next to Z, A to Z and the energy come within 5% of the kit cell. Its slower enable edge, z to 0, is 7.8% slower than the kit's and its 0 to z disable 5.5% slower.

#### Droop

The droop bench of blotra.keeper holds each level 1 us under 12 fF, once with A still and once with A toggling at 50 MHz. At tt, 125 C and 1.2 V, in % of VDD, from the run "energy and droop at tt". `signoff sim` of both droop benches at the same point gives the same figures for our two cells.

| hold | hr_einvn_2 | hr_einvn_2_data_next | sg13g2_einvn_2 |
|---|---|---|---|
| high, A still | 0.06 | 0.72 | 0.80 |
| low, A still | 3.82 | 6.39 | 5.95 |
| high, A toggling | 9.49 | 25.13 | 20.30 |
| low, A toggling | 45.80 | 33.44 | 32.88 |

At every corner of the specification at 125 C, from the run "corner droop", in % of VDD, A still and then A toggling:

| corner | VDD (V) | hr_einvn_2 high | hr_einvn_2 low | data next high | data next low |
|---|---|---|---|---|---|
| tt | 1.08 | 0.13 / 8.67 | 4.28 / 47.30 | 0.77 / 25.39 | 6.78 / 34.16 |
| tt | 1.32 | 0.03 / 9.90 | 3.47 / 44.82 | 0.69 / 24.94 | 6.21 / 32.97 |
| ss | 1.08 | 0.00 / 1.52 | 0.00 / 33.93 | 0.00 / 19.19 | 1.10 / 18.70 |
| ss | 1.32 | 0.00 / 3.96 | 0.00 / 32.39 | 0.00 / 19.31 | 0.92 / 18.89 |
| ff | 1.08 | 0.68 / 6.74 | 31.25 / 79.67 | 0.71 / 23.89 | 29.46 / 78.88 |
| ff | 1.32 | 0.58 / 7.17 | 27.42 / 75.04 | 0.64 / 24.17 | 26.36 / 74.95 |
| fs | 1.08 | 2.05 / 30.88 | 0.38 / 24.89 | 2.68 / 29.65 | 2.10 / 26.51 |
| fs | 1.32 | 1.49 / 29.02 | 0.32 / 25.82 | 2.24 / 28.93 | 2.30 / 25.89 |
| sf | 1.08 | 0.00 / 0.56 | 16.26 / 77.82 | 0.18 / 21.61 | 18.74 / 53.34 |
| sf | 1.32 | 0.00 / 1.12 | 13.60 / 70.94 | 0.19 / 21.43 | 16.30 / 50.35 |

- The worst droop over both holds is 30.88% high and 79.67% low for hr_einvn_2, and 29.65% high and 78.88% low for the study cell, each at 1.08 V, high at fs and low at ff. Both orders miss the 10% of the stretch rows, low already with A still at ff and sf, and high as well once A toggles.
- With A still, two off devices stand in series between Z and the far rail in either order. With A toggling, the data device on that side conducts for half of each period, so one off enable device is left. We take this to be why the toggling droop is alike in both orders at the worst corners.
- At tt the order moves the two toggling holds in opposite ways. With the data devices next to Z the high hold droops 25.13% against 9.49%, in line with the larger step that one edge of A leaves on Z in the single-event walk below, and the low hold 33.44% against 45.80%.

#### Single events

Least critical charge over every struck group, state and strike time, in fC, from the runs "single events at tt" and "single events at ss". The kit cell's figures at tt come from `doc/comparison.md` on commit d77d1ab.

| figure | hr_einvn_2 at tt | hr_einvn_2 at ss | data next at tt | data next at ss | sg13g2_einvn_2 at tt |
|---|---|---|---|---|---|
| least charge, Z at 0 | 17.59 | 14.16 (late) | the study stops | 14.76 (late) | 18.32 |
| least charge, Z at 1 | 18.32 (late) | 14.76 (late) | the study stops | 16.02 (late) | 19.89 (late) |
| co-sensitized pairs | 8 | 12 | the study stops | 8 | 8 |
| of which inside the cell | 2 | 6 | the study stops | 2 | 2 |
| least distance inside the cell (um) | 1.887 | 1.887 | the study stops | 2.119 | 2.013 |

Each node's least charge with the node at 1 and at 0, the lesser of the two strike times. NA is the NMOS inner node of each stack and PA the PMOS one, and the table gives the lesser of the two stacks.

| node | hr_einvn_2 at tt, 1 / 0 | hr_einvn_2 at ss, 1 / 0 | data next at ss, 1 / 0 |
|---|---|---|---|
| A | 83.88 / 97.67 | 58.36 / 63.34 | 54.72 / 59.05 |
| TE_B | 75.94 / above 200 | 51.61 / above 200 | 53.46 / above 200 |
| Z | 18.32 (late) / 17.59 | 14.76 (late) / 14.16 (late) | 16.02 (late) / 14.76 (late) |
| NA | 34.88 (late) / 64.84 | 34.27 (late) / 42.30 | 16.02 (late) / 15.11 (late) |
| PA | 51.31 / 33.28 | 35.08 / 42.30 | 16.49 (late) / 14.76 (late) |
| te | above 200 / 29.43 | above 200 / 19.20 (late) | above 200 / 20.12 (late) |

The inner nodes of hr_einvn_2 are net_2_03_0_48 and net_3_05_0_48 (NA) and net_2_03_2_98 and net_3_05_2_98 (PA), and those of the study cell net_1_37_0_48 and net_2_39_0_48 (NA) and net_1_37_2_98 and net_2_39_2_98 (PA). With the data devices next to Z, the inner node of the conducting data device joins Z's group, so it shares Z's charge.

At tt the study of the study cell stops in the state A=1 TE_B=1 Z=1. The walk disables the cell with Z high and then raises A, and that one edge of A leaves the floating Z at 1.324 V, 10.3% of VDD above the rail. blotra.see takes a state as reached only within 10% of VDD of its level, so it fails the run, and `blotra.compare --cells hr_einvn_2 hr_einvn_2_data_next` fails the same way. In the same state Z stands at 1.236 V in hr_einvn_2 and 1.266 V in the kit cell. The extracted wire capacitance from A to Z is 0.39 fF in the study cell against 0.17 fF in hr_einvn_2 and 0.18 fF in the kit cell. A's Metal1 wire and the Z riser run side by side in the study layout, which we take to be the cause. At ss and 1.08 V the same edge stays within the 10%, and the study runs.

#### Ranking

The plan ranks the floating-node figures first and then delay and energy. The worst droop of the study cell is lower by 1.2 points of VDD high and 0.8 points low, both far beyond 10%, and its least charge is the higher at ss. At tt its single-event study cannot run, and a check that cannot run fails, so the study cell fails the floating-node step and the ranking keeps hr_einvn_2, the order with the enable devices next to Z. Delay and energy would favour the study cell, whose A to Z edges and energy lie within 5% of the kit cell where those of hr_einvn_2 lie 18% to 26% above it. The A to Z coupling of the study layout is what stops it, so the order needs a second look once that wire is drawn away from Z.
