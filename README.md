# Blotra

Blotra is a cell library for IHP SG13G2 built around merge stages for spacecraft logic. A merge stage drives its output when two delayed copies of a signal agree and stops driving when they differ. We draw every cell ourselves in a 5.04 um row in which each cell closes a ptap1 ring around its NMOS and an ntap1 ring around its PMOS, sign each cell off with the kit's DRC and LVS, and compare the rival merge topologies after extraction with each other and with the kit's nearest cells.

## Design

The row is defined once in `template/hr_template.toml` and described in `doc/template.md`. Devices come from Magic's IHP device generators, run in batch from Tcl that `blotra.magic` writes, one GDS per device variant under `build/devices/`. The layout library `blotra.layout` places those devices with klayout.db, shares the diffusion of series devices, draws gate straps and Metal1 wiring, closes both rings, and writes `build/gds/CELL.gds` with a map of which net owns which source and drain area. Each cell has a short generator, `cells/CELL/layout.py`, and a circuit, `cells/CELL/CELL.cdl`, written from the circuit and never from the layout. Its `cells/CELL/cell.toml` gives its kind (logic, holding, tristate, tie, tap or fill) and description, the function of each output of a logic, tristate or tie cell or the next state of a holding cell, in which IQ stands for the level held, the condition under which each output of a tristate cell is off, and the drive of a logic, holding or tristate cell. `blotra.build` removes a cell's old GDS before drawing it and checks both rings of the new one. An open ring or a device outside its ring stops the build and leaves no GDS of that cell. So do Via1 cuts of two nets within 0.22 um of each other, which Magic reads as one contact. `blotra.lef` writes the LEF abstract of each cell from its layout and the template.

| cell | function | sites | area (um2) |
|---|---|---|---|
| hr_inv_2 | Y = !A | 5 | 12.10 |
| hr_buf_4 | X = A, two stages | 9 | 21.77 |
| hr_tie | L_HI = 1, L_LO = 0 | 5 | 12.10 |
| hr_tap | substrate and well tap, no logic | 1 | 2.42 |
| hr_fill | filler that carries rails and rings, no logic | 1 | 2.42 |
| hr_cel2_1 | X = A when A = B, holds otherwise (C-element) | 7 | 16.93 |
| hr_cel2k_1 | hr_cel2_1 with a weak keeper pair on XB | 10 | 24.19 |
| hr_einvn_2 | Z = !A when TE_B = 0, otherwise off (three-state inverter) | 8 | 19.35 |

The areas are those that `signoff run signoff/hr.toml` reports as CELL.area_um2.

In both C-elements A is the device next to XB in both stacks, so A, B and XB need no crossing in the ring band and neither cell uses Metal2. The inner stack nodes NS and PS are shared diffusion with no contact, so they carry no Metal1 label. In hr_cel2k_1 the keeper's gate X and drain XB do cross the output stage, and the output gate straps carry XB in poly under the X riser to the keeper drains.

hr_einvn_2 draws the two stacks of each ring as one strip of four fingers. The NMOS strip has the columns VSS, NA1, Z, NA2, VSS under the gates TE, A, A, TE, and the PMOS strip is alike with TE_B for TE, so the stacks share the Z column and the data devices sit next to Z, as in the kit's cell. The enable inverter that makes TE from TE_B shares the stacks' left supply column, which saves a site. This is the one cell with Metal2. A joins its NMOS and PMOS straps on one straight Metal1 wire, and the outer TE and TE_B gates close around A and Z, so each of TE and TE_B crosses on one short Metal2 jumper inside the cell, which the LEF gives as an obstruction. Every pin stays on Metal1. The inner nodes NA1, NA2, PA1 and PA2 carry no label, and TE carries a probe label.

The study cell hr_einvn_2_enable_next draws the same devices in the plan's first order, with the enable devices next to Z, in nine sites. We measured both orders after extraction and kept the data devices next to Z, as `doc/einvn.md` explains. The study cell stays out of the library, and `make study` draws it, writes its LEF to `build/study` and extracts it with `signoff/study.toml`.

`blotra.liberty` characterises each cell with ngspice on the netlist that `signoff extract` writes, at the tt, ss and ff corners of the specification, and writes `lib/hr_CORNER.lib`. Each table is a fixed 5 by 5 grid. Between grid points the tables of every cell miss 5% or 2 ps of ngspice at some points, most at slow input slews, where a C-element's delay turns over with slew within one grid step. The bend points row of `signoff/pending` keeps this open. The skewed corners fs and sf of the specification carry no Liberty. A holding cell has one arc for each input edge that changes its output from a held level, with the tables of that one edge. Its deck first walks the inputs to the arc's start, and its Liberty states the next state as a statetable on the internal pin IQ. Leakage is given for each held state whose operating point keeps the level, so a merge node that holds only as charge gives no state of its own. `--extracted` and `--lef` point the characterisation at other netlists and abstracts, such as the stand-ins of `tests/cases/standin` for a cell whose layout is not drawn yet. `blotra.verilog` writes `verilog/CELL.v` with specify delays read from the typical figures. A holding cell's model is a sequential primitive of its next state.

A tristate cell has its data arcs with the output on, and for each control input an enable arc, from the rail opposite the level that the data sets, and a disable arc, to a 10% change of the output under a 10 kohm pull toward the opposite rail, each of one output edge. Its Liberty gives the output's three_state and its capacitance with the driver off, and indexes the output's tables by the external load plus that capacitance, which OpenSTA adds to the net. Its model is a bufif or notif gate with six-delay specify paths. `blotra.tristate` measures the off capacitance and both disable edges of hr_einvn_2 again and compares them with the Liberty, as a command bench of the sign-off. `blotra.arcs` runs ngspice at every grid point and at each bend of Z's data and enable tables at tt, ss and ff with the external load set to the index less Z's capacitance, and stands in for signoff's arcs items of Z, which count that capacitance twice. `doc/einvn.md` describes the cell, the disable delay and these views.

The kit's nearest cells are measured the same way. `signoff extract` extracts each kit cell that a `cell.toml` names in its `kit` list, and `blotra.kit` characterises it at tt with the same code, decks and grid as our own cells. A kit cell's ports and devices come from the kit's circuit file, and the function and three-state condition of each output from the kit's typical Liberty, which liberty-parser reads. No figure is read from the kit's Liberty. A kit cell has the kind of our cell beside it, or the tristate kind where its Liberty gives a three-state condition. `blotra.datasheet` then writes `doc/datasheets/CELL.md` with both columns. The committed views are generated files and must equal the ones that `make` rebuilds.

The kit has no C-element, so both C-elements stand beside configurations of kit cells that do their job. Each `[[kit_configuration]]` entry of a `cell.toml` names one and says what it is, and its circuit `cells/CELL/NAME.cdl` places the kit cells in the port order of the kit's circuit file. The kit C-element stands beside both C-elements and keeps its circuit beside hr_cel2_1, whose folder the entry of hr_cel2k_1 names. `blotra.kit` joins the extracted netlists of a configuration into one flat netlist, with each cell's inner nets renamed apart, and reads from the kit's Liberty which inner node only three-state outputs drive, and when they are all off. It then walks the netlist at tt from each input vector at which no node floats, moving each input in turn from every state that it reaches, and states the next state that the walk gives. The configuration is characterised as a holding cell in the states that this next state reaches, with the same code, decks and grid as our own cells, and its datasheet table sets every arc of either cell beside the other. Its device count is the sum of its cells' and its area the sum of their LEF sizes.

| configuration | kit cells | beside | next state, as blotra.kit measured it on commit cae3ca8 |
|---|---|---|---|
| kit_c_element | two sg13g2_nand2_1 and sg13g2_o21ai_1 in a static loop through X | hr_cel2_1, hr_cel2k_1 | X = AB + (A + B) IQ |
| kit_three_state_merge | sg13g2_xor2_1 makes TE_B = A xor B, sg13g2_einvn_2 drives M = !B while TE_B = 0, sg13g2_inv_1 makes X = !M | hr_cel2_1 | X = B |
| kit_three_state_merge_holder | the same with sg13g2_sighold on M | hr_cel2k_1 | X = B + A IQ |

An edge of B reaches M through sg13g2_einvn_2 before sg13g2_xor2_1 turns it off, so X of the three-state merge follows B, and an edge of A is held. With the holder, a fall of B is held as well, because the holder keeps M low until the driver turns off. A strike on the driver of B alone therefore passes through the three-state merge at either level, and through the one with the holder where it pulls B up, as the comparison gives.

The routed block `block/hr_block.v` is a bank of four merge lanes that uses every row cell. Each lane takes an input, makes a direct copy through hr_buf_4 and a delayed copy through two hr_inv_2, merges the two in a C-element, hr_cel2_1 in two lanes and hr_cel2k_1 in the other two, and drives the lane's output through hr_einvn_2. The two cells that drive a merge stage's inputs must not be upset by one strike, and neither must the merge stage and the lane's own enable inverter, which drive A and TE_B of the three-state output. `block/flow.tcl` fixes these four cells of each lane in its row, four sites apart, before OpenROAD places the rest. `block/def2gds.py` merges the cell layouts into `build/block/6_final.gds` with klayout.db, and `blotra.spacing` measures the least distance between the diffusions of each merge or three-state stage's two input nets on that layout and fails below the separation that the specification states. `doc/block.md` reports the block and `doc/cel2.md` the C-elements.

`blotra.keeper` holds the droop and write benches of the C-elements' merge node XB and the droop bench of hr_einvn_2's disabled output, which signoff runs as command benches at every corner, supply and mismatch sample that the specification names. `doc/cel2.md` defines both figures and gives their results, and `doc/einvn.md` gives the droop of hr_einvn_2.

`blotra.see` finds the critical charge of every struck group of a cell in every state, with extracted hr_inv_2 drivers on its inputs and four hr_inv_2 inputs on its output, and runs the search of each group in one ngspice process. A holding or three-state cell is struck soon after the state's last edge and again at the end of the droop bench's 1 us hold, from the levels of one run of that hold, and each group gives the lesser charge. signoff runs it as command benches for the keeper margin of hr_cel2k_1 over hr_cel2_1 and the least charge of hr_cel2_1 and hr_einvn_2. Within one signoff run the single-group study of a cell at a corner runs once. The first bench that needs it records it in a store of locked records beside the run folders, keyed by everything that the study reads, and see_hr_cel2k_1 and the spacing benches of the C-elements then read it from there. `doc/see.md` describes the bench and gives the results, and `tools/see_tables.py` writes its tables from a run.

The pair search of `blotra.see` strikes every two sensitive groups of a state at once, and `blotra.spacing` measures each co-sensitized pair on the diffusion that the strike needs: in the cell's GDS, whose nets `blotra.netmap` names by matching the layout against the extracted netlist, or over every lane of the routed block where a group holds one of the cell's inputs. signoff runs both as the spacing benches of the two C-elements and hr_einvn_2 at tt and ss, against the separation that the specification states. The bench of hr_einvn_2 also prints its least single charge at every corner, for its stretch row.

`blotra.compare` sets hr_inv_2, hr_buf_4, both C-elements and hr_einvn_2 beside the kit's nearest cells, sg13g2_mux2_1 and the three kit configurations. It measures each cell's energy per transition with its own ngspice bench, runs the full single-event study with the pair search and the droop bench on it, measures the spacing of every co-sensitized pair, reads the area and the tt delay, and writes `doc/comparison.md`. It also gives the least charge of a strike on one copy's driver while the copies agree. The droop of a kit three-state merge is that of M, and a configuration's pair is measured in the kit's layout where one kit cell holds the diffusion of both groups. Every ngspice run is one job of a process pool in its own folder under `build/compare/`. The pool's workers, and those of the characterisation, end with the process that started them, so a stopped `make compare` leaves no ngspice run behind. `python3 -m blotra.compare --cells NAME ... --out FILE` writes the same page for the cells named and the kit cells of their kit lists. A study cell, one that `signoff/hr.toml` leaves out of the library, has no Liberty, so blotra.compare characterises it at tt with the same code, and no lane of the block uses it, so a pair of it that holds an input is left to placement.

The step-3 cells are not built yet, and each stands as a row in `signoff/pending`.

## Use

Two commands set up and check everything on a fresh machine:

```
make          # draws every cell, writes its views and routes the block under build/
make check    # unit tests, a full rebuild, the sign-off and the pending list, each stage timed
```

`make gds CELL=NAME` draws one cell and `make block` places and routes the block and checks the distance between the drivers of each stage's two inputs. Both remove the old block before OpenROAD starts, so a stopped flow leaves no layout for the check to measure. `make route` builds the block from the cells already drawn without that check, for the planted fault that moves a lane's drivers. `make study` draws and extracts the study cells. `make keeper` runs the keeper sizing study of hr_cel2k_1 on its circuit and plots it into `doc/keeper.png`, and `doc/keeper.md` gives the sweep and the chosen keeper. `make compare` extracts every cell again and writes the comparison table from the figures and layouts of the last `make`. `WORKERS=N` sets its ngspice runs at once, by default one for each core, and it is not part of `make check`. `make` and `make check` install the Python packages of `requirements.txt`, which the tests and `blotra.kit` need. `.ci/run` installs the system packages and calls `make check`.

## Stage times

`.ci/run` on clean clones with an empty HOME took the times below on 8-core machines pinned to fewer cores. The first two columns are earlier runs, on commit 7e3ec32 and on commit c8c0c42, which changes only notes, with a sweep of ngspice runs on other cores. The last is the run on commit 1d17854, with the three-state stand-in and one single-group study of each C-element at tt and ss serving both of its benches, while a signoff run of another work tree used other cores. `make compare` took 655 s with 3 workers on commit f49d980 and its extraction 2 s.

| stage of make check | 6 cores, 7e3ec32 (s) | 2 cores, c8c0c42 (s) | 2 cores, 1d17854 (s) |
|---|---|---|---|
| unit tests | 21 | 20 | 68 |
| characterisation | 40 | 108 | 239 |
| kit cells | 61 | 122 | 248 |
| hand calculations | 143 | 144 | 390 |
| signoff | 701 | 1441 | 2219 |
| of which spec | 440 | 1131 | 1697 |
| of which faults | 260 | 310 | 521 |
| whole run | 974 | 1846 | 3185 |

The stages of cells and LEF, extraction, Verilog and documents, block and study cells took 9 s or less each. The machine of the last run took about twice as long over the stages that no change since c8c0c42 touched (characterisation 239 against 108 s, kit cells 248 against 122 s), so its column sets the budget on a slow machine and the two 2-core columns do not measure the saving apart. The stand-in `tests/built/test_tristate_arcs.py`, run alone pinned to 2 cores of the same machine, took 169 s. The whole run stays within 60 min.

## Tools

The project needs the tools of the machine on PATH: Magic 8.3, KLayout with its Python module, netgen, ngspice, OpenROAD and the IHP SG13G2 kit under `PDK_ROOT`. Sign-off is the command `signoff`, configured in `signoff/hr.toml`, which includes the locked specification `signoff/hr.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run signoff/hr.toml` is a sign-off. While items stay on the pending list the run ends with SIGNOFF OPEN.
