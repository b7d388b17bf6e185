# Unit array layout

The unit array is drawn by `layout/coira_array.py`, a klayout.db script, into `build/gds/coira_array.gds` with top cell `coira_array`. `make layout` draws it, extracts it through `signoff extract` and merges each thermometer cell's fingers into one device (`layout/merge_fingers.py`). `make layout-png` renders `doc/layout.png`.

![Unit array](layout.png)

## Floorplan

- Two rows of 35 slots at a pitch of 7.61 um: 33 cells and a dummy at each end. The array measures 295.77 x 81.08 um. The N row is the mirror image of the P row about the horizontal axis, so every P cell sits over its N twin.
- From the axis outward a slot holds the cascode with its gate bar toward the axis, the switch, the p-tap row under the VSS rail, and the gate port at the outer edge, where the pre-drivers sit.
- A band of 17.24 um between the rows holds the VCAS plane, the VCAS decoupling and, at the centre, the tuning capacitor.
- The drain buses run on met4 and met5 over the cascodes and switches. A met3 VSS ring runs along each row 2 um beyond the drain bus and closes at both ends of the array. The p-tap rails lie under the drain bus, beside the switches.

T0 takes the centre slot, and the thermometer cells then alternate right and left, so the first k cells always centre on the array. The weight-1 cell (B0) takes the leftmost slot and the weight-2 cell (B1) the rightmost. The dummies are weight-4 cells with every terminal on VSS, which LVS drops.

## Cells

| cell | switch (nfet_01v8, L 0.15) | cascode (nfet_g5v0d10v5, L 0.5) |
|---|---|---|
| weight 4 | 4 fingers of 3.375 um | 8 fingers of 4.5 um |
| weight 2 | 2 fingers of 3.375 um | 4 fingers of 4.5 um |
| weight 1 | 1 finger of 3.375 um | 2 fingers of 4.5 um |

The cascode's diffusion strips are 0.29 um wide under one contact column, and its drains take the inner strips. The switch's strips are 0.57 um wide, so that the met1 over each one can be 0.57 um and carry two fingers of the stuck carrier (see below). The junction areas in `cells/coira_cell.spice` are those of the drawn strips, with a shared strip split between its two fingers as Magic splits it. The device sizes are constants at the top of the script, and the slot pitch, the row height, the band and the buses follow them.

Both KLayout's deck and Magic's full rules pass, and LVS matches, with the finger widths of both devices at 1.125 times their values and the tuning capacitor at 10 and 12 um, and at 1.25 times with the tuning capacitor at 16 and 20 um. These were `signoff run signoff/unit_array.toml --only drc,lvs` on copies of commit a4d4b15, with `cells/coira_cell.spice` and `cells/coira_array.spice` scaled to match. `make layout` also extracted and merged the copy at 1.25 times and 16 um.

Each drain strip rises through met1, met2 and met3 strips of its own to the met4 bus, and only the bus joins them. No drain plate crosses the source strips. A cell whose via3 are left out is therefore open, which the planted fault `drain_via_missing` uses.

## VSS

Each side returns about 24 mA to VSS at code 127 at ff_hot. The switch sources run up on met1 to a rail of 1.6 um over the p-tap row. Between the gate ports, which cross the rail on met2, met2 pieces over the rail take it up through via, and a met2 strap of 1.2 um from each piece runs under the drain bus to a second met2 piece, which meets the met3 ring through via2. The rail stays beside the switches because beyond the drain bus the cascode diffusion would lie more than 15 um from the nearest p-tap (LU.2). The ring is 14.71 um of met3 along each row and up each end of the array, and its two ends carry the VSS pins, so the level above may take VSS anywhere on it. VSS is the only ground, and it taps the substrate along both rails.

## Stuck carrier

A carrier stuck high at code 127 puts 92.7 mA of DC into one drain bus at ff_hot (the carrier_stuck record, pa deck with the extracted array, rerun at commit 9d6bc19). The array is rated for 100 mA a side, 0.79 mA a unit. Every part on the path of that current is sized for it with the kit's DC figures at 90 C, taken from its standard-cell technology LEF. The script holds the stuck current as a constant and stops, naming the part, when any part falls short of it.

### Buses

Each bus layer carries the whole side alone at any point, so the place where the network taps the drain bus, or where the level above takes VSS from the ring, does not matter.

| part | drawn | rating | needed |
|---|---|---|---|
| drain bus, met4 | 14.71 um | 100.0 mA | 100 mA |
| drain bus, met5 | 9.84 um | 100.1 mA | 100 mA |
| drain bus, via4 in one slot | 24 cuts | 59.8 mA | 3.15 mA |
| VSS ring along a row, met3 | 14.71 um | 100.0 mA | 100 mA |
| VSS ring at each end, met3 | 14.71 um | 100.0 mA | 100 mA |

The met4 drain bus used to cover the whole row (10.88 um). It now stops 2 um short of the VSS ring, because met3 under met4 adds 84 aF/um2 to the drain.

### Inside a slot

A diffusion strip carries the fingers on either side of it. An inner cascode strip therefore carries one unit's current (0.79 mA) and an inner switch strip two units' (1.57 mA). The figures below are for the worst strip of each kind in any cell.

| part | drawn | rating | needed |
|---|---|---|---|
| cascode strip, mcon | 12 cuts | 4.32 mA | 0.79 mA |
| cascode strip, met1 | 0.29 um | 0.81 mA | 0.79 mA |
| drain strip, via | 13 cuts | 3.77 mA | 0.79 mA |
| drain strip, met2 | 0.30 um | 0.84 mA | 0.79 mA |
| drain strip, via2 | 5 cuts | 2.40 mA | 0.79 mA |
| drain strip, met3 | 0.34 um | 2.31 mA | 0.79 mA |
| drain strip, via3 | 5 cuts | 2.40 mA | 0.79 mA |
| weight-4 cell, via3 | 20 cuts | 9.60 mA | 3.15 mA |
| bar from the cascode sources to the switch drains, met1 | 0.45 um | 1.26 mA | 1.18 mA |
| switch strip, mcon | 9 cuts | 3.24 mA | 1.57 mA |
| switch strip, met1 | 0.57 um | 1.60 mA | 1.57 mA |
| VSS rail, met1 | 1.6 um | 4.48 mA | 3.15 mA |
| VSS rail to its met2 in a weight-4 slot, via | 60 cuts | 17.4 mA | 3.15 mA |
| VSS strap from the rail to the ring, met2 | 1.2 um | 3.36 mA | 3.15 mA |
| VSS met2 to the ring in a weight-4 slot, via2 | 30 cuts | 14.4 mA | 3.15 mA |

The kit gives no DC figure for licon or li1. A cascode strip has 13 licons and a switch strip 10, and li1 runs only from each licon column to the mcon column over it. The wider switch strips raise a weight-4 cell's switch drain junction to 3.85 um2 (`cells/coira_cell.spice`).

### Figures for a bench

The script also writes `build/gds/coira_array_buses.txt` beside the GDS, one `name = value` a line. Each part above has its drawn width (`_width_um`) or cut count (`_cuts_per_...`), and a `_share` line with the fraction of one side's stuck current that crosses it at its worst point. The kit's limits are the `limit_` lines. A stuck-carrier bench multiplies the DC current it measures on one side by a part's share and divides by the width or the cut count to print the density against the limit.

| part | name in the file |
|---|---|
| drain bus, met4 and met5 | `drain_met4_width_um`, `drain_met5_width_um` |
| drain bus, via4 in one slot | `drain_via4_cuts_per_slot` |
| drain via3, a strip and a cell of each weight | `drain_via3_cuts_per_strip`, `drain_via3_cuts_per_cell4`, `_cell2`, `_cell1` |
| VSS ring | `vss_met3_width_um`, `vss_end_met3_width_um` |
| VSS rail and its stacks | `vss_rail_met1_width_um`, `vss_via1_cuts_per_cell4`, `vss_strap_met2_width_um`, `vss_via2_cuts_per_cell4` |
| strips inside a cell | `cell_cascode_...`, `cell_drain_...`, `cell_switch_...`, `cell_mid_met1_width_um` |

## VCAS

A met1 plane fills the band, and each P cascode gate bar meets its N twin's across it. A met2 plane of 15 um is joined to it by via1 at 1 um pitch, except under the tuning capacitor. We worked out the routing's resistance from the drawn widths and lengths with the kit's metal sheet resistances at 27 C, taking the band as a ladder with one node a slot. The figures below are for the earlier band of 15.8 um (commit f1c7c05). The band is now 9% wider, which lengthens each P to N path and widens the met1 plane by the same amount.

| path | resistance |
|---|---|
| P gate to its N twin, any slot | 0.13 ohm |
| gate to its nearest decoupling unit | 0.12 to 0.15 ohm |
| VCAS pin (left end) to the farthest cell (B1, right end) | 0.70 ohm |

The decoupling is 14 cap_mim_m3_1 units of 14 x 14 um, seven on each side of the tuning capacitor, 5.64 pF at typical (2.0 fF/um2 and 0.19 fF/um). The bottom plate is VCAS, tied down to the met2 plane. The top plate is VSS on met4, which reaches the ring at both ends. Each unit's top plate also drops through three via3 to a met3 strap of 0.5 um, which leaves the band in the gap between two cells and crosses the row under the drain bus to the ring. The units take the P and N rows in turn, seven straps on each, because a strap adds about 1.6 fF to the drain above it. The band grew from 15.8 to 17.24 um so that the strap's landing keeps 1.34 um from the capacitors (Magic's capm.11) and its met4 tab 0.4 um from the drain bus.

This resistance is not in the simulated netlist. A netlist that splits VCAS into one node a cell, joined by the kit's res_generic_m1, m2 and m3 models, was refused by `signoff run signoff/unit_array.toml --only lvs,pex` with `extracted` set to it: "is not an extraction of this cell: cap_mim_m3_1: 15 in the layout, 2 in the schematic (parallel ones as one); res_generic_m1: 99 in the layout, 0 in the schematic (parallel ones as one); res_generic_m2: 97 in the layout, 0 in the schematic (parallel ones as one)". VCAS at the farthest cell is therefore not printed by any bench.

## Extracted figures

From `signoff run signoff/unit_array.toml` at commit a4d4b15 (extracted layout, Magic's capacitance only). That run passes DRC in both decks, matches in LVS (157 devices, 70 ports) and catches the planted fault in LVS. Its spec row stays open until the array's DC bench exists. The earlier layout's figures (commit f1c7c05) are given beside.

| figure | commit a4d4b15 | commit f1c7c05 |
|---|---|---|
| area | 18332 um2 (287.15 x 63.84 um) | 10434 um2 (270.60 x 38.56 um) |
| wiring capacitance, all nets | 1626 fF | 1434 fF |

Wiring capacitance of each drain, against the 80 fF of wire that the schematic carried:

| to | DRAINP (fF) | DRAINN (fF) | DRAINP at f1c7c05 (fF) | DRAINN at f1c7c05 (fF) |
|---|---|---|---|---|
| VSS | 73.0 | 72.4 | 66.0 | 65.4 |
| VCAS | 81.3 | 92.1 | 83.2 | 93.7 |
| switch drains (MID of every cell) | 120.6 | 120.7 | 119.5 | 119.7 |
| gate ports | 5.4 | 5.4 | 5.6 | 5.6 |
| grounded, total | 280.4 | 290.6 | 274.3 | 284.4 |
| the other drain | 19.2 | 19.2 | 19.3 | 19.3 |

The straps add about 11 fF to each drain's VSS figure. We placed the ring by extracting copies of the script before that commit: with the ring 0.5, 1.0, 2.0 and 3.0 um beyond the drain bus, DRAINP had 85.1, 78.4, 73.0 and 70.8 fF to VSS, and with a strap on both rows of every unit it had 96.5 fF at 0.5 um. We took 2 um.

The switch drains and VCAS take most of each drain's capacitance. Every cascode's drain strips lie between its source strips (MID) and its gate fingers (VCAS), about 3.6 fF and 2.7 fF a weight-4 cell, which no placement of the bus removes. DRAINN has 11 fF more to VCAS because the tuning capacitor's bottom plate (met3) lies over the VCAS met1 plane. The cascode drain junction is smaller than the schematic assumed before (4.64 against 8 um2 of drain area in a weight-4 cell), which gives back part of the difference.

### At 100 mA of stuck carrier

From `signoff run signoff/unit_array.toml` at commit 920b97d (extracted layout, Magic's capacitance only), which passes DRC in both decks, LVS, pex, the array_monotonic row and the planted fault. The area is 23981 um2 (295.77 x 81.08 um) and the wiring capacitance of all nets 1889 fF. The wider met4 bus lies over more of each cell and over the rails and their straps, so each drain's grounded wiring grows by about 67 fF.

| to | DRAINP (fF) | DRAINN (fF) |
|---|---|---|
| VSS | 101.9 | 101.3 |
| VCAS | 93.2 | 104.0 |
| switch drains (MID of every cell) | 144.5 | 144.6 |
| gate ports | 7.8 | 7.8 |
| grounded, total | 347.5 | 357.7 |
| the other drain | 19.2 | 19.2 |

## Simulation netlist

Magic extracts one device a finger, and the whole-circuit benches grow too slow on that netlist: the pa deck at tt, stopped after 17 ns of carrier, took 6.2 min on it against 1.9 min on the schematic and 2.3 min with the fingers merged (one ngspice thread each, commit 76339d6). The full pa bench did not finish within its 25 minutes on Magic's netlist. `layout/merge_fingers.py` therefore writes each thermometer cell's switch and cascode as one device of nf fingers with the summed junction areas, exactly as the schematic has them, keeps the binary cells one device a finger (as in the schematic, since the kit's models fail to load for single devices of 6 to 16 um), drops the shorted dummies and keeps every capacitor. It also names each switch drain `xpN.mid` as in the schematic, so that benches probe `v(xcore.xarray.xp0.mid)` on both netlists. `signoff/coira.toml` simulates this netlist (`extracted`), and signoff accepts it as an extraction of the cell. `signoff/unit_array.toml` signs off Magic's own netlist.

## Whole circuit on the extracted array

From `signoff sim signoff/coira.toml pa --corner tt`, the array extracted (merged netlist) and every other block on its schematic. We ran it at commit a4d4b15 and, for the earlier layout, on a copy of commit f9391cb.

| figure | commit a4d4b15 | commit f9391cb |
|---|---|---|
| output at code 127 (dBm) | 14.73 | 14.77 |
| drain efficiency at code 127 (%) | 47.8 | 48.1 |
| phase shift, code 127 to 16 (deg) | 12.4 | 12.4 |
| supply power at code 127 (mW) | 100.6 | 99.6 |
| VDD power (mW) | 38.5 | 37.3 |
| output step, code 127 over code 16 (dB) | 12.9 | 12.9 |
| even-mode 2f0 amplitude (V) | 0.71 | 0.73 |
| lowest drain voltage (V) | 0.13 | 0.12 |
| VCAS ripple, peak to peak (%) | 1.23 | 1.28 |
| highest thin-switch drain (V) | 1.14 | 1.15 |

VDD power rises by 1.2 mW because every gate port now crosses the rail and the ring to reach the outer edge. That adds about 2.4 fF of wiring to each gate (268 fF over the 66 ports against 107 fF), which the pre-drivers charge at the carrier rate. The runs took 10.0 and 9.6 min of CPU on one thread each, on a machine shared with other jobs. The other corners were not run on the extracted array.

## Stuck-carrier record

`make carrier-stuck` runs the pa deck at ff_hot with the carrier held high at code 127 and the array extracted, and `benches/stuck.py` takes the DC current into each drain bus over the last 20 ns and its share through every part listed in `build/gds/coira_array_buses.txt`. On the design of commit 9d6bc19 (the signed chain and pre-drivers, with the VDD damping, the soft stop and the 3f0 trap) the stuck side takes 92.74 mA and the other 0.0002 mA, as on the design of commit b4f2b97 before the chain was rebalanced. Every part stays within the kit's DC figures at 90 C. The most used are the met4 drain bus and the met3 VSS ring at 92.7% of their rating, the switch strips' met1 at 91.5% and the cascode strips' met1 at 89.9%. The drain via3 run at 30% and the via4 at 5%.

## Open items

- The VCAS routing resistance is added by hand in the core (0.70 ohm for every cell, the farthest cell's figure), since signoff refuses a netlist that splits VCAS. The figures under VCAS above are for the earlier band.
- The whole-circuit figures above predate the final cell width, the 100 mA buses and the network's retune on 0.81 pF a drain. The README holds the signed-off figures at every corner.
