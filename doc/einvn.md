# Three-state inverter hr_einvn_2

hr_einvn_2 drives Z = !A when TE_B = 0 and leaves Z off when TE_B = 1. Its circuit is `cells/hr_einvn_2/hr_einvn_2.cdl`.

| device | function | size (um) |
|---|---|---|
| MN0, MP0 | inverter of TE_B, gives TE | 0.42/0.13 and 0.64/0.13 |
| MN1, MN3 | NMOS data devices, gate A, from VSS to NA1 and NA2 | 0.74/0.13 each |
| MN2, MN4 | NMOS enable devices, gate TE, from NA1 and NA2 to Z | 0.74/0.13 each |
| MP1, MP3 | PMOS data devices, gate A, from VDD to PA1 and PA2 | 1.12/0.13 each |
| MP2, MP4 | PMOS enable devices, gate TE_B, from PA1 and PA2 to Z | 1.12/0.13 each |

## Circuit

- The enable devices sit next to Z. With the cell off, the inner nodes NA1, NA2, PA1 and PA2 lie behind off enable devices, so an edge of A moves only those nodes and its overlap charge does not reach the floating Z. Z itself then sees only the drains of the four enable devices.
- The drive of 2 comes from two stacks in parallel on each side, each of one finger at the row's largest widths, 0.74 um for NMOS and 1.12 um for PMOS. Each stack is a series pair like those of the C-elements, whose inner node needs no contact. Joining NA1 with NA2, or PA1 with PA2, would take a contact and a wire and changes nothing electrically.
- The TE inverter drives only the gates of MN2 and MN4, so it is small. TE_B drives the PMOS enable gates directly, which makes the PMOS side turn off one inverter delay before the NMOS side.

## Disable delay

The disable delay is the time from the TE_B edge at 50% of VDD to the moment Z has moved by 10% of VDD away from the level it stood at when TE_B began to move. Z carries the load capacitance of the grid point and a 10 kohm resistor to the opposite rail: to VDD when Z was low, to VSS when it was high. The resistor is connected through the whole run, and TE_B is the straight ramp of every other input. `blotra.characterise` holds the definition in DISABLE_CHANGE and PULL_OHMS, which `blotra.tristate` reads too.

- The pull's own part of the delay is about 0.1 RC: 15 ps at 12 fF with Z's 2.9 fF, and 320 ps at the largest load of 300 fF. A weaker pull lets Z stand nearer its rail before the edge but makes the disable delay mostly a figure of the pull. With 50 kohm the 1 to z delay at the largest load was 1.7 ns, so we kept 10 kohm.
- Before the edge the driver holds Z against the pull, so Z stands a little off its rail. The characterisation stops if Z stands more than a third of VDD off its rail.
- The 0 to z edge is the slower one, 61.1 ps against 19.4 ps for 1 to z at tt, 40 ps and 12 fF, because the NMOS enable gates follow TE through the inverter.
- At slow TE_B edges the 1 to z delay is negative, down to -615 ps at 1.5 ns and 2 fF at tt. The PMOS enable devices weaken as TE_B rises, and the pull moves Z by 10% of VDD before TE_B reaches 50%. The enable delay is negative at the slowest edge too, as signoff's own runs also give.
- Liberty names a disable edge by the level that Z leaves: cell_rise is 0 to Z and cell_fall is 1 to Z, which is how OpenSTA builds its 0Z and 1Z arcs.
- **Transition.** After a disable, the edge on the net belongs to whatever drives or pulls it next, so no slew of the cell's own belongs in the table. Liberty and OpenSTA still need one for the 0Z and 1Z arcs. We write the disable delay in rise_transition and fall_transition, as the kit's library does for sg13g2_einvn_2, and zero where the delay is negative, since a slew below zero means nothing to a timer. The 20% to 80% time of the pulled edge would mostly measure our 10 kohm, 4 ns at the largest load.
- A disable arc carries no internal_power, because most of its energy is drawn through the pull that the definition adds.

An enable arc starts with Z at the rail opposite the level that A sets, where a 1 mS precharge holds it until 50 ps before TE_B starts to move. This is how signoff's arcs check starts an enabled output.

## Liberty

- `pin (Z)`: direction output, function "!A", three_state "TE_B", and capacitance, rise_capacitance and fall_capacitance measured with TE_B = 1 as charge over swing, the mean of the runs at A = 0 and A = 1. A moves it by less than 0.01%.
- Timing groups of Z: combinational from A (negative_unate, measured with TE_B = 0 and written with no `when`), three_state_enable from TE_B (negative_unate, cell_rise z to 1 at A = 0, cell_fall z to 0 at A = 1) and three_state_disable from TE_B (positive_unate, cell_rise 0 to Z at A = 1, cell_fall 1 to Z at A = 0).
- internal_power of Z from A and from TE_B, the latter from the enable arcs.
- Every table of Z keeps the ngspice figures at the external load of its grid point and takes as index_2 that load plus Z's capacitance of the table's edge, rise_capacitance for the rise tables and fall_capacitance for the fall ones, as the kit's sg13g2_einvn_2 does. OpenSTA adds the driver's own pin capacitance to the net before it looks up a table, so it finds the figures of the external load. max_capacitance is the lesser of the last rise and fall indices.
- `tests/built/test_sta_tristate.py` runs OpenSTA on hr_einvn_2 at 40 ps with 2 fF and 12 fF on Z and holds its A to Z delays within 2% or 2 ps of a separate ngspice run of the extracted netlist at the same external loads.
- signoff's arcs check puts a table's index_2 on Z as an external capacitor beside the extracted netlist, which holds Z's capacitance already. Its delay and slew items of Z therefore simulate that capacitance twice and stand in `signoff/pending`, and the OpenSTA test stands in for them.
- Leakage in all four input states. With TE_B = 1, Z floats in the operating point at the level where the leakages balance.
- TE_B's capacitance is the mean of its runs at A = 0 and A = 1. At A = 0 the channels of MP2 and MP4 form under TE_B and add to its charge: 5.3 fF against 4.1 fF at tt.
- OpenSTA 3.1.0 and Yosys read a library with the cell with no warning, and OpenSTA shows the enable arcs as Z1 and Z0 and the disable arcs as 0Z and 1Z (`tests/test_tristate.py`).

## Verilog

`verilog/hr_einvn_2.v` drives Z with `notif0 drive_Z (Z, A, TE_B)`. Its specify block holds `(A => Z) = (rise, fall)` and `(TE_B => Z)` with Verilog's six delays (01, 10, 0z, z1, 1z, z0), all from the tt figures at blotra.verilog's slew of 40 ps and load of 6 fF per unit of drive. The enable arcs give z1 and z0 and the disable arcs 0z and 1z. TE_B cannot move Z between 0 and 1, so 01 and 10 take the enable delays. An Icarus bench in `tests/test_tristate.py` shows Z = !A with TE_B = 0, z with TE_B = 1, and the 1 to z delay over before the 0 to z one.

## blotra.tristate

signoff's arcs check simulates the data and enable arcs, but not three_state_disable arcs, and it compares no output capacitance. `blotra.tristate` checks both with its own ngspice deck on the netlist that signoff hands it, against the Liberty that the specification names for the corner.

- Z's off capacitance: Z is swept from VSS to VDD and back in 0.1 ns ramps with TE_B = 1, at A = 0 and A = 1, and the mean charge over swing is compared with the capacitance of pin Z. The bound is 5%.
- The disable delay by the definition above, both edges at 40 ps and 12 fF, with 1 ps time steps against the characterisation's 5 ps, compared with cell_rise and cell_fall of the three_state_disable group at the index of 12 fF plus Z's capacitance of the edge. A table with no such index fails the check. Each edge must agree within 5%, and disable_error_pct is the worse of the two.
- It prints its figures as `name = number` and exits non-zero on a mismatch, a missing or garbled Liberty or netlist, or an ngspice failure.
- The bench `tristate_hr_einvn_2` in `signoff/hr.toml` runs it at tt, ss and ff, the corners with a Liberty file. Its rows hr_einvn_2_off_capacitance and hr_einvn_2_disable_delay allow at most 5%.
- `tests/built/test_tristate_hand.py` compares the measured off capacitance with a hand sum of the capacitors on Z in the netlist and the junction, overlap and fringe of each drain on Z, from the kit's typical model parameters. The junctions are averaged over the swing and the overlap is taken at zero bias, so the sum reads high: 3.23 fF against 2.89 fF measured at tt on the extracted netlist. The test allows 0.8 to 1.3 of the measured value.

## Results

These figures come from `make check` on commit 70d3764, on the netlist that `signoff extract` writes. At 40 ps and 12 fF, in ps, with capacitances in fF:

| corner | A to Z rise | A to Z fall | enable z to 1 | enable z to 0 | disable 0 to z | disable 1 to z | Z off | TE_B | A |
|---|---|---|---|---|---|---|---|---|---|
| tt | 76.6 | 65.4 | 59.2 | 90.7 | 61.1 | 19.4 | 2.89 | 5.05 | 6.94 |
| ss | 113.8 | 99.1 | 85.6 | 137.0 | 70.6 | 20.4 | 2.97 | 4.92 | 6.71 |
| ff | 51.6 | 47.3 | 41.6 | 63.9 | 54.2 | 19.6 | 2.83 | 5.18 | 7.23 |

In the same run blotra.tristate agreed with these tables within 0.2% for both disable edges and 0.05% for the capacitance at all three corners. The droop bench (`blotra.keeper droop hr_einvn_2`) drives Z to a level, disables the cell with a 50 ps TE_B edge and holds it 1 us at 125 C under 12 fF. Z droops at most 2.0% of VDD high (fs) and 31.2% low (ff) over 1 us at 125 C. These are stretch rows, printed beside the C-elements, and hr_einvn_2 has no keeper.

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

The study configuration `signoff/study.toml` lists the study cell beside every library cell, so its abutment check places the study cell next to each of them. It reads the library cells from `build/gds`, so it runs after `make`. The study cell's LEF goes to `build/study`, because signoff's rebuilt check compares every LEF in `build/lef` with a committed one.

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

The areas are signoff's CELL.area_um2 and the kit's LEF size, and the device counts those of the extracted netlists. The study cell is one 0.48 um site narrower than the kit cell and larger only by the height that our rings take. drc, lvs, abutment, pex, lef and original all pass on the study cell. Its delays and energy are not measured yet.
