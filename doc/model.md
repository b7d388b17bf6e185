# Real-number model

The chip's simulations use model/coira_pa.sv in place of the transistors. It holds the logic (rtl/) and a real-number model of the analog core, which reads a per-code table of output amplitude, output phase and supply currents, with the constants of the cascode bias's wake. model/characterise.py writes that table from block runs at one corner and seed, through the same models and netlists that sign-off simulates. The model treats the carrier's phase as ideal: the output's phase is the carrier's plus the table's phase of the registered code.

## Ports

| port | direction | meaning |
|---|---|---|
| CLK, RST_N, EN, CODE[6:0] | in | as the IP's pins |
| T[30:0], B[1:0], BIAS_EN, PRECHARGE, SLEEP, SLEEP_B, READY | out | the logic's outputs, as the analog core receives them |
| AMPLITUDE_V | out, real | peak of the fundamental at the 50 ohm load, in volts |
| PHASE_DEG | out, real | output phase against the carrier source, in degrees |
| VCAS_V | out, real | cascode-gate bias |
| IVDD_MA, IVDDPA_MA | out, real | DC current from each supply |

The parameter TABLE names the table file. The amplitude follows the cells selected by T and B, so a code reaches the output on the clock edge that registers it, and only after READY.

## Equations

The array's output at each code solves the drain's fundamental V and its even-mode 2f0 term V2 together with the drains' mean.

- Cell current at f0, split along the drain's fundamental u and across it: I1 = c(V) u + j w C(V) |V| u. The part along u is the selected cells' own current and stays with the carrier, the part across is capacitance and turns with the drain.
- Fundamental: V = -c u Z / (1 + j w C Z), with Z the network's half differential impedance at f0.
- Even mode: the cells' 2f0 current is I0 + Y V2. I0, its value with no even-mode term, comes from the fundamental through the drains' nonlinear capacitance, and Y is the secant admittance to V2. Then V2 = -Ze I0 / (1 + Ze Y), with Ze the network's even-mode impedance per drain at 2f0.
- Mean: each drain sits below VDDPA by the network's DC resistance times a side's DC current.
- Output: the load's voltage is the network's transfer H times the differential drain voltage 2V. Its phase is taken against the carrier source, so the driver chain's delay is in it.
- Carrier delay: the selected pre-drivers load the carrier a little more, so the carrier reaches them 1.4 ps later at code 127 than at code 0 (driver runs at tt). The cell runs use the carrier of code 127, and each code's phase is advanced by the delay that it saves, taken linear in the code.
- Mismatch: each array cell's contribution is scaled by its DC current over that of the single cell whose curves it takes.

The even-mode term is taken along the half-sine direction. Where the returned term crosses the assumed one more than once, the highest crossing where it falls through is kept, and the swing is the highest crossing of the returned swing with the assumed one.

The model's wake is first order: VCAS approaches its final value through the precharge path while PRECHARGE is high, through the ladder after it, and falls through the pull-down when BIAS_EN drops. The amplitude is scaled by VCAS over its final value until it settles. In sleep the amplitude is zero and the currents are the sleep currents.

## Block runs

All runs are plain ngspice decks in model/, filled in by characterise.py. Each includes the run's header and netlist, so the unit array is the extracted one whenever sign-off simulates the extraction.

| run | deck | what it gives |
|---|---|---|
| driver | driver_run.spice | The core at code 127, then at code 0, with ideal supplies and the drains at VDDPA, three carrier periods each. The last period of CARP and CARN at code 127, the carrier's delay from the 50 ohm source at both codes, and the VDD current at code 127. |
| network | network_run.spice | ac runs of the output network in the board's arrangement (leads, bond wire, load, die ground) with no array. Z at f0, Ze at 2f0, H, and the DC resistance from VDDPA. |
| wake | wake_run.spice | The core with the carrier parked, BIAS_EN and PRECHARGE as the logic drives them. Final VCAS, the precharge and ladder time constants, the pull-down, and both supplies' sleep currents. |
| cells | cells_run.spice | A copy of array cells 0, 31 and 32 (weights 4, 2 and 1) with their own wiring, on each side, selected and not selected. A selected cell is driven by its own pre-driver from the driver run's CARP or CARN; a cell not selected has its pre-driver in the alignment run and its gate at ground in the grid. Beside them the drain buses' capacitance and the MIM, from the netlist. The drains follow mean - V cos(wt + a) + V2 cos(2wt + 2a), with the trough where the selected weight-4 cell's current peaks, on a grid of 11 swings up to 1.5 VDDPA, 5 even-mode terms up to 0.8 VDDPA and 2 mean drops (110 transients of two periods at 4 ps steps, the second one measured). One more run at the smallest swing, with every pre-driver, finds the alignment a and the pre-drivers' supply currents. |
| array DC | array_dc_run.spice | Each of the 66 cells' DC current, one at a time, at the drains' VDDPA. |

The idle array is the buses and the MIM plus 31 weight-4 cells and one each of weights 2 and 1, not selected. A selected cell adds its difference from not selected.

At a mismatch seed every run draws its own devices. The curves come from the single cells, and the scale factors compare each array cell with the single cell of its weight and side, both measured in the run that uses them.

The model, evm and agree benches need the same table at the same corner. The first run to reach a corner and seed characterises, and leaves the table under build/characterised, keyed by a hash of the header, the netlist (less its comment lines), the corner, the seed, the supplies and every file of model/ and cells/ and benches/measure.py. A run that finds the key's lock held waits, then copies the table and writes which run folder made it into characterisation.txt. A run that finds no table once it holds the lock characterises itself. The agree bench runs its transistors first, so it copies the table that the model bench at tt has made meanwhile.

## Table

Key and value lines, then a line starting with `code`, then 128 rows of code, amplitude (V), phase (deg), VDDPA current (mA) and VDD current (mA). The keys that the model reads are vcas_v, precharge_tau_ns, wake_tau_ns, sleep_tau_ns, ivdd_sleep_ua and ivddpa_sleep_ua. The others (corner, seed, supplies, carrier delay, network impedances, the range of the cell scale factors, the settling time of the wake run) are for the reader. Code 0 drives nothing. Its phase is that of code 1 and its currents those of the idle core. A table missing a code or one of those constants stops the model at time zero.

## Benches

| bench | what it does |
|---|---|
| model | Characterises at the corner and seed, runs the model in Icarus over every code after its wake, and prints nonmonotonic_codes, min_step_lsb (the smallest step over the average step), inl_lsb (largest distance from the line through codes 0 and 127), and the model's output, step, phase shift, drain efficiency and supply power. |
| agree | At tt. The whole circuit with the extracted array runs codes 16, 64 and 127, one run a code, each taken on the first clock edge with the carrier parked and then run for 30 ns of carrier, and the model is characterised on the same netlist. It prints each code's amplitude and phase from both, gain_error_db and phase_error_deg, the worst of the three codes, and writes the transistor points for the datasheet's plot. |
| evm | 64-QAM at 1 MSym/s through the model in Icarus at 10 samples a symbol, root-raised-cosine shaping of roll-off 0.5 and 16 symbols' span, 1,000 symbols from a named seed, with a static predistortion table made from the model's own table (amplitude inverse and AM-PM pre-rotation), and without one. |

## Limits of the model

- The conductive part of a cell's current is held at the carrier's phase when the drain turns. The cell runs put the drain's trough where the current peaks, and the network turns the drain away from that by up to about 10 degrees over the codes.
- The N side's cells are the P side's copies, driven by CARN. The driver run holds VDD ideal at the die, so the droop of VDD and the bounce of die ground at high codes are not in the carrier's delay.
- The wake is first order, and the VCAS ripple at 2f0 is not modelled.
- The transistors have been run at codes 16, 64 and 127 only. In the CI run of commit 0a9c6a1 at tt the model's output was 0.34, 0.16 and 0.14 dB below the transistors' at those codes, and its phase 1.98 and 1.75 degrees behind at codes 16 and 64 and equal at code 127. The model's phase shift from code 127 to 16 is 2 to 4 degrees smaller than the transistors' at every corner. We have not found what the model misses at the lower codes. The network's transfer H agrees with the transistors' ratio of load to drain voltage within 0.2 degree at all three codes, so the difference lies in the drains.
