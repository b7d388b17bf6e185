# Phase bank

The driver chain carries a bank of 15 equal varactor units on each of the first stage's outputs, S1P and S1N. Each unit is a sky130_fd_pr__cap_var_hvt of W 1 and L 0.48 with its gate on S1 and its n-well (the control plate) driven by its own inverter (nfet 0.5 um, pfet 1 um) from PH[k]. The P and N units of index k switch together, so both paths always carry the same capacitance. The logic drives PH[k] high for k below the phase word (thermometer code, word 0 to 15).

| PH[k] | plate | unit state |
|---|---|---|
| low (word 0, PT_EN low, sleep) | VDD | depletion, low capacitance |
| high | VSS | accumulation, high capacitance |

Word 0 is the bank's low-capacitance state, so PT_EN low adds the least delay. S1 was chosen because a fF there buys about ten times the delay it buys on CARP, and it costs the same switched charge.

The bank was first built of cap_var_lvt units of L 0.46, and the figures below from commits 2ecd3a3 and 9b0225d are theirs. The lvt units crashed ngspice in the pa bench at ss_cold, and the units are now cap_var_hvt of L 0.48 (doc/failures.md). The driver bench on the hvt units (commit d4814b6, schematic with the extracted array) gives:

| figure | tt (L 0.46) | ss_hot | ff_hot |
|---|---|---|---|
| delay range, word 15 less word 0, the smaller line (ps) | 19.90 | 18.34 | 18.47 |
| largest and smallest step (ps) | 1.63, 1.07 | 1.72, 0.79 | 1.50, 1.13 |
| lowest and highest duty cycle at words 0 and 15 (%) | 47.59, 50.28 | 46.03, 49.96 | 48.50, 51.08 |
| lowest VDD switching at every word (V) | 1.45 | 1.45 | 1.45 |

The tt column is from the hvt units at L 0.46, before they were lengthened. The driver bench's probe of one hvt unit of L 0.48 gives 4.69 fF with its plate at VSS and 1.96 fF at VDD at tt (driver bench, commit with this sentence, schematic); until then the probe was still an lvt unit of L 0.46. The CI run's driver rows give every corner on the present circuit.

## Unit capacitance

The driver bench drives one extra unit in each state from the ideal carrier source and takes the charge of one rising edge over VDD, which is the capacitance that S1 sees over its full swing.

| corner | plate at VSS (fF) | plate at VDD (fF) | run |
|---|---|---|---|
| tt | 4.38 | 1.57 | driver, tt, commit 9b0225d |
| ss_cold | 3.67 | 1.44 | driver, ss_cold, commit 2ecd3a3 |
| ss_hot | 3.67 | 1.44 | driver, ss_hot, commit 2ecd3a3 |
| ff_hot | 5.11 | 1.71 | driver, ff_hot, commit 9b0225d |

Commit 9b0225d has the circuit of 2ecd3a3. The kit's model leaves out the n-well's junction to the substrate, so the plates carry less capacitance than the drawn bank will.

## First stage

With the signed NAND and NOR, whose series devices are equal pairs, the bank stopped the N path at words 8 to 15 at ss_cold and 1.5 V. The stacked pfets of the NOR lose most of their drive at -40 C and 1.5 V, S1N's rising edge falls behind, and the paths drift apart until the third stage's cross-coupled pair holds S3N down. The resized first stage acts as an inverter on each path.

| device | signed (um) | now (um) | why |
|---|---|---|---|
| P path, RFP nfet | 9 | 6 | in series with the sleep nfet, about 4.5 in effect |
| P path, sleep nfet (series) | 9 | 18 | three times the signal nfet, static gate |
| P path, RFP pfet | 20 | 22 | sets CARP's duty cycle against the bank |
| P path, sleep pfet (parallel) | 20 | 1 | holds S1P high in sleep only, less drain capacitance on S1P |
| N path, RFN pfet | 36 | 26 | the narrowest that switches at ss_cold and 1.5 V |
| N path, sleep pfet (series) | 36 | 104 | four times the signal pfet, static gate, so the stack costs little at 1.5 V |
| N path, RFN nfet | 4.5 | 4.5 | |
| N path, sleep nfet (parallel) | 4.5 | 1 | holds S1N low in sleep only |
| cross-coupled pair 1, nfet and pfet | 0.5, 1.5 | 1, 3 | holds the two paths together while the bank slows S1's edges |

Stages 2 to 4 and pairs 2 to 4 are as signed. The bank moves each carrier line's duty cycle by its capacitance times the difference between the first stage's pull-up and pull-down resistance. The pfet is relatively strong at 85 C and weak at -40 C and 1.5 V, so a stronger N-path pfet keeps the chain switching at 1.5 V and a weaker one keeps CARN's duty cycle up at ss_hot. With 24 um the chain failed 8 checks at 1.5 V at ss_cold (commit 3f8e246) and with 25 um one check (commit 6e5595a). With 26 um it switches at 1.5 V, and CARN's duty cycle at word 15 at ss_hot is 46.29%, under the 47% we set (doc/failures.md).

## Driver bench

The driver bench loads the chain with the whole core at code 127 on ideal supplies at the die. One transient holds word 0 for four carrier periods and then raises the word by one every period, and each word changes 120 ps before its period, so that both of the period's carrier edges pass S1 with that word. Delay is the mean of the rising and falling edges' delay from the carrier source to CARP or CARN at VDD/2, and the duty cycle is each line's high time over the carrier period. Words 0 and 15 are read after they have settled (word 15 again two periods after its sweep period), and the sweep's word 15 differs from the settled one by the printed settle_ps. The bench then runs every word again at 1.5 V and at 1.45 V, one period each, with the carrier and the PH lines at that supply, and counts the words at which CARP or CARN fails to cross 20% and 80% of VDD within its period.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CARP delay, words 0, 8, 15 (ps) | 210.91, 221.88, 231.42 | 274.10, 285.55, 294.63 | 275.21, 284.91, 292.73 | 176.90, 186.76, 195.59 |
| CARN delay, words 0, 8, 15 (ps) | 213.33, 224.73, 234.97 | 277.09, 288.99, 298.94 | 278.09, 288.20, 296.53 | 178.57, 188.73, 198.06 |
| CARP duty cycle, words 0, 8, 15 (%) | 50.35, 49.90, 49.41 | 49.36, 49.21, 49.01 | 50.08, 49.32, 48.51 | 51.19, 50.64, 50.10 |
| CARN duty cycle, words 0, 8, 15 (%) | 49.24, 48.45, 47.64 | 48.81, 48.52, 48.09 | 48.84, 47.83, 46.29 | 50.18, 49.42, 48.65 |
| delay range, word 15 less word 0, the smaller line (ps) | 20.51 | 20.53 | 17.53 | 18.70 |
| largest and smallest step between adjacent words (ps) | 1.63, 1.14 | 1.66, 0.74 | 1.53, 0.78 | 1.48, 1.17 |
| sweep against settled at word 15 (ps) | 0.06 | 0.25 | 0.40 | 0.03 |
| lowest VDD switching at every word (V) | 1.45 | 1.5 | 1.45 | 1.45 |
| VDD power of the core at code 127, words 0, 8, 15 (mW) | 48.24, 48.48, 48.79 | 35.75, 35.77, 36.01 | 37.24, 37.23, 37.37 | 61.71, 62.11, 62.73 |
| CPU (s) | 245 | 230 | 235 | 243 |

The ss_cold and ss_hot columns come from commit 2ecd3a3, the others from commit 9b0225d, the same circuit, all on the schematic of the driver, pre-drivers and bias with the extracted array. At ss_cold the chain fails at 1.45 V (21 failed checks).

The rows of our own on these figures are phase_range (18 ps or more at ff_hot), phase_step (1.2 ps or less), carrier_duty_low and carrier_duty_high (47 to 53% at words 0 and 15) and chain_low_vdd (1.5 V or less), at every corner unless named. phase_step misses at every corner and carrier_duty_low misses at ss_hot. With 15 equal units the largest step can be no smaller than the range over 15, which is 1.2 ps for the 18 ps range, and the range at tt and ss_cold is larger than at ff_hot, so the two targets cannot both hold. The steps also spread from 0.74 to 1.66 ps at ss_cold, and we have not yet separated the chain's share of that spread from the sweep's.

The bench costs about 4 CPU-minutes a corner, twice the 2 minutes we aimed at. Most of it is the core's extracted array, simulated at 2 ps steps over 21 carrier periods, and the two low-VDD runs of 18.6 periods each at 4 ps steps.

## Bank power

We define the bank's VDD power at a word as the driver bench's VDD power (core at code 127, tt, one carrier period) at that word, less the same figure with the bank's 30 units removed and their inverters kept. The reference run has the units deleted from an uncommitted copy of the driver of commit 9b0225d.

| word | VDD power (mW) | units removed (mW) | bank (mW) |
|---|---|---|---|
| 0 | 48.241 | 47.868 | 0.37 |
| 8 | 48.477 | 47.867 | 0.61 |
| 15 | 48.790 | 47.828 | 0.96 |

The bank stays within 1 mW at every word, by 0.04 mW at word 15. Each figure is read over the same carrier period in both runs (driver, tt, commit 9b0225d, and the reference run, 203 CPU-s). Without the units the chain's delay is 197.87 ps to CARP and 200.02 ps to CARN, so word 0 adds 13.0 and 13.3 ps. The signed chain gave 201.37 and 207.11 ps in the driver bench of commit 862fc12, whose deck read one settled period in the same way.

## Whole circuit with PT_EN low

The pa bench holds PT_EN low, so the bank sits at word 0. The pa bench itself crashes while loading at tt, ss_cold and ff_hot with the bank in place (doc/failures.md). The tt and ff_hot figures come from an uncommitted copy of the pa deck that runs straight to 840 ns without the breakpoint at 809 ns and cuts the code-16 record from the whole record at 809 ns. The ss_hot figures come from the pa bench. ss_cold has no figure. All runs are on commit 2ecd3a3 with the extracted array, and the signed figures are from the last clean-clone CI run (commit 2ecef2b).

| figure | tt, signed | tt | ss_hot, signed | ss_hot | ff_hot, signed | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| output at code 127 (dBm) | 15.67 | 15.62 | 12.92 | 12.57 | 16.33 | 16.31 | 12 or more |
| drain efficiency (%) | 53.5 | 53.97 | 41.2 | 40.37 | 52.9 | 53.30 | 25 or more |
| phase shift, code 127 to 16 (deg) | 10.6 | 10.01 | 4.5 | 4.75 | 14.9 | 14.45 | 20 or less |
| output step, code 127 over 16 (dB) | 13.2 | 13.19 | 15.9 | 15.66 | 11.7 | 11.70 | 10 to 24 |
| supply power (mW) | 117.18 | 116.00 | 84.8 | 82.06 | 142.9 | 142.17 | 120 or less at tt |
| die VDD over the record (V) | 1.801 | 1.801 | 1.621 | 1.621 | 1.981 | 1.981 | 1.98 or less (out of reach at ff_hot) |
| CPU (s) | | 749 | | 622 | | 874 | |

Every locked row that was run holds. The output at ss_hot falls by 0.35 dB to 12.57 dBm, under the plan's margin of 12.9 dBm. The carrier's duty cycle at word 0 is about 1% lower than the signed chain's, so the two sides' gate on-times overlap less, which also lowers the VDDPA power (67.58 against 68.98 mW at tt) and the phase shift at tt and ff_hot. The sleep_dc bench at ff_hot gives 0.1845 uA for the core with the bank (commit 9b0225d) against 0.184 as signed, so the bank's inverters add well under 0.01 uA in sleep.

With the hvt units of L 0.48 the pa bench runs at every corner. In the clean-clone CI check of commit 753eac0 it gave +15.61, +14.01, +12.53 and +16.30 dBm at tt, ss_cold, ss_hot and ff_hot, phase shifts of 9.9, 4.3, 4.8 and 14.4 degrees, and 115.9 mW at tt, and every locked row held at every corner with PT_EN low. The ss_hot output is 0.39 dB under the signed design's.

## Phase bench

The phase bench takes the bank's delay at the corner from three driver runs (words 0, 8 and 15) and the quadratic through them. In the CI check of commit 753eac0 the bank's range from word 0 to 15 there was 21.2, 22.0, 18.8 and 18.8 ps at tt, ss_cold, ss_hot and ff_hot, against 20.6, 21.2, 18.3 and 18.5 ps from the driver bench's sweep, whose core carries its own wiring estimates and whose words last one carrier period each.
