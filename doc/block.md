# Routed block

The block `hr_block` is a bank of four merge lanes in four rows of the 5.04 um row. Each lane takes one input and makes two copies of it, a direct copy through hr_buf_4 and a delayed copy through two hr_inv_2, and merges them in a C-element: the direct copy drives A and the delayed copy drives B. Lanes 0 and 1 merge in hr_cel2_1 and lanes 2 and 3 in hr_cel2k_1. Each lane drives its output through hr_einvn_2, whose TE_B comes from the lane's own hr_inv_2: that inverter takes the tie's high output in lanes 0 and 1 and the input enable in lanes 2 and 3. hr_tie also drives the constant output high, hr_tap closes each row end, and hr_fill fills the gaps, so the block uses every row cell.

## Lane drivers

The cell that drives a lane's direct copy and the cell that drives its delayed copy feed the two inputs of one merge stage. A strike on both must therefore be unlikely, and the specification holds such a pair of nodes at least 1.0 um apart. The same holds for the merge stage and the enable inverter, which drive A and TE_B of the lane's three-state output, since the pair search lists those two drivers as co-sensitized (doc/see.md). So every input of a merge or three-state stage is driven by a cell of the block, never by a block pin or the tie alone, and each pair of drivers has two diffusions to measure.

`block/flow.tcl` places four cells of each lane with `place_inst` before global placement, in the lane's own row: the direct driver, the last delay inverter, the merge stage and the enable inverter, in that order with four sites between neighbours. It fixes them (FIRM) so that the placer builds the rest around them.

`blotra.spacing` checks the result on the block GDS. It reads each placement and its instance name from `build/block/6_final.gds`, the connections from the DEF, and each cell's source and drain areas from `build/gds/CELL.diffusion.json`. The distance of a stage is the least edge-to-edge distance between the diffusions of the two nets on its inputs, NMOS and PMOS alike. `make block` fails when a stage's drivers are closer than the separation, or when an input's net owns no diffusion.

## Flow

The flow reads the kit's technology LEF and our LEF files, floorplans 64 sites by four rows on hr_site, and makes tracks on Metal1 to Metal5 from the row template. Pins go on Metal2 and Metal3. Metal1 rails follow the rows and Metal4 stripes join them, with the supply pins on Metal4. Global and detailed placement, global routing and detailed routing on Metal2 to Metal4 follow, with seed 1 for the detailed router and one thread for each core. `block/def2gds.py` merges our cell GDS into the routed DEF with KLayout's DEF reader and the kit's layer map, which puts pins and labels on the layers that the kit's decks read.

## Results

The figures below come from `.ci/run` on a clean clone of commit 7e3ec32, pinned to 6 of this machine's 8 cores, where signoff's routed check passed the block's DRC and LVS. In that commit hr_einvn_2 has the data devices next to Z in eight sites.

| figure | value |
|---|---|
| instances | 4 hr_buf_4, 12 hr_inv_2, 2 hr_cel2_1, 2 hr_cel2k_1, 4 hr_einvn_2, 1 hr_tie, 8 hr_tap, 81 hr_fill |
| cell area and utilisation | 423 um2, 68% of the core |
| routing violations after detailed routing | 0 |
| wirelength after detailed routing | Metal2 167.5 um and Metal3 296.5 um, as the detailed router reports them |
| OpenROAD runtime | 1.8 s |
| least distance between a merge stage's input drivers, each of the four lanes | 3.820 um, against 1.0 um |
| least distance between the A and TE_B drivers of a three-state stage | 3.530 um in lanes 0 and 1 and 4.970 um in lanes 2 and 3, against 1.0 um |
| worst path at tt | in[2] to out[2] through lane2_direct, lane2_merge (hr_cel2k_1) and lane2_output (hr_einvn_2), arrival 0.534 ns, slack 1.266 ns |

OpenSTA took the worst path from lib/hr_tt.lib with wire parasitics estimated from global routing on Metal2, against the constraints of `block/hr_block.sdc`.

| constraint | value | reason |
|---|---|---|
| clock | 2 ns | the lanes' period |
| input and output delay | 0.2 ns | a tenth of the period on each side |
| output load | 20 fF | the input of a like block, 16 fF with its wiring, and the wire between the blocks |
| input transition | 0.12 ns | the slowest edge that the block's outputs give into that load at tt |

Before the input transition was stated, OpenSTA timed the inputs with a 0 ps edge, and hr_buf_4 took 43 ps of the path where it now takes 87 ps. Z's tables of hr_einvn_2 are indexed by the external load plus Z's own capacitance, which OpenSTA adds to the net (`doc/einvn.md`).
