# COIRA

COIRA is a 7-bit digital polar power-amplifier driver for the 2.4 GHz transmitter of a duty-cycled wireless sensor chip, on SKY130. A phase-modulated square-wave carrier drives a differential chain of tapered inverters, and a 7-bit amplitude code selects how many cascode unit cells switch that carrier into a transformer load. The five MSBs are thermometer-coded into 31 cells of weight 4 and the two LSBs drive cells of weight 2 and 1. The cells work as current-mode (inverse) class-D switches, so each drain forms a half sine of peak near pi times the drain supply. COIRA delivers +12 dBm or more into 50 ohm and wakes from sleep within 2 us.

```
RFP, RFN ──► driver chain ──► CARP, CARN ──► 33 AND pre-drivers ──► 33 unit cells ──► DRAINP, DRAINN ──► output network ──► 50 ohm
(50 ohm, 30 ps edges)                              ▲ T0..T30, B0, B1           ▲ VCAS          (on die)      ▲ VDDPA through feed L
CODE[6:0], EN, CLK 20 MHz ──► decoder and wake sequencer ─┘      BIAS_EN, PRECHARGE ──► bias ladder
```

![Unit array, drawn by layout/coira_array.py](doc/layout.png)

## Results

All figures below come from `signoff run signoff/coira.toml` as run by `.ci/run` in a fresh clone with an empty HOME at commit 753eac0, whose figures the check of commit a2db5db repeated to the last digit with the driver bench's low-VDD check mended. Every analog block is on transistors, the unit array extracted from its layout (capacitance only, fingers merged) and the other blocks on their schematics with estimated wire loads. The logic runs in d_cosim in the pa, wake, agree, phase and en_fall benches and as its synthesized netlist of kit cells in the sleep bench. signoff labels these rows "met on the schematic", since three blocks have no layout. The locked rows are measured with PT_EN low, so the phase bank sits at word 0. The verdict is SIGNOFF OPEN: every row of the specification is met at its corners and seeds and every planted fault is caught. Of our own rows, the two on die VDD miss at ff_hot by 1 to 3 mV (doc/die_vdd.md), and the phase bank's step between words and CARN's duty cycle at ss_hot miss (doc/phase_step/, doc/carrier_duty/). All four stand as out of reach after three recorded attempts each and are on the pending list. The stretch row inl is missed and printed.

| figure | tt | ss_cold | ss_hot | ff_hot | specification |
|---|---|---|---|---|---|
| output at code 127 (dBm), extracted | 15.61 | 14.01 | 12.53 | 16.30 | +12 or more |
| drain efficiency at code 127 (%), extracted | 54.0 | 48.9 | 40.2 | 53.3 | 25 or more |
| phase shift, code 127 to 16 (deg), extracted | 9.9 | 4.3 | 4.8 | 14.4 | 20 or less |
| supply power at code 127 (mW) | 115.9 | 87.3 | 81.8 | 142.1 | 120 or less, at tt |
| output step, code 127 over code 16 (dB) | 13.2 | 15.4 | 15.6 | 11.7 | 10 to 24 |
| wake, VCAS within 1%, EN just before a rising CLK edge (us) | 0.170 | 0.188 | 0.196 | 0.158 | 2 or less |
| sleep current, both supplies, logic as kit cells (uA) | | | | 0.480 | 5 or less, at ff_hot |
| model: codes that fail to rise, 20 mismatch seeds | 0 in every seed | | | | 0 |
| model against the extracted whole circuit, codes 16, 64 and 127: gain (dB), phase (deg) | 0.18, 2.13 | | | | 0.5, 3 |
| model: INL before predistortion (LSB), stretch | 30.6 | 15.2 | 14.6 | 37.9 | 1 or less (missed) |
| model: EVM of 64-QAM with predistortion (%), stretch | 0.21 | 0.17 | 0.17 | 0.24 | 4 or less |
| logic bench: failed or missing checks; reset test: unknown outputs | 0; 0 | | | | 0; 0 |
| flow: route violations; worst slack at the slow and fast corners (ns) | 0; 0.318, 0.102 | | | | 0; 0 or more |

Rows of our own, from the same run:

| row | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| die VDD over the pa record (V) | 1.801 | 1.621 | 1.621 | 1.981 (out of reach) | 1.98 or less |
| die VDD over the en_fall record, 0.5 and 0.75 nH leads (V) | 1.802, 1.803 | 1.632, 1.629 | 1.630, 1.627 | 1.981, 1.983 (out of reach) | 1.98 or less |
| thin-switch drain over the pa record (V) | 1.195 | 0.893 | 1.127 | 1.479 | 1.98 or less |
| model without mismatch: codes that fail to rise | 0 | | | | 0 |
| core in sleep at DC, both supplies (uA) | 0.0010 | 0.0005 | 0.0049 | 0.185 | 2 or less |
| phase compensation, transistors: worst of codes 16 and 64 against 127 with the table (deg) | 0.91 | | | 0.74 | 2 or less |
| phase compensation, model: worst of codes 16 to 127 against 127 with the table (deg) | 0.86 | 0.90 | 0.75 | 0.88 | 2 or less |
| phase bank: delay at word 15 less word 0 (ps) | 20.6 | 21.2 | 18.3 | 18.5 | 18 or more at ff_hot |
| phase bank: largest step between words (ps) | 1.69 | 1.75 | 1.72 | 1.50 | 1.2 or less (out of reach) |
| carrier duty cycle at words 0 and 15, lowest and highest (%) | 47.5, 50.3 | 48.2, 49.4 | 46.0, 50.0 | 48.5, 51.1 | 47 to 53 (out of reach at ss_hot) |
| lowest VDD at which the chain switches at every word (V) | 1.45 | 1.5 | 1.45 | 1.45 | 1.5 or less |

Design checks from the same run (extracted array, the model's rows from the model bench at each corner without mismatch):

| check | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VDDPA power (mW) | 67.4 | 51.5 | 44.5 | 80.0 |
| VDD power (mW) | 48.5 | 35.8 | 37.3 | 62.1 |
| efficiency from both supplies at code 127 (%) | 31.4 | 28.8 | 21.9 | 30.0 |
| lowest drain voltage (V) | 0.18 | 0.24 | 0.30 | 0.13 |
| highest drain voltage over the record (V) | 4.08 | 3.06 | 2.66 | 4.72 |
| even-mode 2f0 amplitude (V) | 0.72 | 0.28 | 0.11 | 0.94 |
| second harmonic at the load (dBc) | -46.6 | -43.9 | -39.0 | -46.6 |
| third harmonic at the load (dBc) | -55.9 | -37.8 | -36.9 | -39.9 |
| largest component at k f0/8 (dBc) | -87.0 | -82.5 | -83.5 | -79.3 |
| VCAS ripple behind the routing, peak to peak (%) | 2.7 | 1.0 | 1.0 | 4.0 |
| VDD ripple at the die, peak to peak (mV) | 11.4 | 8.1 | 7.3 | 14.2 |
| model: output at code 127 (dBm) | 15.55 | 14.11 | 12.53 | 16.14 |
| model: phase shift, code 127 to 16 (deg) | 10.3 | 5.2 | 4.6 | 12.1 |
| model: step, code 127 over 16 (dB) | 13.1 | 15.3 | 15.4 | 11.4 |
| model: supply power at code 127 (mW) | 114.6 | 87.9 | 82.3 | 140.0 |
| model: EVM without predistortion (%) | 8.9 | 4.9 | 4.9 | 11.6 |
| model: EVM with the phase table on and the amplitude inverse alone (%) | 0.32 | 0.34 | 0.27 | 0.42 |

Over the 20 mismatch seeds the model's smallest step is 0.266 to 0.278 LSB, at the top codes, where the output compresses. The sleep current holds 0.274 uA of the logic with its phase table, averaged over a clock period, of which the table takes about 0.07 (doc/phase_table.md). The flow's setup slack is 11.23 ns at the slow corner and 13.59 ns at the fast one, and its hold slack sets both worst figures.

The plan's margins were +13 dBm at the weakest corner and 11.5 dB of step at ff_hot, and a supply power of 110 mW at tt before anything is added. ss_hot gives +12.53 dBm, 0.39 dB less than before the phase bank, and ff_hot 11.7 dB. The supply power is 115.9 mW, 1.3 mW less than before the bank went in with the resized first stage of the driver chain. Ten trials on the driver chain, the pre-drivers, the bias ladder and the cross-coupled pairs each gave up the output at ss_hot or the phase shift or saved too little, and the kept one (a bias ladder of four times the resistance and the driver's third cross-coupled pair halved) saves 0.54 mW (doc/power.md). With every wire load not yet drawn doubled the supply power is 119.86 mW, inside the specification's 120 (doc/wire_margin.md). 110 mW stands on the pending list. The 3f0 trap of the output network lowers the third harmonic by 13 to 28 dB and adds 1.4 deg of phase shift at ff_hot (doc/harmonics.md). On the pa and en_fall records, the VDD damping and the soft stop hold die VDD to the thin-oxide rating except for 1 to 4 mV at ff_hot, where the board's VDD is itself 1.98 V (doc/die_vdd.md). A code step down with the carrier running, which neither bench makes, lifts die VDD well above the board's VDD, and at ff_hot over the rating at every lead in the operating range (datasheet, Ratings and stress). The VCAS ripple is above our 1% budget. It is a design check, not a row of the specification, and it stands on the pending list.

The drawn unit array has its own sign-off, `signoff run signoff/unit_array.toml` (the same `.ci/run`, commit 2ecef2b), which ends in SIGNOFF PASS: KLayout's DRC deck and Magic's full rules clean, LVS matched by netgen, extraction done, the row array_monotonic met over 20 mismatch seeds at tt (no step that fails to rise), and the planted layout fault caught by LVS. The array measures 295.8 by 81.1 um (23,981 um2).

| record | what it shows | note |
|---|---|---|
| trade map | output at ss_hot against step at ff_hot over load and cell width, extracted | doc/trade.md |
| crossed corners | each block's shortest bench at seven crossings of the specification's ranges, extracted array, `make crossed` at commit c34e259: no block fails and every row holds; the closest is the step at ff_cold, 10.18 dB | doc/corners.md |
| package leads | output, efficiency and phase at tt and ss_hot over leads of 0.25 to 0.75 nH and drain capacitance within 10%, extracted array: +12.70 dBm at worst (ss_hot, 0.25 nH, +10%). The runs started at commit c34e259; the table names 8c07a30, which changes no circuit or bench deck | doc/leads.md |
| unit-cell mismatch | sigma of the weight-4, weight-2 and weight-1 cells' currents over 20 seeds | doc/mismatch.md |
| stuck carrier | DC current per side and the density in every drawn part, `make carrier-stuck` at commit 9d6bc19: 92.7 mA into one side at ff_hot, the most used part at 92.7% of its rating | doc/layout.md |
| supply power by block | VDD power of each block from pa at tt (`make power-split` at commit 5f567e8), and the trials A to J on the chain, the pre-drivers and the bias ladder | doc/power.md |
| wire margin | pa at tt with every undrawn wire load doubled, `make wire-margin` at commit cfce5d1: 119.86 mW, within the specification's 120 | doc/wire_margin.md |
| die VDD | the three attempts at die VDD under the thin-oxide rating at ff_hot, en_fall and pa at ff_hot | doc/die_vdd.md |
| harmonics | the 3f0 trap's trial, the network's transfer at 2f0 and 3f0, and the rejection a product must add | doc/harmonics.md |
| load mismatch | code 127 into VSWR 3:1 at eight phases at ff_hot and ss_cold, `make vswr` at commit 085aa22: no rating broken, no subharmonic, die VDD up to 1.984 V at ff_hot | doc/vswr.md |
| band edges | pa at 2.400, 2.440 and 2.4835 GHz at ss_hot and ff_hot, `make band` at commit ba063fb: +12.75 dBm at worst | doc/band.md |
| sign-off cost | where each bench's CPU goes and the cuts made | doc/signoff_cost.md |
| layout | floorplan, buses, capacitance | doc/layout.md |
| MIM doubled | the tuning MIM doubled and the network retuned to 140 ohm, pa and model at tt, extracted array, `make mim-doubled` at commit a2662c4: the phase shift stays at 10.6 deg on transistors, and the output falls by 0.07 dB | doc/mim_doubled.md |
| model | the real-number model, its block runs and equations, and how far it agrees with the transistors | doc/model.md |
| datasheet | what COIRA does for an IP user, with its plots | doc/datasheet.md |

## Design

We carry the segmented current-mode class-D^-1 polar PA of *A Highly Linear Dual-Band Mixed-Mode Polar Power Amplifier in CMOS with An Ultra-Compact Output Network* (Park, Hu, Wang and Wang, Section II) to SKY130, with three changes:

- A single band, since the dual-band transformer would need EM models.
- Each cell stacks a g5v0d10v5 cascode over an nfet_01v8 switch, since each drain peaks near pi times the drain supply (4.95 V at 1.575 V), which only the thick-oxide device stands.
- A fixed cap_mim_m3_1 across the drains sets the differential tuning apart from the even-mode resonance at 2f0. It does not lower AM-PM, which follows the swing-dependent part of the drain capacitance whatever fixed capacitance sits beside it. Varactor phase correction comes back as a mode of the driver chain, phase compensation, which is off (PT_EN low) unless a user loads its table and enables it.

| block | file | notes |
|---|---|---|
| driver chain | cells/coira_driver.spice | Four tapered stages, back-to-back inverters between the paths after each stage, each pull-up matched to its pull-down at ss and -40 C. In sleep the first stage (NAND on the P path, NOR on the N path, each with its sleep device in series three to four times the signal device) parks the paths in opposite states. The phase bank, 15 cap_var_hvt units on each first-stage output with an inverter on each control plate, delays the carrier by 18.5 ps at ff_hot at word 15, and by 13 ps at word 0 (doc/phase_bank.md). |
| AND pre-driver | cells/coira_predriver.spice | NAND and inverter, one per cell and side, the inverter sized with the cell's gate. Its pfet ratio sets the output at ss_hot against the supply power at tt. |
| unit cells | cells/coira_cell.spice | Switch of 3.375 um and cascode of 9 um per unit weight, the width that the trade map chose (doc/trade.md). |
| unit array | cells/coira_array.spice, layout/coira_array.py | 33 separate cells a side in a common-centroid order, the 0.40 pF MIM across the drains and 5.6 pF of VCAS decoupling along the mirror axis. Drawn by a klayout.db script and rated for 100 mA of stuck carrier a side (doc/layout.md). |
| cascode bias | cells/coira_bias.spice | res_high_po ladder of 28 um units tapped at 0.947 VDD, 1.35 kohm at the tap and 0.11 mW at tt, 74 pF on VCAS, a precharge ladder of the same ratio, and a pull-down that grounds VCAS in sleep. The headers' enable pull-downs are weak, so the ladder and precharge turn on over about 20 ns and do not step the VDD lead current. |
| core | cells/coira_core.spice | The level above, with 166 pF of VDD decoupling in 1 um fingers, the drawn VCAS routing's 0.70 ohm between the bias and the array, a 2.2 ohm and 664 pF snubber across die VDD (86,240 um2 of MOS gate) that damps the decoupling's ring with the leads, and a soft stop: a load from VDD to VSS that takes over the core's current when SLEEP rises and lets it decay over about 40 ns, so that the leads' current is not cut faster than their L/R (doc/die_vdd.md). |
| logic | rtl/coira_logic.sv, rtl/coira_decoder.sv, rtl/coira_wake.sv, rtl/coira_clock_gate.sv, rtl/coira_phase_table.sv | Code registered on the 20 MHz clock, decoded to T0..T30, B0 and B1, the wake sequencer, and the phase table: 32 four-bit words loaded through a shift port, interpolated at CODE[1] and registered to PH0..PH14 with the segment lines (doc/phase_table.md). |
| model | model/coira_pa.sv, model/characterise.py, model/array_solve.py | The real-number SystemVerilog model of the whole IP, logic included, and the block runs and solve that write its per-code table at each corner and seed (doc/model.md). |
| flow | flow/ | The kit's stock OpenROAD flow (sky130hd) on the logic at 20 MHz, with slow and fast corners and a 5% derate. The clock tree is built on the gated clock only, because buffers on the free-running CLK would draw about 19 uA in sleep at ff_hot. |
| output network | benches/network.spice | On the die and returned to die ground: coupled inductors of Q 12 and kit MIM capacitors, 140 ohm differential at 2.44 GHz. The feed, the leakage of the primary halves and the bypass resonate the drains at 4.88 GHz with no package lead in the loop, and a 7 ohm snubber damps the resonance of the bypass with the leads near f0/2. A series trap of 1 nH and a 0.47 pF MIM from the secondary to die ground takes the third harmonic down by 13 to 28 dB (doc/harmonics.md). The output pad reaches the load through an estimated 1 nH bond wire. At tt the network ac bench gives 140.0 ohm, a loaded Q of 2.50 and 83.8% efficiency, with an even-mode resonance at 4.88 GHz (`make network`, commit b4f2b97, before the trap, ideal inductors and kit MIM models). |

Every pfet is 0.18 um long: at 0.15 um the kit's pfet leaks about 40 nA/um at ff and 85 C. The one exception is the soft stop's share pfet (0.15 um), whose source and drain both rest at VSS in sleep, so it carries no channel leakage there.

## Operation

| pin | direction | function |
|---|---|---|
| RFP, RFN | in | Differential carrier, 0 to VDD |
| CODE[6:0] | in | Amplitude code, registered on CLK |
| CLK | in | 20 MHz amplitude clock |
| EN | in | Wake when high, sleep when low |
| RST_N | in | Power-on reset, active low, which also clears the phase table |
| PT_EN | in | Phase compensation on, registered on CLK |
| PT_DATA, PT_SHIFT | in | Phase table load, one bit a rising CLK edge while EN is high and PT_SHIFT is high, entry 0 first, each word's MSB first |
| READY | out | High once VCAS has settled and codes pass |
| DRAINP, DRAINN | out | Drains, to the output network |
| VDD | supply | 1.62 to 1.98 V, drivers, bias and logic |
| VDDPA | supply | 1.425 to 1.575 V, to the network's centre tap |

EN rises and opens the clock gate. Two flops synchronise EN, then BIAS_EN connects the ladder and PRECHARGE is high for four clocks. READY rises 12 clocks after BIAS_EN, and codes are held at zero until then. The wake starts on the first rising CLK edge after EN, so EN's synchroniser adds up to one clock period (50 ns at 20 MHz) to every wake time from EN; the wake figure under Results is for EN 10 ns before a rising edge. When EN falls, the codes, BIAS_EN and READY clear at once and SLEEP rises, with no clock edge needed, so CLK may stop with EN.

The carrier must run whenever EN is high and a code is set. A carrier stuck high at code 127 puts 92.7 mA of DC into one drain bus at ff_hot (`make carrier-stuck` at commit 9d6bc19, extracted array). Every drawn part of the array carries that within the kit's DC figures, the worst at 93% of its rating.

## Verification

The benches are plain ngspice decks that `signoff` runs at each corner with the kit's models. Every whole-circuit bench includes benches/board.spice, which holds the supplies, the core, the output network and the 50 ohm load (benches/board_unloaded.spice without the load, for the mismatched-load bench). Each supply and the core ground reach the die through 0.5 nH and 0.1 ohm (the parameter `lead`), 1 pF from die ground to the board's ground stands for the package (without it the die's potential had no capacitance to the board, and a run stopped with a time step too small), and the output pad reaches the 50 ohm load through an estimated bond wire of 1 nH and 0.15 ohm. The carrier sources and the logic refer to die ground, and drain and VCAS voltages are taken against it. The logic runs in the benches through ngspice's d_cosim with Icarus, with 100 ps edges and 1 kohm of output resistance. Every run simulates the unit array as extracted from its layout, with each thermometer cell's fingers merged back into one device (layout/merge_fingers.py). Output power, efficiency and phase come from `benches/measure.py`, which takes the fundamental over whole carrier periods and accepts a run only once its last two windows agree within 0.05 dB and VCAS moves less than 0.1%. It refuses a record whose last 32 carrier periods hold a component at any multiple of f0/8 above -40 dBc, on the load or across the drains, and prints the largest as subharmonic_dbc. The stress maxima (die VDD, cascode drain, thin-switch drain) are taken over the whole record, wake and carrier start included.

| bench | what it does |
|---|---|
| pa | Wakes with the carrier parked, takes code 16 on the first clock edge, starts the carrier 29 ns before the next edge and runs code 127 for 30 ns after it, and writes each record as it ends. Gear integration. |
| en_fall | Wakes, starts the carrier straight into code 127, and lets EN fall 20 ns later with the carrier running. Prints the highest die VDD over the whole run, at 0.5 and 0.75 nH leads. |
| wake | EN rises at t = 0 with the whole array loading VCAS, no carrier. |
| sleep | EN low, 130 ns, currents over two windows of one clock period after a 30 ns lead-in, as two transients side by side (benches/sleep.py): the core with the carrier running and the logic's sleep levels on the die's rails, and the logic as its synthesized netlist of kit standard cells (Yosys, `make logic-cells`) with the clock running on an ideal supply at the corner's VDD. current_ua is their sum, and logic_ua and core_ua the parts. |
| model | The model's block runs at the corner and seed (doc/model.md), then the SystemVerilog model in Icarus over every code: nonmonotonic_codes, min_step_lsb, inl_lsb, and the model's output, step, phase shift, drain efficiency and supply power. 20 mismatch seeds at tt for the monotonic row, and every corner for inl and monotonic_nominal (tt only, no mismatch). |
| agree | The whole circuit with the extracted array at codes 16, 64 and 127, one run a code (the code on the first clock edge with the carrier parked, then 30 ns of carrier), and the model's table at tt on the same netlist. `make agree-corners` runs it at codes 16, 32, 64 and 127 at every corner (doc/model.md). |
| phase | The phase table at the corner: the bank's delay from driver runs at words 0, 8 and 15, the words that bring every code to code 127's phase in the model, and at tt and ff_hot the whole circuit at codes 16, 64 and 127 with the table preloaded and PT_EN high, in two passes, the second on words corrected from the first (doc/model.md). Prints residual_deg (transistors), model_residual_deg, and the EVM with the table on and the amplitude inverse alone. |
| sleep_dc | The core alone in sleep at DC: operating point with the carrier parked and the logic's outputs forced to their sleep levels, current from both supplies (row sleep_core_dc, and the row that the ladder fault must fail). |
| evm | 64-QAM at 1 MSym/s through the model in Icarus at 10x oversampling, with and without a static predistortion table made from the model's own table, at every corner. |
| logic | The self-checking Icarus testbench around the model (every code decoded and registered, codes held at zero until READY, the wake sequence's timing, EN falling with CLK stopped, EN toggling in the wake, the phase table loaded through its port and read back at every code, PT_EN low giving word 0, reset clearing the table, EN falling during a load, a code and its word changing on the same edge; a check that never ran counts as failed) and the reset test (every output bit X or Z after RST_N asserted before any clock edge, in four cases). |
| flow | The stock OpenROAD flow on the logic, then the routed slack at the slow and fast corners with a 5% derate: route violations and the worst of setup and hold at each corner. |
| cell | DC unit current of one weight-4 cell at the corner (design check). |
| network | ac bench of the output network in the board's arrangement, with 0.85 pF from each drain to die ground in place of the array (design check). |
| driver | Delay from the source and duty cycle of CARP and CARN at every phase word, with the whole core as the load at code 127 and ideal supplies at the die, and every word again at 1.5 and 1.45 V (rows phase_range, phase_step, carrier_duty_low, carrier_duty_high, chain_low_vdd). |
| mismatch | DC current of one cell of each weight with mismatch, over 20 seeds at tt by `make mismatch` (design check). |
| array | DC current of one side of the drawn unit array over the 128 codes, counting steps that do not rise, with the smallest step in LSB (the bench of signoff/unit_array.toml). |
| carrier_stuck | The pa deck at ff_hot with the carrier held high at code 127, DC current of each side and its density in every drawn part (`make carrier-stuck`, outside CI). |
| vswr | Code 127 into a load of VSWR 3:1, the reflection's phase set by `load_phase`: output into the load, settling, the largest k f0/8 component, and drain, cascode, thin-switch drain and die VDD maxima over the whole record (`make vswr`, outside CI). |

The whole `.ci/run` (tests, layout, both sign-off runs with their planted faults) took 48.2 minutes of wall time and 315 CPU-minutes (311.7 user and 3.5 system, from `time`) in a fresh clone with an empty HOME on 8 cores at commit 54b2d97, the last clean-clone check, which changed documents only, 51.4 minutes and 311 CPU-minutes at commit a2db5db, and 49.0 minutes and 314 CPU-minutes at commit 753eac0. Before the phase compensation, at commit 090213f, it took 31.1 minutes and 188 CPU-minutes. `make check` runs the tests and the unit array's sign-off beside the whole circuit's. The rows of coira ended 47.4 minutes after their first run started. signoff started the phase bench at tt and ff_hot last, and its two passes ran for 17 minutes. Both the 30 minutes and the 150 CPU-minutes aimed at are missed, and stand on the pending list (doc/signoff_cost.md). Each bench's runs below are timed from the files of their run folders in the check of commit a2db5db, one run a core and eight or more at a time (the phase bench's whole-circuit runs three at a time within a run), so a run's minutes are its wall time under that load. The pa and en_fall runs, whose decks did not change, took 1.5 and 1.6 times their minutes of the run of commit 090213f, so that load shows in every figure.

| bench | runs in CI | minutes a run | minutes in all | the plan's budget a run |
|---|---|---|---|---|
| pa | 4 | 13.4 to 17.3 | 60.6 | 6 |
| wake | 4 | 3.8 to 3.9 | 15.2 | 1 |
| sleep | 1, two transients side by side | 5.1 | 5.1 | 4 |
| sleep_dc | 4, and 4 under ladder_header_on | 0.2 | 0.8 | |
| model | 24 (20 seeds and 4 corners), and 1 under binary_weight_doubled | 1.4 to 4.0, mean 2.0 | 46.9 | 1.2 |
| agree | 1 | 23.6 | 23.6 | 10 |
| evm | 4, each copying the model bench's table | 0.3 to 1.6 | 4.7 | 1.5 |
| phase | 4: ss_cold and ss_hot in the model, tt and ff_hot with two passes of whole-circuit runs, three at a time | about 1.0; up to 17.2 | 35.6 | 10 on transistors, 2 in the model |
| driver | 4 | 4.4 to 4.8 | 18.6 | |
| en_fall | 8 (4 corners, 2 leads) | 7.6 to 11.4, mean 9.1 | 73.1 | |
| logic, and 2 under decoder_off_by_one and phase_table_previous_code | 3 | 0.1 | 0.1 | 0.1 |
| flow | 1 | 7.5 | 7.5 | 2.1 |
| tests; the unit array's sign-off | 1; 1 | 4.0; wall time beside the rows | | |

The second round of cuts (doc/signoff_cost.md) starts the pa bench's carrier 29 ns before code 127's edge, runs the agreement bench one code a run, lets the evm and agree benches copy the table that the model bench makes at the same corner, and aims the ladder fault at a row that takes an operating point. CI fell from 44.9 to 29.2 minutes and from 206 to 168 CPU-minutes (31.1 and 188 in the second run). The model's 20 seeds and the eight en_fall runs are now the largest parts. The third round shares the model's driver, network and wake runs between the seeds, splits the sleep bench into two transients, and runs the phase bench's whole-circuit codes side by side. `signoff run` does not run the design checks with no row (cell, network, mismatch). The longer records (trade map, leads, crossed corners, mismatch, stuck carrier, VSWR, band, power split, wire margin) are make targets outside CI.

## Tools

The project needs `signoff`, the sign-off tool of this workplace. Only a last line of SIGNOFF PASS is signed off. `signoff/pending` lists every item of our own that is still open, with its reason, and CI prints it after the sign-off runs. Besides it: ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module, Python 3 with numpy and pytest (matplotlib for the trade map and `make plots`, `python3 -m pip install matplotlib`), and the sky130A kit under `$PDK_ROOT`.

Set-up commands:

```
make layout          # the unit array's GDS and its merged extraction
make pa CORNER=tt    # the pa bench at the typical corner
make test            # the tests
make trade           # load and cell width swept, pa at tt, ss_hot and ff_hot, into doc/trade.csv and doc/trade.png
make leads           # pa at tt and ss_hot over leads and drain capacitance, into doc/leads.md
make carrier-stuck   # pa at ff_hot with the carrier stuck high, current density in the drawn parts
make en-fall CORNER=ff_hot   # die VDD when EN falls with the carrier running, 0.5 and 0.75 nH leads
make vswr            # code 127 into a load of VSWR 3:1 at eight phases, ff_hot and ss_cold, into doc/vswr.md
make band            # pa at 2.400, 2.440 and 2.4835 GHz at ss_hot and ff_hot, into doc/band.md
make power-split     # VDD power by block from pa at tt, into doc/power.md
make wire-margin     # pa at tt with every undrawn wire load doubled, into doc/wire_margin.md
make mismatch        # unit-cell mismatch over 20 seeds, rewrites doc/mismatch.md
make crossed         # every block's shortest bench at the crossed corners, outside CI
make layout-png      # doc/layout.png
make model CORNER=ss_hot   # the model's block runs and table at one corner, no mismatch
make agree           # the model against the whole circuit at codes 16, 64 and 127, tt
make mim-doubled     # the tuning MIM doubled and the network retuned, pa and model at tt, into doc/mim_doubled.md
make plots           # the datasheet's plots at tt (pa, wake and evm runs, then the generators)
make logic-cells     # the logic synthesized to kit cells, as SPICE, for the sleep bench
make flow            # the stock OpenROAD flow on the logic, in build/flow
python3 benches/tune_network.py --resistance 140 --drain-cap 0.85p --output build/network_140.spice
```

The tuner solves the network of the network ac bench with numpy. It sizes the shunt and series MIMs for the load, scales both windings only where the MIMs alone cannot reach it, and sets the feed for the even-mode resonance at 4.88 GHz. A variant differs from benches/network.spice only in its `.param` lines.

The test command, which CI runs, is `make check`: the array drawn and extracted and the logic built, then the tests and `signoff run` whole on signoff/unit_array.toml and on signoff/coira.toml side by side, each into its own log under build/check, which is printed when all three have ended, then the list of open items.
