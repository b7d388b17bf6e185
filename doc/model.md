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

- Cell current at f0, split into the selected cells' own current and a capacitance: I1 = c(V) u exp(j d) + j w C(V) |V| u, with u the direction in which the cell runs put the drain's fundamental, its trough where the weight-4 P cell's current peaks. The own current stays with the carrier, the capacitance turns with the drain. d is zero for the weight-4 cell on the P side, whose current sets u. The N side's cells switch on CARN, about 4 degrees after CARP at tt, and the binary cells on their own pre-drivers, so each weight and side has its own d, its current's phase from the weight-4 P cell's in the alignment run (at tt, N side -4.2, weight 2 +0.6 and -3.7, weight 1 -4.4 and -8.7 degrees on the P and N sides).
- Fundamental: V = -c u exp(j d) Z / (1 + j w C Z), summed over the selected cells, with Z the network's half differential impedance at f0, half the drains' difference per ampere driven into them in antiphase.
- Even mode: the cells' 2f0 current is I0 + Y V2. I0, its value with no even-mode term, comes from the fundamental through the drains' nonlinear capacitance, and Y is the secant admittance to V2. Then V2 = -Ze I0 / (1 + Ze Y), with Ze the network's even-mode impedance per drain at 2f0.
- Mean: each drain sits below VDDPA by the network's DC resistance times a side's DC current.
- Output: the load's voltage is the network's transfer H times the differential drain voltage 2V. Its phase is taken against the carrier source, so the driver chain's delay is in it.
- Carrier delay: the selected pre-drivers load the carrier a little more, so the carrier reaches them 1.4 ps later at code 127 than at code 0 (driver runs at tt). Die VDD also sags at the higher codes, by the leads' resistance times the code's own currents: 0.2 ohm times the VDD current and 0.1 ohm times the VDDPA current, which shares the ground lead (3.3 mV at code 16 and 9.9 mV at code 127 at tt). A driver run at 20 mV below the corner's VDD gives the carrier's delay per volt, 138 ps/V at tt and 196 ps/V at ss_hot. The cell runs use the carrier of code 127 with die VDD at the board's, and each code's phase is advanced by the loading delay that it saves, taken linear in the code, and retarded by its die drop times the delay per volt.
- Phase bank: the varactor bank's word delays the carrier by d(w) from word 0, so the output turns by -360 f0 d(w). The model takes the word as the number of PH lines high, from its own logic, and d(w) from a `bank_delay_ps` line of its table, which the phase bench adds from driver runs at the corner (benches/phase.py). A word above 0 with no such line stops the model.
- Interpolation: every quantity is cubic in the swing and the even-mode term between the grid's points (Hermite curves with secant slopes) and linear in the mean drop. At the whole circuit's own operating points at tt, linear interpolation put the cells' current 2 to 6% low and the drain's phase up to 1 degree off at codes 64 and 127 against cell runs made at those exact points.
- Mismatch: each array cell's contribution is scaled by its DC current over that of the single cell whose curves it takes.

The even-mode term is taken along the half-sine direction. Where the returned term crosses the assumed one more than once, the highest crossing where it falls through is kept, and the swing is the highest crossing of the returned drain's amplitude with the assumed one. The cell runs' swing is the drain's amplitude, whatever its phase, so the solve compares amplitudes and not the part of the drain along u.

The model's wake is first order: VCAS approaches its final value through the precharge path while PRECHARGE is high, through the ladder after it, and falls through the pull-down when BIAS_EN drops. The amplitude is scaled by VCAS over its final value until it settles. In sleep the amplitude is zero and the currents are the sleep currents.

## Block runs

All runs are plain ngspice decks in model/, filled in by characterise.py. Each includes the run's header and netlist, so the unit array is the extracted one whenever sign-off simulates the extraction.

| run | deck | what it gives |
|---|---|---|
| driver | driver_run.spice | The core at code 127, then at code 0, then at code 127 with VDD 20 mV lower, with ideal supplies and the drains at VDDPA, three carrier periods each. The last period of CARP and CARN at code 127, the carrier's delay from the 50 ohm source at both codes, its delay per volt of VDD, and the VDD current at code 127. |
| network | network_run.spice | ac runs of the output network in the board's arrangement (leads, bond wire, load, die ground) with no array. Z at f0, Ze at 2f0, H, the DC resistance from VDDPA, and the drop of die VDD against die ground per ampere of the core's VDD current and of the VDDPA current. |
| wake | wake_run.spice | The core with the carrier parked, BIAS_EN and PRECHARGE as the logic drives them. Final VCAS, the precharge and ladder time constants, the pull-down, and both supplies' sleep currents. |
| cells | cells_run.spice | A copy of array cells 0, 31 and 32 (weights 4, 2 and 1) with their own wiring, on each side, selected and not selected. A selected cell is driven by its own pre-driver from the driver run's CARP or CARN; a cell not selected has its pre-driver in the alignment run and its gate at ground in the grid. Beside them the drain buses' capacitance and the MIM, from the netlist. The drains follow mean - V cos(wt + a) + V2 cos(2wt + 2a), with the trough where the selected weight-4 cell's current peaks, on a grid of 11 swings up to 1.5 VDDPA, 5 even-mode terms up to 0.8 VDDPA and 2 mean drops (110 transients of two periods at 4 ps steps, the second one measured). One more run at the smallest swing, with every pre-driver, finds the alignment a and the pre-drivers' supply currents. |
| array DC | array_dc_run.spice | Each of the 66 cells' DC current, one at a time, at the drains' VDDPA. |

The idle array is the buses and the MIM plus 31 weight-4 cells and one each of weights 2 and 1, not selected. A selected cell adds its difference from not selected.

At a mismatch seed every run draws its own devices. The curves come from the single cells, and the scale factors compare each array cell with the single cell of its weight and side, both measured in the run that uses them.

The model, evm and agree benches need the same table at the same corner. The first run to reach a corner and seed characterises, and leaves the table under build/characterised, keyed by a hash of the header, the netlist (less its comment lines), the corner, the seed, the supplies and every file of model/ and cells/ and benches/measure.py. A run that finds the key's lock held waits, then copies the table and writes which run folder made it into characterisation.txt. A run that finds no table once it holds the lock characterises itself. The agree bench runs its transistors first, so it copies the table that the model bench at tt has made meanwhile.

## Table

Key and value lines, then a line starting with `code`, then 128 rows of code, amplitude (V), phase (deg), VDDPA current (mA) and VDD current (mA). The keys that the model reads are vcas_v, precharge_tau_ns, wake_tau_ns, sleep_tau_ns, ivdd_sleep_ua and ivddpa_sleep_ua. The others (corner, seed, supplies, carrier delay and its delay per volt of VDD, network impedances, the range of the cell scale factors, the settling time of the wake run) are for the reader. Code 0 drives nothing. Its phase is that of code 1 and its currents those of the idle core. A table missing a code or one of those constants stops the model at time zero.

## Benches

| bench | what it does |
|---|---|
| model | Characterises at the corner and seed, runs the model in Icarus over every code after its wake, and prints nonmonotonic_codes, min_step_lsb (the smallest step over the average step), inl_lsb (largest distance from the line through codes 0 and 127), and the model's output, step, phase shift, drain efficiency and supply power. |
| agree | At tt in CI. The whole circuit with the extracted array runs codes 16, 64 and 127, one run a code, each taken on the first clock edge with the carrier parked and then run for 30 ns of carrier, and the model is characterised on the same netlist. It prints each code's amplitude and phase from both, gain_error_db and phase_error_deg, the worst of the three codes, and writes the transistor points for the datasheet's plot and agree_codes.txt. AGREE_CODES (or --codes) sets other codes. The deck's supplies are replaced by the corner's, so it runs at any corner. |
| agree-corners | `make agree-corners`: the agree bench at codes 16, 32, 64 and 127 at tt, ss_cold, ss_hot and ff_hot, three corners at a time, and build/agree_corners/table.md with every code's figures, each corner's phase shift and the worst errors. |
| phase | At each corner: the bank's delay from driver runs at words 0, 8 and 15 (the core at code 127 on ideal supplies, three carrier periods each), the sixteen words' delay from the quadratic through them, the 32 entries that bring every code from 16 to 127 nearest code 127's phase (found entry by entry from 31 down, with each candidate word of entry 31 as the reference), and the model over every code with the table loaded and PT_EN high. At tt and ff_hot it then runs the whole circuit at codes 16, 64 and 127 with the table preloaded into the logic and PT_EN high, bends the model's curve by the errors it finds at codes 16 and 64 (linear in the code, none at 127), chooses the words again with entry 31's word kept, and reruns the codes whose word moved. It prints residual_deg (transistors) and model_residual_deg (the model with the last table, on the bent curve where there are transistor points), and the EVM of 64-QAM with the table on and the amplitude inverse alone beside that of the full predistortion with the table off. |
| evm | 64-QAM at 1 MSym/s through the model in Icarus at 10 samples a symbol, root-raised-cosine shaping of roll-off 0.5 and 16 symbols' span, 1,000 symbols from a named seed, with a static predistortion table made from the model's own table (amplitude inverse and AM-PM pre-rotation), and without one. |

## Limits of the model

- The drain is a fundamental and an even-mode 2f0 term, the same on both sides. The whole circuit's drains also carry 3f0 and a few percent of P and N asymmetry, and its even-mode term turns up to 36 degrees off the half-sine direction at code 32 (tt). These move the cells' current at f0 by 1 to 4%. The array's capacitance nearly tunes out the network's reactance, so that 1 + j w C Z is small, and a 2% error in the current turns the drain by about 1.5 degrees. This is what is left of the phase error at codes 64 and 127 (section Agreement at every corner).
- The off cells' loss at large swings, where their cascodes conduct near the trough, is held at the carrier's phase with the selected cells' current, although it turns with the drain. Taking it as an admittance made the agreement worse at code 127 (attempt 3 below).
- At ss_hot the whole circuit's drains carry an even-mode 2f0 term of 0.14 to 0.26 V at every code (0.14 V at code 16), where the model's is below 0.001 V up to code 64. Its source was not found. The core's 2f0 supply current through die ground and the VCAS ripple are candidates, and neither is in the cell runs.
- The die drop is taken at DC. The whole circuit's die VDD also ripples by 3 to 12 mV peak to peak at tt from code 16 to 127, and the carrier's delay is not taken against it.
- The wake is first order, and the VCAS ripple at 2f0 is not modelled. The cell runs' VCAS carries 12 cells, not 66, so its 2f0 ripple is far smaller than the whole circuit's (20 mV at code 127 at tt). Cell runs driven by the whole circuit's own drain and carrier waveforms still reproduce its drains within 0.2 degree and 0.1 dB at codes 16 to 127 at tt, so that ripple does not move the f0 current much.
- The transistors are themselves a reference of limited precision. The agree deck's time step (trtol=1) holds the output within 1 degree of a 2 ps fixed-step run.

## Agreement at every corner

`make agree-corners` compares the model with the whole circuit (extracted array, other blocks on their schematics) at codes 16, 32, 64 and 127 at the four corners of the specification. The aim is 1 degree and 0.2 dB at every code and corner, so that the model can choose the phase-compensation words. The last model bench of CI gave a phase shift from code 127 to 16 of 8.62, 2.89, 0.12 and 11.22 degrees at tt, ss_cold, ss_hot and ff_hot, against 10.6, 4.4, 4.5 and 14.9 from the pa bench on transistors.

### Where the degrees were lost

We saved CARP, CARN, a selected cell's gate, the drains and the load of the whole circuit at tt and took each one's phase against the carrier source (agree bench at tt, started at commit bb48931, whose deck is the same as be7a1e4's at tt). Against the model's own block runs (the agree run's characterisation, model of commit ab4383b), and with the cell copies driven by the whole circuit's own waveforms, the losses split as follows.

| part | code 16 | code 32 | code 64 | code 127 |
|---|---|---|---|---|
| whole circuit: load phase (deg) | -126.68 | -127.97 | -131.36 | -137.28 |
| model of ab4383b: load phase (deg) | -128.69 | -129.89 | -133.66 | -137.31 |
| CARP, model minus transistors, die VDD ideal (deg) | +0.21 | +0.39 | +0.71 | +1.15 |
| CARP, model minus transistors, with the die drop (deg) | -0.19 | -0.16 | -0.11 | -0.05 |
| drain, cell copies on the transistors' own waveforms, model's Z (deg) | -1.23 | | | -1.27 |
| the same with Z from half the drains' difference (deg) | +0.23 | +0.17 | +0.18 | +0.19 |

- The network run took Z as one drain against die ground. The load's current returns through die ground and lifts both drains alike against it, which turned Z by 1.46 degrees at tt (59.12 against 60.58 degrees) and shortened it by 0.4%. A scratch copy of the agree deck at code 16 that saved the network's inductor currents gave 60.55 degrees for the whole circuit's own ratio of drain difference to drain current (run by hand without signoff's start-up file, so its figures are not exactly the bench's). H was already taken from the drains' difference, which is why it agreed.
- The N side's cells and the binary cells switch a few degrees apart from the weight-4 P cell that sets u. Split along u, that lag read as a capacitance of I sin(d) / (w |V|), which grows as the swing falls and was interpolated linearly between grid points. It made the phase at low codes jump from one code to the next, by 2.6 degrees between codes 15 and 16 and 1.85 between 17 and 18 at ss_hot, and bent the phase at code 16.
- The carrier's delay grows with the code faster than the pre-drivers' loading alone, because die VDD sags by the leads' resistance (1.797 V at code 16 and 1.790 V at code 127 at tt). The selected gate's own phase is not a good measure of this. Its fundamental moves with the gate's high level as well as its timing, and cell runs with the model's pre-drivers at ideal VDD, once CARP was aligned, reproduced the drains within 0.2 degree.
- Evaluated at the whole circuit's own swing, even-mode term and mean, the cubic grid gives the drain 1.6 degrees late at code 32 and 2.3 at code 64 at tt, while cell runs at that same operating point with the drains as ideal tones predict it within 0.2 degree. The rest lies in how the model finds its operating point, which is the first limit above.

### Attempts

The transistor figures are the same for every attempt: the agree bench's whole-circuit runs at codes 16, 32, 64 and 127 (extracted array), tt started at commit bb48931 and the other corners at be7a1e4, since that commit's deck takes the corner's supplies. The model's side of each attempt is the agree bench's characterisation and model run against those records (`benches/agree.py --records`), each corner at the commit named. Errors are the model minus the transistors, gain in dB and phase in degrees, at codes 16, 32, 64 and 127.

| run | tt | ss_cold | ss_hot | ff_hot | worst | phase shift 127 to 16, model (transistors 10.60, 4.40, 4.48, 14.98) |
|---|---|---|---|---|---|---|
| before, model of ab4383b, in the same agree runs | -0.37, -0.25, -0.21, -0.16 dB; -2.01, -1.91, -2.30, -0.03 deg | -0.33, -0.26, -0.24, -0.10; +0.48, +0.77, +0.17, +1.99 | -0.50, -0.30, -0.17, -0.27; -2.73, +0.24, +0.40, +1.62 | -0.20, -0.23, -0.23, -0.31; -2.44, -3.09, -3.07, +1.33 | 0.50 dB, 3.09 deg | 8.62, 2.89, 0.12, 11.22 |
| attempt 1, commit a845ccc | +0.02, +0.14, +0.18, +0.06; -0.00, -0.15, -1.00, +1.27 | +0.14, +0.20, +0.16, +0.30; +1.53, +1.77, +0.86, +2.66 | +0.14, +0.21, +0.29, +0.19; +0.95, +1.48, +1.14, +2.29 | +0.10, +0.07, -0.01, -0.17; +0.42, -0.27, -1.61, +3.52 | 0.30 dB, 3.52 deg | 9.32, 3.27, 3.13, 11.88 |
| attempt 2, commit 21a74a6 | +0.02, +0.14, +0.18, +0.06; -0.40, -0.70, -1.83, +0.07 | +0.14, +0.20, +0.16, +0.30; +0.87, +0.86, -0.52, +0.48 | +0.14, +0.21, +0.29, +0.19; +0.52, +0.90, +0.27, +0.91 | +0.10, +0.07, -0.01, -0.17; +0.17, -0.62, -2.13, +2.81 | 0.30 dB, 2.81 deg | 10.13, 4.79, 4.08, 12.34 |
| attempt 3, patch on 21a74a6, solved again on attempt 2's block runs, not kept | +0.02, +0.15, +0.17, +0.04; -0.40, -0.66, -1.42, +0.83 | +0.14, +0.20, +0.16, +0.29; +0.88, +0.87, -0.43, +1.13 | +0.14, +0.21, +0.29, +0.18; +0.53, +0.91, +0.39, +2.04 | +0.11, +0.07, -0.01, -0.18; +0.14, -0.83, -1.69, +3.14 | 0.29 dB, 3.14 deg | 9.37, 4.16, 2.96, 11.98 |
| attempt 4, commit 2c68bd7, `make agree-corners` | +0.02, +0.14, +0.13, -0.09; -0.40, -0.72, -1.98, -0.07 | +0.13, +0.18, +0.09, +0.07; +0.87, +0.82, -0.61, +0.19 | +0.13, +0.19, +0.21, +0.04; +0.50, +0.84, +0.09, +0.61 | +0.10, +0.07, -0.03, -0.19; +0.15, -0.65, -2.18, +2.80 | 0.21 dB, 2.80 deg | 10.27, 5.08, 4.36, 12.34 |

- Attempt 1: Z from half the drains' difference in the network run, each weight's and side's own phase d in the cell current, and cubic interpolation. It costs no simulation. The gain error fell from up to 0.50 dB to 0.30 dB. At ss_hot the step between codes 15 and 16 fell to 0.7 degree and that between 17 and 18 to 0.3. What is left from code to code is the binary cells' own phase: odd codes, with the weight-1 cell, sit about 0.5 degree below even ones at ss_hot, and codes 1 to 3, which select binary cells only, spread over 7 degrees. No transistor run has checked an odd code. At the slow corners the model came out early, because the Z error had hidden an early carrier there.
- Attempt 2: attempt 1 and the carrier's delay per volt of die VDD, with the die drop of each code. At tt CARP is then within 0.2 degree of the transistors' at all four codes. ss_cold and ss_hot are within 1 degree at every code. tt misses at code 64 (-1.83) and ff_hot at codes 64 and 127 (-2.13 and +2.81).
- Attempt 3: attempt 2 with the idle array's in-phase current taken as a conductance that turns with the drain instead of a current held at the carrier. It is what the off cells do, but it moved code 127 early by 0.3 to 1.1 degrees at every corner and made the agreement worse, so it is not kept.
- Attempt 4: attempt 2 with the swing found as the drain's amplitude. The solve had taken the part of the drain along u, which is shorter by the cosine of the drain's turn (up to 14 degrees at code 127), while the cell runs' swing is the whole amplitude. The gain error fell to 0.21 dB at worst, and the phase moved by 0.3 degree or less except at code 127 at the slow corners, which came 0.3 degree closer.

Attempts 2 and 4 are kept, with the interpolation's corners gathered at once (commit d20494a, the same table to its last digit). They add a third driver transient (2.3 s) and a slower solve (10 s, 19 s in all at tt) to a characterisation of about 139 s at tt, 9% more CPU.

`make agree-corners` was started at commit d20494a, which its table names, and its characterisations ran after commit 2c68bd7 was made, so its model is attempt 4's. Its transistor figures equal the recorded runs' to the last digit, and its model figures equal attempt 4's solved on attempt 2's block runs. It took 40.7 minutes on three cores and 74.8 CPU-minutes in all (16 whole-circuit runs, four characterisations and the layout). Its table, extracted array, other blocks on their schematics:

| corner | code | transistors (V, deg) | model (V, deg) | gain error (dB) | phase error (deg) |
|---|---|---|---|---|---|
| tt | 16 | 0.4203, -126.68 | 0.4214, -127.08 | +0.024 | -0.40 |
| tt | 32 | 0.8004, -127.97 | 0.8133, -128.69 | +0.139 | -0.72 |
| tt | 64 | 1.3969, -131.36 | 1.4187, -133.34 | +0.135 | -1.98 |
| tt | 127 | 1.9214, -137.28 | 1.9018, -137.35 | -0.089 | -0.07 |
| ss_cold | 16 | 0.2736, 128.62 | 0.2777, 129.49 | +0.131 | +0.87 |
| ss_cold | 32 | 0.5320, 128.36 | 0.5431, 129.18 | +0.179 | +0.82 |
| ss_cold | 64 | 0.9928, 127.42 | 1.0030, 126.81 | +0.088 | -0.61 |
| ss_cold | 127 | 1.6388, 124.22 | 1.6516, 124.41 | +0.067 | +0.19 |
| ss_hot | 16 | 0.2247, 120.55 | 0.2280, 121.04 | +0.128 | +0.50 |
| ss_hot | 32 | 0.4360, 119.56 | 0.4459, 120.40 | +0.195 | +0.84 |
| ss_hot | 64 | 0.8129, 118.44 | 0.8330, 118.53 | +0.212 | +0.09 |
| ss_hot | 127 | 1.4001, 116.07 | 1.4061, 116.69 | +0.037 | +0.61 |
| ff_hot | 16 | 0.5395, -65.24 | 0.5458, -65.08 | +0.101 | +0.15 |
| ff_hot | 32 | 0.9964, -67.33 | 1.0042, -67.98 | +0.067 | -0.65 |
| ff_hot | 64 | 1.6129, -75.62 | 1.6077, -77.80 | -0.028 | -2.18 |
| ff_hot | 127 | 2.0738, -80.22 | 2.0285, -77.42 | -0.192 | +2.80 |

| corner | phase shift, code 127 to 16, transistors (deg) | model (deg) |
|---|---|---|
| tt | 10.60 | 10.27 |
| ss_cold | 4.40 | 5.08 |
| ss_hot | 4.48 | 4.36 |
| ff_hot | 14.98 | 12.34 |

Worst over the codes and corners: 0.212 dB (ss_hot, code 64) and 2.80 degrees (ff_hot, code 127).

The target of 1 degree is out of reach with this model after four recorded attempts. The best figures are attempt 4's: within 0.2 dB at every code and corner but ss_hot's code 64 (0.212 dB), within 1 degree at ss_cold and ss_hot, and 1.98 degrees at tt (code 64), 2.80 at ff_hot (code 127). What is left comes from the drain waveform that the grid assumes, a fundamental and an even-mode term without 3f0 or asymmetry, which a finer grid would not remove. The phase bench will therefore correct its compensation words from transistor points at codes 16 and 64 at each corner, and use the model only between them.
