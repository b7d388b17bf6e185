# Trade map of load and cell width

The output at the weakest corner and the step at the fastest pull against each other through the unit current's spread. A larger unit current raises the output at ss_hot, where code 127 is limited by current, but at ff_hot code 127 is already limited by the drain supply while code 16 keeps rising, so the step shrinks. The plan's budgets are +13 dBm at ss_hot and 11.5 dB of step at ff_hot, against the specification's +12 dBm and 10 dB.

`make trade` (scripts/trade.py) sweeps the differential load over 140, 155 and 170 ohm and the unit cell's finger widths (switch and cascode together, with the pre-drivers' output inverters) over 1, 1.125 and 1.25 times those of the first circuit. For each point it copies the project, scales the cells, draws and extracts the array at that width with layout/coira_array.py, retunes the network with benches/tune_network.py for that load and drain capacitance, and runs the pa bench at tt, ss_hot and ff_hot. It writes doc/trade.csv and the plot below.

![Output at ss_hot against step at ff_hot](trade.png)

The runs were made from commit 6aa7888 (extracted array, the network on the die tuned for each point). Two corners of the point at 140 ohm and 1.125 stopped with a time step too small under the trapezoidal rule, and `scripts/trade.py --retry` reran them with Gear integration, as the pa bench now has (commit 1319372). Gear and the trapezoidal rule agreed within 0.004 dB on a case where both ran.

| load (ohm) | cell width | output at ss_hot (dBm) | step at ff_hot (dB) | worst phase shift (deg) | supply at tt (mW) | drain efficiency at ss_hot (%) |
|---|---|---|---|---|---|---|
| 140 | 1 | 12.46 | 12.32 | 12.4 | 101.8 | 38.9 |
| 140 | 1.125 | 13.12 | 11.56 | 14.4 | 108.5 | 40.5 |
| 140 | 1.25 | 13.68 | 10.91 | 15.7 | 115.0 | 42.0 |
| 155 | 1 | 12.66 | 11.80 | 13.9 | 98.6 | 41.9 |
| 155 | 1.125 | 13.25 | 10.97 | 15.5 | 105.2 | 43.1 |
| 155 | 1.25 | 13.74 | 10.32 | 16.4 | 111.6 | 44.1 |
| 170 | 1 | 12.80 | 11.23 | 14.9 | 95.8 | 44.6 |
| 170 | 1.125 | 13.28 | 10.46 | 16.1 | 102.2 | 45.1 |
| 170 | 1.25 | 13.68 | 9.79 | 16.9 | 108.4 | 45.4 |

The worst phase shift is the largest of the three corners. Every point meets the specification's output, efficiency and phase limits at these corners, and all but 170 ohm at 1.25 meet the step.

- Wider cells trade about 0.9 dB of output at ss_hot for each dB of step at ff_hot. A lower load trades only about 0.3 dB of output for each dB of step, so the map favours a low load with wider cells.
- Only 140 ohm at 1.125 meets both budgets (+0.12 dB and +0.06 dB of margin). It is the point with the most even margin, and we took it. Its supply power at tt is 108.5 mW, and wider cells add about 6 mW at tt per step of 0.125.
- The margins are thin. A load under 140 ohm would gain a little more, but the loaded Q of the network reaches 2.5 at 140 ohm with the drawn drain capacitance, and the phase shift grows with the cell width.

The design was then finished at this point: the buses widened for the stuck carrier, a snubber added on the drain supply and the network retuned on the new drain capacitance. That design gave +13.03 dBm at ss_hot and 11.67 dB at ff_hot (`signoff run`, commit b4f2b97). The driver chain and the pre-drivers were then rebalanced for ss_cold (design failure note *Supply and ground resonances at ss_cold*), which moved the point to +12.94 dBm at ss_hot and 11.63 dB at ff_hot (pa bench, commit c34e259, extracted array), below the plan's +13 dBm by 0.06 dB. The pre-drivers' inverter ratio sets that output against the supply power at tt (117.7 mW of the specification's 120), as the pre-driver's comment records. The signed-off figures are in the README.
