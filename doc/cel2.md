# C-elements hr_cel2_1 and hr_cel2k_1

Both cells are two-input C-elements. A two-high NMOS stack (VSS, B, inner node NS, A, XB) pulls the merge node XB low when A = B = 1, and a two-high PMOS stack (VDD, B, inner node PS, A, XB) pulls it high when A = B = 0. When A and B differ, both stacks are off and XB floats. An output inverter makes X = !XB, so the cell is non-inverting and X is always driven. A is the device next to XB in both stacks, so A, B and XB need no crossing in the ring band and neither cell uses Metal2.

hr_cel2k_1 adds a keeper pair gated by X: a weak PMOS from VDD to XB, which holds a high XB, and a weak NMOS from XB to VSS, which holds a low XB. hr_cel2_1 is the same cell without the keeper and is measured beside it.

| device | function | hr_cel2_1 | hr_cel2k_1 |
|---|---|---|---|
| MN0, MN1 | NMOS stack, B and A | 0.74/0.13 um each | 0.74/0.13 um each |
| MP0, MP1 | PMOS stack, B and A | 1.12/0.13 um each | 1.12/0.13 um each |
| MN2, MP2 | output inverter | 0.74/0.13 and 1.12/0.13 um | 0.74/0.13 and 1.12/0.13 um |
| MN3, MP3 | keeper, gate X | none | 0.15/0.18 and 0.5/0.13 um |
| | sites and area | 7 sites, 16.93 um2 | 10 sites, 24.19 um2 |

## Sizing

- The stacks use one finger each at the row's largest widths, 0.74 um for NMOS and 1.12 um for PMOS. Two devices in series then have about the drive of a single 0.37 or 0.56 um device, which is enough to write XB against the keeper with a wide margin and keeps the input capacitance near that of a unit inverter.
- The output inverter has the unit drive of the library (0.74 and 1.12 um), as the _1 in the name says.
- The keeper's size comes from the sizing study in `doc/keeper.md`. The PMOS half, which holds a high XB, is 0.5/0.13 um, and the NMOS half, which holds a low XB, is 0.15/0.18 um. They are the strongest keeper whose worst write margin on the circuit stays at or above 15% at every corner, temperature and supply and over the 30 mismatch samples at tt, and they raise the least critical charge the most. The first keeper, 0.15/0.5 um in both halves, was chosen for write margin alone.
- The keepers hold XB against leakage with a large reserve, so droop does not bind the keeper's size. The write margin binds it in both directions: at fs, -40 C and 1.08 V, where the slow PMOS stack pulls XB high against the fast NMOS keeper, and at sf, 125 C and 1.08 V, where the NMOS stack pulls XB low against the wide PMOS keeper.

## Droop and write margin

The droop bench (`blotra.keeper droop`) floats XB with a 50 ps input edge and holds it for 1 us at 125 C. Droop is the worst departure of XB from its driven rail toward the other one, from 1 ns after the edge to the end of the hold, in % of VDD. An overshoot past the rail is not droop. Each level is floated once by moving B and once by moving A, and the worse of the two is reported. The write bench (`blotra.keeper write`) holds X at a rail through 1 ohm so that the keeper is fully on, and reads XB with A = B = 1 and with A = B = 0. It then forces XB and sweeps it to find the output inverter's switching point. The write margin is the lesser of the two distances past that point, in % of VDD.

The figures below come from `signoff run signoff/hr.toml` in the clean-clone run of `.ci/run` on commit 4a77c0e, on the extracted netlists, with the sized keeper. Droop is at 125 C, written as high / low. The limits are at most 10% droop and at least 10% write margin for hr_cel2k_1. hr_cel2_1 has stretch rows only.

| corner | VDD | hr_cel2k_1 droop (%) | hr_cel2_1 droop (%) | hr_cel2k_1 write margin at -40 C (%) | at 125 C (%) |
|---|---|---|---|---|---|
| tt | 1.08 | 0.02 / 0.02 | 4.62 / 33.93 | 25.17 | 24.65 |
| tt | 1.32 | 0.01 / 0.02 | 4.90 / 33.35 | 27.26 | 24.42 |
| ss | 1.08 | 0.02 / 0.03 | 0.00 / 7.52 | 30.23 | 28.20 |
| ss | 1.32 | 0.01 / 0.02 | 0.04 / 8.52 | 31.28 | 27.60 |
| ff | 1.08 | 0.02 / 0.03 | 4.00 / 88.43 | 23.39 | 17.94 |
| ff | 1.32 | 0.02 / 0.02 | 4.46 / 80.53 | 23.77 | 17.46 |
| fs | 1.08 | 0.02 / 0.02 | 24.00 / 10.71 | 15.27 | 21.86 |
| fs | 1.32 | 0.01 / 0.02 | 23.88 / 11.46 | 23.12 | 25.46 |
| sf | 1.08 | 0.02 / 0.03 | 0.55 / 58.69 | 18.60 | 15.17 |
| sf | 1.32 | 0.02 / 0.02 | 0.58 / 55.76 | 24.86 | 19.06 |

Over 30 mismatch samples at tt, the same run gave at most 0.01% high droop and 0.02% low droop, and at least 19.98% write margin. At fs and sf at 1.08 V, mismatch takes the write margin of some samples below 10% of VDD, though every sample still writes XB. Every locked droop, write and mismatch row passes. The first keeper kept 36.2% at its binding corner and drooped up to 0.28%. The sized keeper gives up write margin, which binds at fs, -40 C and 1.08 V and at sf, 125 C and 1.08 V, for the charge that a struck XB withstands.

Without a keeper, a held-low XB rises by 34% of VDD in 1 us at tt and by 88% at ff, and a held-high XB falls by 24% at fs. hr_cel2_1 misses its stretch rows at eight of ten points for the low level and at two for the high level, which is the loss of a held level that the keeper exists to prevent.

## Beside the kit

The kit has no C-element, so we set three configurations of kit cells beside ours and measure them with the same code. The README describes how blotra.kit joins and walks them. The walk on commit cae3ca8 gave the next states below, and `make compare` on commit 03041e1, with the sized keeper, the other figures, which `doc/comparison.md` holds in full. Each least critical charge is the lesser of the early strike and the strike at the end of the 1 us hold (`doc/see.md`).

| figure | hr_cel2_1 | hr_cel2k_1 | kit_c_element | kit_three_state_merge | kit_three_state_merge_holder |
|---|---|---|---|---|---|
| next state | C-element | C-element | C-element | X = B | X = B + A IQ |
| area (um2) | 16.93 | 24.19 | 23.59 | 36.29 | 45.36 |
| slowest edge at 40 ps and 6 fF (ps) | 102.5 | 178.2 | 170.5 | 174.8 | 201.2 |
| least critical charge (fC) | 3.86 | 17.08 | 29.61 | 5.96 | 11.61 |
| droop of the floating node at 125 C, high / low (% of VDD) | 4.72 / 33.53 | 0.01 / 0.02 | no floating node | 0.92 / 11.87 | 0.12 / 0.50 |
| strike on the driver of B alone, A = B = 0 / 1 (fC) | above 200 | above 200 | above 200 | 99.40 / 80.99 | 101.75 / above 200 |

- The kit C-element holds its state in a static loop through X and has no floating node. It rejects a strike on either driver, as ours do, and its least charge lies at the output of sg13g2_o21ai_1.
- The kit three-state merge is no C-element. An edge of B reaches M through sg13g2_einvn_2 before sg13g2_xor2_1 turns it off, so X follows B, and only an edge of A is held. A strike on the driver of B alone therefore passes through it.
- With sg13g2_sighold on M, a fall of B is held as well, because the holder keeps M low until the driver turns off. A rise of B still passes, and so does a strike that pulls B up.
- At an input slew of 1.5 ns and a load of 150 fF, a fall of B with A = 1 leaves X of the kit three-state merge 0.029 V off its rail, because M floats after the edge. blotra.kit records that point in its figures, and the datasheet of hr_cel2_1 names it.

## Checks of the measurements

- The droop of hr_cel2_1 is compared with a hand calculation in `tests/built/test_keeper_hand.py`: the leakage current of XB from two DC runs, times 1 us, over XB's capacitance measured as charge over swing, plus the charge that the input edge couples in. At tt, 125 C and 1.08 V the estimate was 27.8% against the bench's 25.9% for the hold entered by B.
- The same file keeps the failing case of design review finding 4: hr_cel2k_1 with a 0.42/0.13 um NMOS keeper, whose write margin at fs, -40 C and 1.08 V the bench must report below 10%. It reports a negative margin, so the stack no longer writes XB high.
- `tests/test_keeper.py` tests the droop and write readings on made-up waveforms and values.

## Faults

| fault | patch | caught by |
|---|---|---|
| keeper removed | `tests/faults/keeper_removed.patch` drops MN3 and MP3 from the hr_cel2k_1 layout | lvs, and the locked low-level droop row (88.4% at ff) |
| cut stack | `tests/faults/cut_stack.patch` splits the NMOS stack of hr_cel2_1, so NS becomes two nets | lvs |

The inner nodes NS and PS are shared diffusion with no contact, so they carry no Metal1 label. A contact only to carry a label added about 0.24 fF of wiring to NS, which would add to the charge that NS shares with XB, so we left them unlabelled. The benches probe XB only, which is labelled.
