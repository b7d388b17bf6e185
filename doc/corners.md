# Crossed corners

The signed-off corners pair the slow process with low supplies and the fast process with high supplies and 85 C. The specification's ranges (VDD 1.62 to 1.98 V, VDDPA 1.425 to 1.575 V, -40 to 85 C) also allow the crossings below. We run the shortest bench of each block once at each of them with `make crossed`, outside CI. The corners are in corners/crossed.toml, which takes its blocks and benches from the sign-off configuration, so the benches are called by name.

| corner | process | VDD (V) | VDDPA (V) | temperature (C) | res and cap |
|---|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.62 | 1.425 | -40 | low |
| ff_hot_lowsupply | ff | 1.62 | 1.425 | 85 | high |
| ff_cold | ff | 1.98 | 1.575 | -40 | low |
| sf | sf | 1.8 | 1.5 | 27 | typical |
| fs | fs | 1.8 | 1.5 | 27 | typical |
| tt_cold | tt | 1.8 | 1.5 | -40 | typical |
| tt_hot | tt | 1.8 | 1.5 | 85 | typical |

No res and cap corner is named for ff_cold, so it takes the one of the signed-off fast corner.

## Results

One run of each bench at each corner from `make crossed` at commit c34e259, with the unit array extracted from its layout and the other blocks on their schematics with estimated wire loads, no mismatch. The seven corners ran side by side, one thread each, and the target took 29 minutes of wall time while other runs shared the eight cores. The limits are the specification's, and the bench column names the block.

| figure | specification | ss_cold_lowrc | ff_hot_lowsupply | ff_cold | sf | fs | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|
| driver: CARP duty cycle (%) |  | 49.42 | 51.47 | 51.10 | 50.43 | 51.87 | 50.43 | 51.79 |
| driver: CARN duty cycle (%) |  | 51.64 | 51.51 | 49.85 | 50.11 | 50.77 | 50.02 | 50.74 |
| driver: CARP delay from the source (ps) |  | 267.1 | 216.0 | 144.2 | 208.4 | 202.0 | 195.0 | 210.7 |
| driver: CARN delay from the source (ps) |  | 273.5 | 220.7 | 147.8 | 213.0 | 207.0 | 199.7 | 215.6 |
| cell: unit current (mA) |  | 0.402 | 0.460 | 0.944 | 0.683 | 0.487 | 0.657 | 0.531 |
| cell: VCAS (V) |  | 1.531 | 1.536 | 1.877 | 1.705 | 1.706 | 1.706 | 1.706 |
| cell: switch drain (V) |  | 0.100 | 0.133 | 0.168 | 0.170 | 0.127 | 0.137 | 0.157 |
| wake: VCAS within 1% (us) | 2 or less | 0.140 | 0.154 | 0.136 | 0.146 | 0.144 | 0.144 | 0.146 |
| network: differential load (ohm) |  | 142.0 | 131.1 | 142.0 | 140.0 | 140.0 | 140.0 | 140.0 |
| network: load phase (deg) |  | 11.9 | -12.1 | 11.9 | 0.0 | 0.0 | 0.0 | 0.0 |
| network: efficiency (%) |  | 83.67 | 83.71 | 83.67 | 83.77 | 83.77 | 83.77 | 83.77 |
| network: loaded Q |  | 2.41 | 2.58 | 2.41 | 2.50 | 2.50 | 2.50 | 2.50 |
| network: even-mode resonance (GHz) |  | 4.893 | 4.861 | 4.893 | 4.878 | 4.878 | 4.877 | 4.880 |
| sleep: both supplies (uA) | 5 or less, at ff_hot | 0.0040 | 0.112 | -0.0002 | -0.0049 | 0.0025 | 0.0023 | 0.026 |
| pa: output at code 127 (dBm) | +12 or more | 14.12 | 14.50 | 16.92 | 15.97 | 15.24 | 16.11 | 15.27 |
| pa: drain efficiency (%) | 25 or more | 51.5 | 47.0 | 57.9 | 54.3 | 52.0 | 57.2 | 50.3 |
| pa: phase shift, code 127 to 16 (deg) | 20 or less | 4.4 | 7.7 | 14.8 | 11.6 | 8.3 | 10.5 | 10.2 |
| pa: supply power (mW) | 120 or less, at tt | 86.3 | 99.8 | 144.4 | 121.3 | 113.1 | 119.0 | 116.7 |
| pa: VDDPA power (mW) |  | 50.1 | 60.0 | 84.9 | 72.8 | 64.2 | 71.3 | 66.9 |
| pa: VDD power (mW) |  | 36.2 | 39.8 | 59.5 | 48.5 | 48.9 | 47.7 | 49.7 |
| pa: output step, code 127 over 16 (dB) | 10 to 24 | 14.90 | 14.58 | 10.18 | 12.20 | 14.33 | 12.52 | 13.67 |
| pa: lowest drain voltage (V) |  | 0.23 | 0.24 | 0.06 | 0.14 | 0.20 | 0.12 | 0.21 |
| pa: even-mode 2f0 amplitude (V) |  | 0.41 | 0.60 | 0.99 | 0.83 | 0.64 | 0.79 | 0.71 |
| pa: VCAS ripple behind the routing, peak to peak (%) |  | 1.01 | 3.36 | 3.55 | 3.50 | 2.50 | 2.70 | 3.28 |
| pa: VDD ripple at the die, peak to peak (mV) |  | 7.9 | 9.7 | 16.1 | 11.9 | 11.7 | 12.6 | 11.2 |
| pa: highest thin-switch drain (V) |  | 0.80 | 1.16 | 1.24 | 1.25 | 1.04 | 1.01 | 1.25 |
| pa: second harmonic at the load (dBc) |  | -34.5 | -48.4 | -52.1 | -46.3 | -47.0 | -44.2 | -47.8 |
| pa: third harmonic at the load (dBc) |  | -17.1 | -34.7 | -20.4 | -29.3 | -28.1 | -28.9 | -32.5 |

## Findings

No block stops working at a crossed corner, and every row that the specification sets at every corner is met. The output is +14.12 dBm or more, the drain efficiency 46.9% or more, the phase shift 14.8 deg or less, the wake 0.154 us or less and the sleep current 0.112 uA or less.

- **Output step at ff_cold, 10.18 dB against at least 10 dB**, the closest margin of any row. The unit current is 0.944 mA at ff_cold, 2.35 times the 0.402 mA of ss_cold_lowrc. We think the cause is the one the earlier runs showed: the cascode runs with a large overdrive (VCAS at 1.88 V), where its current follows the mobility, which rises as the temperature falls, more than the threshold. At code 127 the drains reach 0.057 V, so the output there is held by VDDPA, while the output at code 16 keeps rising with the unit current. The signed-off fast corner is hot, so CI never sees this case, and this corner has not been run with mismatch.
- **Supply power at ff_cold (144.4 mW) and sf (121.3 mW).** The specification sets its 120 mW limit at the typical corner only, so neither is a miss; signoff judges the row at every corner that `--corner` names and reports both as missed. sf runs at the typical supplies and temperature, and its fast nfets raise the unit current (0.683 mA, against 0.488 mA at fs), and with it the drain-supply power.
- **Carrier duty cycle.** With each pull-up matched to its pull-down at ss and -40 C, CARP is high for 49.4 to 51.9% of the period and CARN for 49.9 to 51.6%, against 52.1 to 54.7% and 47.8 to 52.3% before. The chain's delay from the source is 144 to 274 ps.
- **VCAS ripple** behind the drawn routing is 1.0 to 3.5%, above our 1% budget at every crossed corner but ss_cold_lowrc. It is not a row of the specification and already stands as an open item.
- **Third harmonic at ss_cold_lowrc, -17.1 dBc**, the highest of any corner. It is a design check with no row.
- **Network.** Only the capacitor corner moves it: the differential load is 131.1 to 142.0 ohm and its phase moves by 12 deg either way. Temperature does not enter, since the inductors and their resistors are ideal elements in the bench.
- **Sleep.** The sleep currents at ff_cold and sf are negative by up to 4.9 nA. We read them as the bench's numerical error at currents near zero; we have not checked that further.

## Running

`make crossed` calls signoff once for each corner, all corners side by side with one ngspice process each, and then tabulates every figure into build/crossed/table.md. The network bench has no VDD, and signoff refuses to run a bench that never uses {vdd} over corners of different VDD in one call. The target ran every bench at every corner and ended with status 1, because signoff reports the supply-power row as missed at ff_cold and sf (see above); no run failed.

## Earlier runs

The first run of `make crossed` (commit 1b39720, schematic, the network on the board's ground and a driver chain with pfets three times its nfets) found no failing block either. Its closest figures were a step of 10.08 dB at ff_cold and a phase shift of 18.2 deg at tt_cold. The pa bench of the design of commit b4f2b97 (network on the die, extracted array, the same chain) gave 10.24 dB at ff_cold and 10.3 deg at tt_cold; on that design the signed-off ss_cold corner failed, for the cause in the design failure note *Supply and ground resonances at ss_cold*, and the other crossings were not rerun on it.
