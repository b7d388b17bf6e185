# Die VDD at ff_hot

The thin-oxide devices on VDD are rated 1.98 V, and at ff_hot the board's VDD is 1.98 V as well. Die VDD (v(vdd) - v(vss)) sits below the board's VDD by the leads' IR drop while the core draws current, and it passes the board's VDD whenever the current through the VDD and ground leads falls faster than the leads' L/R (about 5 ns with 0.5 nH leads and 7.5 ns with 0.75 nH) or rings back after a step. The row vdd_die_en_fall of signoff/coira.toml asks for 1.98 V or less over the whole en_fall record with both leads.

Three measures now stand against it:

| measure | file | elements | area |
|---|---|---|---|
| VDD damping | cells/coira_core.spice, VDD DAMPING | 2.2 ohm of res_generic_po in series with 664 pF of nfet_01v8 gate (four times the decoupling) | 86,240 um2 of gate, the resistor 40 by 1.83 um |
| slow bias headers | cells/coira_bias.spice, ENABLE INVERTERS | pull-downs of ENB and PREB of W 0.42 and L 4, so the ladder and precharge headers turn on over about 20 ns | none added |
| soft stop | cells/coira_core.spice, SOFT STOP | a 3 pF MOS store charged to VDD while awake, a transmission gate (W 20) that shares it onto the gate of an nfet load (W 200, L 0.25) as SLEEP rises, and 11.3 kohm of res_high_po that drains the gate over about 40 ns | about 450 um2 of gate and six resistor units of 1.41 by 7 um |

When EN falls, the logic clears the codes and raises SLEEP at once, and the core's current (about 32 mA from VDD, with the 52 mA from VDDPA sharing the ground lead) stops within a few ns. The soft-stop load takes that current over and lets it decay with the load's gate, so the leads never see a fast fall. The store never drives the gate outside the rails, and in sleep the gate rests at VSS.

## Results

All figures are from `signoff sim signoff/coira.toml BENCH --corner ff_hot`, with the array extracted and the driver, pre-drivers and bias on their schematics. The en_fall bench prints the highest die VDD over its whole record. We also read its waveform (en_fall.txt) to place each peak.

| where in the en_fall record | 0.5 nH | 0.75 nH |
|---|---|---|
| whole record (row figure) | 1.9814 V | 1.9832 V |
| carrier start into code 127 (763 to 764 ns) | 1.9814 V | 1.9832 V |
| start of the record (3 to 4 ns) | 1.9809 V | 1.9815 V |
| end of the precharge pulse (312 ns) | 1.9810 V | 1.9812 V |
| EN falling (780 to 795 ns) | 1.9771 V, at the end of the record | 1.9782 V, at the end of the record |

Both columns are commit c552738 (runs u_05 and u_share20_load200).

The row still fails at ff_hot. EN falling comes to within 0.5 mV of 1.98 V (its decay, below), and what is left is the ring after the carrier starts straight into code 127, the same kind of ring at the start of the record (where the logic raises SLEEP and the soft stop switches on), and the end of the precharge pulse. Each is 1 to 3 mV over the rating (1.4 and 3.2 mV at the carrier start) and lasts about a nanosecond.

## Attempts

We made three attempts, each recorded in a note of its own, and the rows vdd_die_en_fall and vdd_die_code_step of signoff/coira.toml name them as out of reach.

| attempt | what | note | highest die VDD at ff_hot after it, 0.5 and 0.75 nH |
|---|---|---|---|
| 1 | 2.2 ohm and 332 pF across die VDD | doc/die_vdd/attempt_1.md | EN falling, 2.060 and 2.075 V |
| 2 | bias headers turned on over 20 ns, damping doubled to 664 pF | doc/die_vdd/attempt_2.md | EN falling, 2.0592 and 2.0738 V; carrier start at 0.75 nH, 1.9832 V |
| 3 | soft stop, share gate W 20 and load W 200 | doc/die_vdd/attempt_3.md | carrier start, 1.9814 and 1.9832 V |

## Side effects

The pa bench at ff_hot (run pa_ff_hot, commit ec6d963, 0.5 nH leads) holds the figures of the design before these attempts, which are the pa runs of the design of commit 8fa5f35 recorded in doc/harmonics.md.

| figure | commit ec6d963 | design of commit 8fa5f35 |
|---|---|---|
| output at code 127 (dBm) | 16.343 | 16.343 |
| drain efficiency (%) | 52.9 | 52.9 |
| phase shift, code 127 to 16 (deg) | 15.2 | 15.2 |
| step, code 127 over 16 (dB) | 11.7 | 11.7 |
| second and third harmonics (dBc) | -50.4, -39.5 | -50.2, -39.5 |
| supply power at code 127 (mW) | 143.9 | |
| VDD ripple at the die, settled (mV) | 14.4 | |
| highest die VDD over the record (V) | 1.981 | |

The pa bench's highest die VDD (row vdd_die_code_step) still misses 1.98 V by 1 mV.

The longer bias ladder and the halved cross-coupled pair 3 of commit cfce5d1, kept for supply power (doc/power.md, trial I), raise the carrier-start peak of the en_fall bench at ff_hot to 1.9817 V with 0.5 nH leads and 1.9835 V with 0.75 nH, 0.3 mV above the figures of the table. The ladder alone gives 1.9816 and 1.9834 V (trial G). The pa bench at ff_hot still peaks at 1.981 V.

The wake bench at ff_hot (run wake_ff_hot, circuit of commit ec6d963) settles VCAS within 1% in 0.152 us, against 0.137 us in the README's run of commit 0a9c6a1, because the bias headers now turn on over about 20 ns.

The sleep bench at ff_hot (run sleep_ff_hot, commit ec6d963, logic as kit cells) gives 0.394 uA from both supplies (0.388 uA from VDD), as in the README's run of commit 0a9c6a1, so the soft stop's load and store add no measurable leakage.

The pa, wake and sleep runs were made at commit ec6d963, before the share gate grew to W 20 and the load to W 200. The share gate carries no current in either state, and the wider load's off-state leakage grows with its width from a figure too small to show in the sleep current. Neither bench was rerun.

## What is left

- The carrier start and the record's start are rings of a current step up. More damping capacitance would cost another 43,000 um2 of gate for each doubling.
- The end of the precharge pulse cuts about 1 mA at the footer in well under a nanosecond.
- A code step down with the carrier running, which neither bench makes, takes die VDD at ff_hot over the rating by more than the carrier start does; its cause is in the datasheet, section Ratings and stress.
- The soft stop's decay. The en_fall record first ended 15 ns after EN fell, while the load still drew current (die VDD 1.977 V and rising at 795 ns), and missed the top of the decay. With the record run to 835 ns (en_fall at ff_hot, both leads, uncommitted change of commit c6b1f1a that is now the bench), die VDD after EN falls peaks at 1.9802 V at 812.6 ns with 0.5 nH and 1.9805 V at 809.7 ns with 0.75 nH, 0.2 and 0.5 mV over the rating, and is 1.9799 V at 835 ns, so the bench now ends at 820 ns. The record's highest point stays at the carrier start (1.9814 and 1.9832 V).

## Where the rows stand

After three attempts the rows vdd_die_en_fall and vdd_die_code_step stand as out of reach, with their attempts listed in signoff/coira.toml, and stay printed as unmet on the pending list. At ff_hot the board's VDD is the rating itself, so any ring left after a current step up shows as an excess. What is left on the en_fall record is 1.7 to 3.5 mV at the carrier start (1.9817 and 1.9835 V with the ladder and pair of commit cfce5d1), and another halving of it would cost some 43,000 um2 of gate for each doubling of the damping capacitance. The pa bench now takes code 16 with the carrier parked and starts the carrier at 780 ns, and its highest die VDD at ff_hot is still 1.981 V (pa, ff_hot, commit 085aa22's bench).
