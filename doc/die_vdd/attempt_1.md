# Die VDD, attempt 1: damping of the VDD loop

The 166 pF of VDD decoupling and the supply and ground leads formed a loop near 380 MHz whose only loss was the leads' 0.2 ohm. Without damping, die VDD at ff_hot reached 2.114 V with 0.5 nH leads and 2.147 V with 0.75 nH when EN fell with the carrier running at code 127, 2.055 and 2.063 V after the carrier started straight into code 127, and 2.014 and 2.026 V at 113 ns in the wake (en_fall bench, a copy of commit fdd20f4 with the core of 5f567e8, extracted array). The pa bench at ff_hot reached 2.034 V after the code step from 16 to 127 (commit 5f567e8).

We added a series R-C across die VDD in the core, 2.2 ohm of poly and 332 pF of MOS capacitance (cells/coira_core.spice, section VDD DAMPING). The loop's peak impedance fell to about 2.9 ohm, and the ring of each step died within about two periods.

| record, ff_hot | 0.5 nH | 0.75 nH |
|---|---|---|
| pa bench, whole record (commit 38e49b0) | 1.988 V | |
| en_fall bench, EN falling (commit 38e49b0) | 2.060 V | 2.075 V |

At the other corners the en_fall bench peaked at 1.871 and 1.884 V (tt), 1.678 and 1.690 V (ss_cold) and 1.677 and 1.689 V (ss_hot) with 0.5 and 0.75 nH (commit 8fa5f35).

The attempt left die VDD over the rating at ff_hot. The board's VDD is 1.98 V there, so die VDD rests at the rating whenever the core draws no current, and when EN falls the current that the leads carry has to go into the die's capacitance first. A linear model of the loop puts the overshoot at 1.0 to 1.6 ohm times the interrupted current for a snubber of one to four times the decoupling at its best resistance, against 2.3 ohm undamped, and the core draws about 32 mA from VDD at ff_hot, with the 52 mA from VDDPA sharing the ground lead. Damping alone cannot hold 1.98 V. The failure note *Die VDD over the thin-oxide rating at ff_hot* (doc/failures.md) keeps the same record.
