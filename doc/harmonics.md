# Harmonics at the load

The drains of a current-mode class-D^-1 stage carry half sines, so the cells' current holds every odd harmonic of the carrier, and the output network alone passes much of the third. The network's 2f0 content at the load comes only from the difference between the two sides, because the even mode does not couple into the secondary. We added a trap for 3f0 to the on-die network and kept it.

## The trap

A series L-C from the secondary to die ground, resonant at 3f0 (7.32 GHz):

| element | value | reason |
|---|---|---|
| ltrap | 1 nH, Q 12 at f0 like the other inductors | 0.5 to 2 nH trade the trap's depth against its load at f0; 1 nH leaves the shunt MIM room to retune without scaling the transformer |
| xtrap | cap_mim_m3_1, 15.22 um a side (0.47 pF) | series resonant with ltrap at 3f0, sized by benches/tune_network.py |
| xshunt | 24.31 um a side, was 29.07 | gives up the 0.5 pF that the trap adds at f0 |
| xseries | 4 of 27.88 um a side, was 4 of 26.82 | retuned for 140 ohm |

The tuner keeps the trap's inductance, sizes its MIM for 3f0 and then solves the match as before. It also prints the load's transfer at 2f0 and 3f0, which the network ac bench now prints too.

## Network alone

The network ac bench drives both drains with equal and opposite currents and gives the load voltage at 2f0 and 3f0 against f0 (ideal inductors, kit MIMs, 0.85 pF a drain). The runs are `signoff sim signoff/coira.toml network` at each corner, on commit 38e49b0 without the trap and on a copy of it with the tuned trap network, whose element values commit 8fa5f35 holds.

| corner | 2f0 without trap (dB) | 2f0 with trap (dB) | 3f0 without trap (dB) | 3f0 with trap (dB) | efficiency without, with (%) |
|---|---|---|---|---|---|
| tt | -9.4 | -9.3 | -9.0 | -40.0 | 83.8, 83.4 |
| ss_cold | -9.2 | -8.9 | -11.9 | -28.1 | 83.7, 83.2 |
| ss_hot | -9.2 | -8.9 | -11.9 | -28.1 | 83.7, 83.2 |
| ff_hot | -9.0 | -9.0 | -6.8 | -23.9 | 83.7, 83.4 |

The MIM corners move the trap off 3f0 (the inductors carry no corner), so its depth falls from 40 dB at tt to 24 dB at ff_hot. At 2f0 the network gives only about 9 dB, so the even mode's symmetry has to hold the second harmonic.

## Whole PA

pa bench, extracted array and the other blocks on their schematics, both with the VDD damping of commit fdd20f4. Without the trap it is commit 38e49b0 (tt, ss_cold, ss_hot and ff_hot). With the trap it is the copy named above, the design of commit 8fa5f35.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| output at code 127 without the trap (dBm) | 15.670 | 14.255 | 12.939 | 16.306 |
| output at code 127 with the trap (dBm) | 15.678 | 14.268 | 12.923 | 16.343 |
| change (dB) | +0.008 | +0.013 | -0.016 | +0.037 |
| drain efficiency without, with (%) | 53.5, 53.6 | 49.9, 49.5 | 41.6, 41.3 | 51.9, 52.9 |
| phase shift, code 127 to 16, without, with (deg) | 10.6, 10.7 | 4.8, 4.5 | 5.0, 4.6 | 13.8, 15.2 |
| step, code 127 over 16, without, with (dB) | 13.2, 13.2 | 15.5, 15.5 | 15.8, 15.9 | 11.6, 11.7 |
| second harmonic without, with (dBc) | -48.9, -46.7 | -36.9, -36.2 | -41.2, -41.5 | -48.1, -50.2 |
| third harmonic without, with (dBc) | -30.8, -58.6 | -25.8, -39.3 | -25.4, -38.6 | -22.0, -39.5 |

The trap costs no more than 0.1 dB of output at any corner, which was the condition for keeping it, and it lowers the third harmonic by 13 to 18 dB at the corners where it was worst. It raises the phase shift from code 127 to 16 at ff_hot by 1.4 deg, which the phase compensation's delay range has to cover.

## Rejection a product must add

The level of each harmonic at the load is the output plus its figure in dBc, from the runs with the trap. Against a limit of -41 dBm (for example a radiated limit near 7.3 GHz), a product must add the rejection below between the pad and the antenna.

| corner | 2f0 at the load (dBm) | 3f0 at the load (dBm) | rejection needed at 2f0 (dB) | rejection needed at 3f0 (dB) |
|---|---|---|---|---|
| tt | -31.0 | -42.9 | 10.0 | none |
| ss_cold | -22.0 | -25.0 | 19.0 | 16.0 |
| ss_hot | -28.6 | -25.7 | 12.4 | 15.3 |
| ff_hot | -33.8 | -23.2 | 7.2 | 17.8 |

The datasheet can state 20 dB at 4.88 GHz and 18 dB at 7.32 GHz, with a margin to be added for the band edges and for load mismatch, neither of which was run. Without the trap, ff_hot needed 35.3 dB at 3f0 (+16.31 dBm at -21.99 dBc).
