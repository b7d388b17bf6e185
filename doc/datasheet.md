# COIRA datasheet

COIRA is a 7-bit digital polar power-amplifier driver for the 2.4 GHz transmitter of a duty-cycled sensor chip, on SKY130. A phase-modulated square-wave carrier drives a differential chain of tapered inverters. A 7-bit amplitude code, registered on a 20 MHz clock, selects how many of 127 unit currents switch that carrier into an on-die transformer network: 31 thermometer cells of weight 4 for the five MSBs and binary cells of weight 2 and 1 for the two LSBs. Each cell is a current-mode (inverse) class-D switch, an nfet_01v8 under a g5v0d10v5 cascode, so each drain forms a half sine near pi times the drain supply. COIRA delivers +12 dBm or more into 50 ohm at every corner and wakes from sleep in under 1 us.

```
RFP, RFN ──► driver chain ──► CARP, CARN ──► 33 AND pre-drivers ──► 33 unit cells ──► DRAINP, DRAINN ──► output network ──► 50 ohm
(50 ohm, 30 ps edges)                              ▲ T0..T30, B0, B1           ▲ VCAS          (on die)      ▲ VDDPA through feed L
CODE[6:0], EN, CLK 20 MHz ──► decoder and wake sequencer ─┘      BIAS_EN, PRECHARGE ──► bias ladder
```

## Pins

| pin | direction | function |
|---|---|---|
| RFP, RFN | in | Differential carrier, 0 to VDD, from 50 ohm with 30 ps edges |
| CODE[6:0] | in | Amplitude code, registered on the rising edge of CLK |
| CLK | in | 20 MHz amplitude clock |
| EN | in | Wake when high, sleep when low |
| RST_N | in | Reset, active low. Also clears the phase table |
| PT_EN | in | Phase compensation on when high, registered on CLK |
| PT_DATA | in | Phase table data, one bit a clock |
| PT_SHIFT | in | Shifts PT_DATA into the phase table on each rising CLK edge while EN is high |
| READY | out | High once the bias has settled and codes pass |
| OUT | out | Output pad of the on-die network, to the 50 ohm load through a bond wire |
| VDD | supply | Drivers, bias and logic |
| VDDPA | supply | Drain supply, to the network's centre tap |
| VSS | supply | Die ground |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDDPA | 1.425 | 1.5 | 1.575 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | | 2.44 | | GHz |
| amplitude clock | | 20 | | MHz |
| load, through the on-die network and a bond wire of about 1 nH | | 50 | | ohm |
| package leads of each supply and of die ground | 0.25 | 0.5 | 0.75 | nH |

Each corner of the sign-off pairs the process with its supplies and temperature: tt (1.8 V, 1.5 V, 27 C), ss_cold and ss_hot (1.62 V, 1.425 V, -40 and 85 C, slow resistors and capacitors), and ff_hot (1.98 V, 1.575 V, 85 C, fast resistors and capacitors).

## Sequences

- Wake. EN rises and opens the logic's clock gate. Two flops synchronise EN, then BIAS_EN connects the bias ladder and PRECHARGE pulls VCAS through a low-resistance path for four clocks. READY rises 12 clocks after BIAS_EN, 0.71 us after EN at 20 MHz (the pa bench's timeline, logic in d_cosim), and codes are held at zero until then. VCAS is within 1% of its final value 0.158 to 0.196 us after EN (wake bench, transistors, extracted array, CI run of commit 2ecef2b), well before READY. These times are for EN rising just before a rising CLK edge: the wake and pa benches raise it 10 ns before their first. EN passes the clock gate's latch, which is transparent only while CLK is low, and then the two flops, so the wake starts on the first rising CLK edge after EN, and EN's synchroniser adds up to one clock period (50 ns at 20 MHz) to each of these times. Time the first code from READY, not from EN. The ladder and precharge headers turn on over about 20 ns, so that the VDD lead current does not step.
- Transmit. Each code is registered on CLK, decoded to T0..T30, B0 and B1, and gates the carrier in the pre-drivers. The output follows the code from the clock edge that registers it.
- Sleep. When EN falls, every code line, BIAS_EN and READY clear and SLEEP rises at once, with no clock edge needed, so CLK and the carrier may stop with EN. The carrier is parked, the ladder is disconnected from VDD and VCAS is pulled to ground. No flop toggles in sleep. As SLEEP rises, an on-die soft-stop load takes over the core's supply current and lets it die away over about 40 ns, so that the package leads' current is not cut faster than their L/R.
- The carrier must run whenever EN is high and a code is set. A carrier stopped high at code 127 puts 92.7 mA of DC into one drain bus at ff_hot, which the drawn buses carry within the kit's DC ratings, the most used part at 92.7% (`make carrier-stuck` at commit 9d6bc19, transistors, extracted array).

## Results

Every figure below comes from `signoff run signoff/coira.toml` in the clean-clone CI check of commit 753eac0. Transistor figures have every analog block on transistors, with the unit array extracted from its layout (capacitance only) and the driver, pre-drivers and bias on their schematics with estimated wire loads. Model figures come from the real-number model, characterised in the same run at the same corner (doc/model.md). Every row is measured with PT_EN low, so the phase bank sits at word 0.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | run |
|---|---|---|---|---|---|---|
| output at code 127 (dBm) | 15.61 | 14.01 | 12.53 | 16.30 | +12 or more | pa bench, transistors, extracted array |
| drain efficiency at code 127 (%) | 54.0 | 48.9 | 40.2 | 53.3 | 25 or more | pa bench, transistors, extracted array |
| efficiency from both supplies at code 127 (%) | 31.4 | 28.8 | 21.9 | 30.0 | | pa bench, transistors, extracted array |
| phase shift, code 127 to 16 (deg) | 9.9 | 4.3 | 4.8 | 14.4 | 20 or less | pa bench, transistors, extracted array |
| step, code 127 over 16 (dB) | 13.2 | 15.4 | 15.6 | 11.7 | 10 to 24 | pa bench, transistors, extracted array |
| supply power at code 127 (mW) | 115.9 | 87.3 | 81.8 | 142.1 | 120 or less at tt | pa bench, transistors, extracted array |
| VCAS within 1%, from EN just before a rising CLK edge; EN's synchroniser adds up to one clock period, 50 ns at 20 MHz (us) | 0.170 | 0.188 | 0.196 | 0.158 | 2 or less | wake bench, transistors, extracted array, EN 10 ns before the first rising CLK edge |
| sleep current, both supplies (uA) | | | | 0.480 | 5 or less at ff_hot | sleep bench, transistors, logic as its synthesized kit cells |
| codes that fail to rise, 20 mismatch seeds | 0 | | | | 0 | model bench, model |
| INL before predistortion (LSB) | 30.6 | 15.2 | 14.6 | 37.9 | 1 or less, stretch, missed | model bench, model |
| EVM, 64-QAM at 1 MSym/s, with predistortion (%) | 0.21 | 0.17 | 0.17 | 0.24 | 4 or less, stretch | evm bench, model |
| EVM without predistortion (%) | 8.9 | 4.9 | 4.9 | 11.6 | | evm bench, model |
| model against transistors, codes 16, 64, 127: gain (dB), phase (deg) | 0.18, 2.13 | | | | 0.5, 3 | agree bench, model and extracted transistors |
| logic: failed checks, unknown outputs after reset | 0, 0 | | | | 0, 0 | logic bench, Icarus |
| logic routed: violations; slack slow, fast (ns) | 0; 0.318, 0.102 | | | | 0; 0 or more | flow bench, stock OpenROAD flow, sky130hd |

The output compresses toward code 127, so the amplitude is far from a straight line in the code (the INL row). A static predistortion table, made from the model's own table at the corner, inverts the amplitude and pre-rotates the AM-PM, and brings the EVM under 0.3% at every corner. The model's phase shift from code 127 to 16 is within 0.9 degree of the transistors' at tt, ss_cold and ss_hot and 2.3 degrees short at ff_hot (12.1 against 14.4 degrees), so a predistortion table made from the model leaves some of the transistors' AM-PM in place at ff_hot.

## Phase compensation

With PT_EN low the output's phase follows the code: code 127 lags code 16 by 9.9 degrees at tt and 14.4 at ff_hot (Results, above). The 65 nm original measured up to 32 degrees of AM-PM at 2.35 GHz without compensation and took most of it out with two stages of differential varactors in each driver chain under analog control (Park, Hu, Wang and Wang, Sections II-B and III). COIRA's mode switches digital varactor units instead, from a table registered with the code. With PT_EN high, the phase table gives each code a 4-bit word, and a bank of 15 varactor units on each first-stage output of the driver chain delays the carrier by the word, by 18.5 ps at ff_hot and up to 21.2 ps at ss_cold at word 15, so that every code leaves the array near code 127's phase. The mode needs no predistortion of the phase, and the amplitude predistortion alone gives an EVM of 0.27 to 0.42% with the table on, against 0.17 to 0.24% for the full predistortion with the table off.

The table is loaded while EN is high:

| step | action |
|---|---|
| 1 | Hold PT_EN low and raise EN. The amplitude clock must run. |
| 2 | Raise PT_SHIFT and present 128 bits on PT_DATA, one on each rising CLK edge: entry 0 first, each word's most significant bit first. Written as 32 hex digits, entry 0 first, the table is sent left to right. |
| 3 | Drop PT_SHIFT and raise PT_EN. Each code then takes its word on the clock edge that registers it. |

Entry i serves codes 4i to 4i+3. Codes with CODE[1] high take the mean of entries i and i+1, rounded half up, and codes 126 and 127 take entry 31. RST_N clears the table, sleep keeps it, and EN falling during a load keeps the bits already shifted (doc/phase_table.md).

The words depend on the corner, so a product loads the table for its process and temperature, for example from a trim at test. The phase bench finds them at each corner from the model's table and the bank's delay from three driver runs. At tt and ff_hot, where the model's phase is 2 to 3 degrees off at code 64 or 127 (doc/model.md), it runs the whole circuit with the model's words, bends the model's curve by the errors at codes 16 and 64, and runs the codes whose word moved again.

| corner | table, entry 0 first | model, worst of codes 16 to 127 (deg) | transistors, worst of codes 16 and 64 (deg) | transistors with the model's words alone (deg) |
|---|---|---|---|---|
| tt | 78887777766666554433222111110000 | 0.86 | 0.91 | 2.08 |
| ss_cold | 03444444433332222111111111100000 | 0.90 | | |
| ss_hot | 03444443333322222211111000000000 | 0.75 | | |
| ff_hot | efeedddcca9876655443332222211111 | 0.88 | 0.74 | 5.63 |

Phase bench, clean-clone CI check of commit 753eac0: model at every corner, whole circuit with the extracted array at tt and ff_hot, each against code 127's phase with the same table. The limit we set is 2 degrees. The whole circuit has been run with the table at codes 16, 64 and 127 only.

![Phase against code with the table off and on](phase.png)

What the mode costs, with PT_EN low unless named:

| cost | figure | run |
|---|---|---|
| output at ss_hot | +12.53 dBm, 0.39 dB below the chain without the bank | pa bench, CI check of commit 753eac0, against the CI run of commit 2ecef2b |
| supply power at code 127, tt | 115.9 mW, 1.3 mW below the chain without the bank, with its first stage resized | the same |
| the bank's own VDD power, tt | 0.37, 0.61 and 0.96 mW at words 0, 8 and 15 | driver bench against the chain with the units removed, lvt units of L 0.46 (doc/phase_bank.md) |
| sleep current, ff_hot | 0.480 uA, of which the table about 0.07 uA and the bank none that the core's figure shows | sleep bench, CI check of commit 753eac0 (doc/phase_table.md) |
| delay added at word 0 | about 13 ps | driver bench, tt (doc/phase_bank.md) |

Two of our targets for the bank are missed. The largest delay step between words is 1.50 to 1.75 ps, against 1.2 ps, which 15 equal units cannot give together with 18 ps of range at ff_hot. CARN's duty cycle at word 15 at ss_hot is 46.0%, against 47 to 53% (driver bench, doc/phase_bank.md), and a narrower first-stage pfet that keeps it there stops the chain at 1.5 V at ss_cold. Both stand as out of reach after three recorded attempts each (doc/phase_step/, doc/carrier_duty/).

## Ratings and stress

Stress figures are maxima over the whole record of each run, wake and carrier start included (pa bench, code 16 then code 127 into 50 ohm, clean-clone CI run of commit 2ecef2b, transistors, extracted array; en_fall bench, EN falling with the carrier running at code 127, same run).

| node, against die ground | tt | ss_cold | ss_hot | ff_hot | rating |
|---|---|---|---|---|---|
| thin-switch drain (V) | 1.195 | 0.874 | 1.121 | 1.480 | 1.98 |
| cascode drain (V) | 4.17 | 3.24 | 2.88 | 4.77 | 10.5 |
| die VDD, pa record (V) | 1.801 | 1.621 | 1.621 | 1.981 | 1.98 |
| die VDD, en_fall record, 0.5 nH leads (V) | 1.802 | 1.632 | 1.631 | 1.982 | 1.98 |
| die VDD, en_fall record, 0.75 nH leads (V) | 1.803 | 1.629 | 1.628 | 1.984 | 1.98 |

At ff_hot the board's VDD is itself 1.98 V, so die VDD sits on the thin-oxide rating whenever the core draws no current. On the pa and en_fall records, the ring after the carrier starts straight into code 127 takes it 1.7 to 3.5 mV over for about a nanosecond (doc/die_vdd.md).

A code step down with the carrier running, which a polar transmitter makes on every falling amplitude sample, is worse, and neither bench makes one: the pa bench steps the code up, from 16 to 127, and the en_fall bench clears it as EN falls, through the soft stop. The pre-drivers of the cells that the step turns off stop drawing within a carrier period. At tt they take 31.16 mW of VDD at code 127 and 3.86 mW at code 16 (`make power-split`, commit e24aeae before the phase bank, transistors, extracted array; doc/power.md). The leads' current cannot fall faster than their L/R, so it charges the die's decoupling, and the soft stop, which takes over the core's current only when SLEEP rises, does not act. A code step down thus lifts die VDD well above the board's VDD. At ff_hot it takes die VDD over the 1.98 V of the die VDD rows at every lead in the operating range, 0.25 to 0.75 nH, and by more than the carrier start does. The table above holds no figure for it.

Die VDD is held to 1.98 V by rows of our own at every corner. The miss at ff_hot stands as out of reach after three attempts and on the pending list.

## Harmonics

The on-die network carries a trap for 3f0, a series 1 nH and 0.47 pF MIM from the secondary to die ground (doc/harmonics.md). It costs 0.02 dB or less of output at every corner and adds about 1.4 degrees of phase shift at ff_hot. The levels at the load come from the pa bench at code 127 into 50 ohm (clean-clone CI run of commit 2ecef2b, transistors, extracted array).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| second harmonic (dBc) | -46.8 | -35.3 | -41.0 | -52.0 |
| third harmonic (dBc) | -58.5 | -39.6 | -38.7 | -39.4 |
| second harmonic at the load (dBm) | -31.1 | -21.0 | -28.1 | -35.7 |
| third harmonic at the load (dBm) | -42.9 | -25.3 | -25.8 | -23.1 |

Against a limit near -41 dBm at 4.88 and 7.32 GHz, a product must add at least 20 dB of rejection at 2f0 (20.0 dB at ss_cold) and 18 dB at 3f0 (17.9 dB at ff_hot) between the pad and the antenna, with margin for load mismatch, whose harmonics were not measured.

## Load mismatch

`make vswr` runs code 127 into a load of VSWR 3:1 at eight phases of its reflection, at ff_hot (highest swing) and ss_cold, with the maxima taken over the whole record (doc/vswr.md, commit 085aa22, transistors, extracted array). Every run settled and none held a component at k f0/8 above -81 dBc.

| figure, worst of eight phases | ff_hot | ss_cold | rating |
|---|---|---|---|
| output into the mismatched load (dBm) | 13.40 to 16.61 | 11.65 to 13.59 | |
| drain (V) | 5.57 | 4.22 | 10.5 (g5v0d10v5 drain) |
| cascode gate to drain (V) | 3.71 | 2.69 | 5.5 (g5v0d10v5 gate) |
| cascode drain to source (V) | 4.43 | 3.54 | 10.5 |
| thin-switch drain (V) | 1.516 | 0.903 | 1.98 |
| die VDD (V) | 1.984 | 1.625 | 1.98 |

No rating of the cells is exceeded at any phase. The output falls below +12 dBm at ss_cold for phases of 225 to 315 degrees, where the load is low and capacitive, so the specification's output holds into 50 ohm only. Die VDD at ff_hot peaks at 1.981 to 1.984 V, against 1.981 V into 50 ohm (pa bench, ff_hot, same design), and stands with the die VDD rows as out of reach (Ratings and stress). The record was taken before the bias ladder's resistance was raised and the driver's third cross-coupled pair halved, which moved the pa bench's output at ff_hot from 16.339 to 16.334 dBm (doc/power.md, trial I).

## Band edges

`make band` runs the pa bench at 2.400, 2.440 and 2.4835 GHz at ss_hot and ff_hot (doc/band.md, commit ba063fb, transistors, extracted array).

| figure | ss_hot 2.400 | ss_hot 2.4835 | ff_hot 2.400 | ff_hot 2.4835 |
|---|---|---|---|---|
| output at code 127 (dBm) | 13.02 | 12.75 | 16.34 | 16.32 |
| drain efficiency (%) | 42.5 | 39.2 | 52.9 | 52.1 |
| efficiency from both supplies (%) | 23.9 | 22.0 | 30.3 | 29.6 |
| phase shift, code 127 to 16 (deg) | 4.0 | 4.9 | 14.1 | 15.1 |

The network is tuned at 2.44 GHz, and the output falls by 0.17 dB toward the upper band edge at ss_hot.

## Changes from the 65 nm original

COIRA carries the segmented current-mode class-D^-1 polar PA of *A Highly Linear Dual-Band Mixed-Mode Polar Power Amplifier in CMOS with An Ultra-Compact Output Network* (Park, Hu, Wang and Wang, Section II) to SKY130 with three changes.

- A single band. The dual-band transformer needs EM models, which this flow does not have, so the network is one band of coupled inductors of Q 12 and kit MIM capacitors, tuned to 140 ohm differential at 2.44 GHz.
- The cascode is a g5v0d10v5 device over an nfet_01v8 switch. Each drain peaks near pi times the drain supply, 4.95 V at 1.575 V, which only the thick-oxide device can stand. The thin switch's drain stays under 1.52 V over every record at ff_hot, into 50 ohm and into VSWR 3:1 (Ratings and stress, below).
- A fixed cap_mim_m3_1 across the drains replaces varactor phase correction in the signed design. Varactor phase compensation in the driver chain comes back as a mode, off unless PT_EN is high (Phase compensation, below).

The fixed MIM (0.40 pF, 14 by 14 um) sets the differential tuning apart from the even-mode resonance at 2f0, which the feed inductance and the primary halves' leakage form with the drains' capacitance to ground. It does not lower AM-PM. At a drain tuned to a real impedance the phase moves by atan(omega R dC) with the swing-dependent part dC of the drain capacitance, whatever fixed capacitance sits beside it. The recorded run `make mim-doubled` shows this: with the MIM doubled and the network retuned to the same 140 ohm, the phase shift from code 127 to code 16 stays at 10.6 degrees on transistors, and the output falls by 0.07 dB. The model predicts the same direction.

| figure, tt | as drawn, transistors | as drawn, model | MIM doubled, transistors | MIM doubled, model |
|---|---|---|---|---|
| output at code 127 (dBm) | 15.67 | 15.53 | 15.60 | 15.48 |
| drain efficiency at code 127 (%) | 53.53 | 51.06 | 52.45 | 49.34 |
| phase shift, code 127 to 16 (deg) | 10.58 | 7.56 | 10.59 | 7.12 |
| step, code 127 over 16 (dB) | 13.19 | 13.39 | 13.22 | 13.58 |

From `make mim-doubled` on commit a2662c4, whose copies also held the reset change to rtl/coira_wake.sv that commit 9f48118 added: pa bench (transistors, extracted array, other blocks on schematics) and model bench at tt on each design, drawn and extracted (doc/mim_doubled.md). The doubled MIM is drawn at 19.86 by 19.86 um, and the network is retuned to 140 ohm with 0.85 pF a drain, which needed both windings scaled by 0.72 and left a loaded Q of 3.4 against 2.5.

## Plots

Each plot's title names its run and whether it comes from the model or the transistors. `make plots` makes them all at tt, each by a committed generator under scripts/plots/ (the layout by layout/plot_layout.py).

![Output amplitude and phase against code](model_table.png)

![Efficiency against output power](efficiency.png)

![Drain and output waveforms at code 127](pa_waveforms.png)

![Wake of VCAS](wake.png)

![64-QAM constellation through the model](constellation.png)

![Unit array layout](layout.png)

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the output noise of this clocked circuit could only be estimated from a .noise run. No noise figure is given here.
