# Keeper sizing of hr_cel2k_1

hr_cel2k_1 holds its merge node XB with a keeper pair gated by X. MP3 runs from VDD to XB and holds a high XB, and MN3 runs from XB to VSS and holds a low XB. The specification bounds the keeper by its droop (at most 10%) and its write margin (at least 10%), not by its size. The first keeper, 0.15/0.5 um in both halves, was chosen for write margin alone. This study weighs the keeper's strength against the charge that a struck XB withstands, and the cell now carries the keeper that it chose.

| device | first keeper (um) | sized keeper (um) |
|---|---|---|
| MP3, holds XB high | 0.15/0.5 | 0.5/0.13 |
| MN3, holds XB low | 0.15/0.5 | 0.15/0.18 |

## Method

`make keeper` runs `python3 -m blotra.sizing` and then `tools/keeper_plot.py`, which writes `doc/keeper.png`. Neither is part of `make check`.

- Each point is the circuit of hr_cel2k_1 with its keeper at the point's sizes and with XB's wiring from the extracted cell added as one capacitor to VSS, 1.84 fF, the sum of the capacitors on XB in the netlist that `signoff extract` wrote of the first keeper's layout.
- The least critical charge is the single-event study of blotra.see at tt and at ss, with the drivers, load and both strike times of the gating benches. A point ranks by the lesser of its two corners.
- The write margin is the bench of blotra.keeper at the five corners, at -40 and 125 C and at 1.08 and 1.32 V, and a point keeps the worst of the twenty.
- The droop is the bench of blotra.keeper at the five corners at 125 C and both supplies, the worst of each level.
- The delay is A to X at 40 ps and 6 fF at tt, the slower edge, from the decks of the characterisation, and the energy per transition is the bench of the comparison.
- Each half is swept alone with the other at the first keeper's size, over seven lengths from 0.13 to 1.0 um at a width of 0.15 um and over widths of 0.3 and 0.5 um at 0.13 um. The two best sizes of each half that keep a write margin of 15% are then crossed. That gives 21 points.
- A point whose worst write margin is below zero leaves XB unwritten at some corner. Its droop and delay are not run, and where the study's walk cannot bring the cell into a state its charge is marked "not reached".
- The mismatch run is `signoff sim` of the write bench with the specification's 30 samples on the point's circuit. It runs on the points in the order of the ranking until one keeps 15%.

The choice follows the plan's rule. It is the point with the highest least critical charge whose worst write margin is at least 15% at every corner, temperature and supply and over the 30 mismatch samples at tt. The rule leaves a third of the 10% limit for the step from the circuit to the extracted layout.

## Sweep

`python3 -m blotra.sizing --workers 6` measured every point in 849 s on commit e24ea9b, pinned to 6 of this machine's 8 cores. The table is the one it wrote, with margins and droops in % of VDD.

| point | stage | PMOS (um) | NMOS (um) | least charge tt / ss (fC) | worst write margin (%) | at | mismatch write margin (%) | droop high / low (%) | A to X (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| p0.15x0.50_n0.15x0.50 | base | 0.15/0.5 | 0.15/0.5 | 7.94 / 6.43 | 36.23 | fs, -40 C, 1.08 V | not run | 0.31 / 0.15 | 149.4 | 15.91 |
| p0.15x0.13_n0.15x0.50 | pmos | 0.15/0.13 | 0.15/0.5 | 13.44 / 10.15 | 36.23 | fs, -40 C, 1.08 V | not run | 0.07 / 0.15 | 148.4 | 16.49 |
| p0.15x0.18_n0.15x0.50 | pmos | 0.15/0.18 | 0.15/0.5 | 11.27 / 8.66 | 36.23 | fs, -40 C, 1.08 V | not run | 0.11 / 0.15 | 148.6 | 16.00 |
| p0.15x0.25_n0.15x0.50 | pmos | 0.15/0.25 | 0.15/0.5 | 9.80 / 7.71 | 36.23 | fs, -40 C, 1.08 V | not run | 0.19 / 0.15 | 148.7 | 15.85 |
| p0.15x0.35_n0.15x0.50 | pmos | 0.15/0.35 | 0.15/0.5 | 8.77 / 7.02 | 36.23 | fs, -40 C, 1.08 V | not run | 0.29 / 0.15 | 149.0 | 15.83 |
| p0.15x0.70_n0.15x0.50 | pmos | 0.15/0.7 | 0.15/0.5 | 7.36 / 6.03 | 36.23 | fs, -40 C, 1.08 V | not run | 0.33 / 0.15 | 149.9 | 16.09 |
| p0.15x1.00_n0.15x0.50 | pmos | 0.15/1 | 0.15/0.5 | 6.90 / 5.79 | 36.23 | fs, -40 C, 1.08 V | not run | 0.33 / 0.15 | 150.6 | 16.41 |
| p0.30x0.13_n0.15x0.50 | pmos | 0.3/0.13 | 0.15/0.5 | 13.60 / 10.21 | 32.40 | ff, 125 C, 1.32 V | not run | 0.06 / 0.15 | 150.9 | 17.54 |
| p0.50x0.13_n0.15x0.50 | pmos | 0.5/0.13 | 0.15/0.5 | 13.68 / 10.27 | 15.17 | sf, 125 C, 1.08 V | not run | 0.03 / 0.15 | 155.2 | 20.58 |
| p0.15x0.50_n0.15x0.13 | nmos | 0.15/0.5 | 0.15/0.13 | 8.03 / 6.54 | 1.87 | fs, -40 C, 1.08 V | not run | 0.24 / 0.03 | 213.0 | 19.69 |
| p0.15x0.50_n0.15x0.18 | nmos | 0.15/0.5 | 0.15/0.18 | 7.98 / 6.47 | 15.27 | fs, -40 C, 1.08 V | not run | 0.25 / 0.05 | 182.9 | 17.83 |
| p0.15x0.50_n0.15x0.25 | nmos | 0.15/0.5 | 0.15/0.25 | 7.94 / 6.43 | 23.99 | fs, -40 C, 1.08 V | not run | 0.27 / 0.08 | 166.9 | 16.87 |
| p0.15x0.50_n0.15x0.35 | nmos | 0.15/0.5 | 0.15/0.35 | 7.94 / 6.43 | 30.72 | fs, -40 C, 1.08 V | not run | 0.29 / 0.10 | 156.6 | 16.28 |
| p0.15x0.50_n0.15x0.70 | nmos | 0.15/0.5 | 0.15/0.7 | 7.98 / 6.47 | 39.40 | sf, -40 C, 1.08 V | not run | 0.31 / 0.25 | 145.7 | 15.82 |
| p0.15x0.50_n0.15x1.00 | nmos | 0.15/0.5 | 0.15/1 | 8.03 / 6.50 | 41.13 | sf, -40 C, 1.08 V | not run | 0.31 / 0.38 | 144.6 | 16.00 |
| p0.15x0.50_n0.30x0.13 | nmos | 0.15/0.5 | 0.3/0.13 | 8.17 / 6.62 | -18.90 | fs, -40 C, 1.08 V | not run | not reached / not reached | not reached | not reached |
| p0.15x0.50_n0.50x0.13 | nmos | 0.15/0.5 | 0.5/0.13 | not reached / not reached | -34.99 | fs, -40 C, 1.08 V | not run | not reached / not reached | not reached | not reached |
| p0.50x0.13_n0.15x0.18 (chosen) | both | 0.5/0.13 | 0.15/0.18 | 18.43 / 13.44 | 15.17 | sf, 125 C, 1.08 V | 20.79 | 0.03 / 0.05 | 189.5 | 22.58 |
| p0.50x0.13_n0.15x0.25 | both | 0.5/0.13 | 0.15/0.25 | 16.78 / 12.38 | 15.17 | sf, 125 C, 1.08 V | not run | 0.03 / 0.08 | 172.7 | 21.58 |
| p0.30x0.13_n0.15x0.18 | both | 0.3/0.13 | 0.15/0.18 | 16.30 / 12.38 | 15.27 | fs, -40 C, 1.08 V | not run | 0.06 / 0.05 | 185.1 | 19.48 |
| p0.30x0.13_n0.15x0.25 | both | 0.3/0.13 | 0.15/0.25 | 16.30 / 12.24 | 23.99 | fs, -40 C, 1.08 V | not run | 0.06 / 0.08 | 168.8 | 18.51 |

![Least critical charge against worst write margin, each point labelled with its delay](keeper.png)

- The PMOS half sets the least charge of the first keeper, since the least group is NS and XB while XB is held high. Shortening it from 0.5 to 0.13 um at 0.15 um raises the least from 6.43 to 10.15 fC at ss and leaves the worst write margin at 36.23%, because the NMOS half binds the margin at fs, -40 C and 1.08 V. Past 0.15/0.13 um the least moves little, since the low level, which the NMOS half holds, then sets it.
- The NMOS half sets the write margin. At 0.15/0.13 um it keeps 1.87%, and at 0.3 and 0.5 um wide the stack no longer writes XB high at fs. At 0.5 um the walk cannot bring the cell into its states at tt at all.
- The chosen point crosses the widest PMOS that keeps the rule with the shortest NMOS that keeps it. Its least rises from 7.94 to 18.43 fC at tt and from 6.43 to 13.44 fC at ss on the circuit. Its worst write margin is 15.17% at sf, 125 C and 1.08 V, where the NMOS stack pulls XB low against the PMOS keeper, and 15.27% in the other direction at fs, -40 C and 1.08 V. Over the 30 samples it keeps 20.79% (tt, 125 C, sample 24).
- The price is speed and energy. The stack now fights a stronger keeper on both edges, so A to X takes 189.5 ps against 149.4 ps and each transition 22.58 fJ against 15.91 fJ. The plan's rule ranks by charge alone, and p0.30x0.13_n0.15x0.25 would keep 12.24 fC at ss with 168.8 ps and 18.51 fJ and 24% of write margin, if speed were weighed.
- The droop stays below 0.4% of VDD at every point that the stack writes, so droop does not bind the keeper.

## After extraction

The clean-clone run of `.ci/run` on commit 4a77c0e, pinned to 6 cores, measured hr_cel2k_1 as drawn with the sized keeper, on the netlist that `signoff extract` writes. Every locked row of hr_cel2k_1 passes at every corner.

| figure | circuit, sweep of e24ea9b | extracted, run of 4a77c0e | limit |
|---|---|---|---|
| least critical charge at tt (fC) | 18.43 | 17.08 | |
| least critical charge at ss (fC) | 13.44 | 12.31 | |
| worst write margin (% of VDD) | 15.17, sf, 125 C, 1.08 V | 15.17, sf, 125 C, 1.08 V | at least 10 |
| write margin over 30 samples (% of VDD) | 20.79, tt, 125 C | 19.98, tt, 125 C | at least 10 |
| worst droop, high / low (% of VDD) | 0.03 / 0.05 | 0.02 / 0.03 | at most 10 |
| worst droop over 30 samples, high / low (% of VDD) | not run | 0.01 / 0.02 | at most 10 |
| keeper margin, least over the corners (fC) | | 9.18 at ss | at least 0 |
| pair spacing of the drivers (um) | | 3.820 | at least 1.0 |

- The extracted cell keeps 93% of the circuit's least charge at tt, where the first keeper kept 91% (7.23 against 7.94 fC). The write margin moved by less than 0.01%, since the bench is DC and the wiring does not enter it.
- hr_cel2_1 keeps 3.86 fC at tt in the same run, set by the late strike. The keeper C-element's least over the no-keeper one's is therefore 17.08 / 3.86 = 4.42. With the first keeper it was 7.23 / 3.86 = 1.87 against the same late figure, and 1.69 against hr_cel2_1's early 4.29 fC.
- The least of hr_cel2k_1 is now set by PS and XB while XB is held low, at A=0 B=1 X=1, at every corner. The held-high level, which set it before, keeps 21.09 fC at tt.
- The keeper margin row grew from 2.72 to 9.18 fC at its binding corner, ss.

## Tests

`tests/test_sizing.py` tests the choice on made-up records: unequal points in both orders, the lesser of the two corners, a write margin and a mismatch margin of 14.99% against 15.01%, a point whose mismatch run must come first, missing and garbled records, a walk that is not reached only where the write margin already loses, and the plot.
