# Die VDD, attempt 2: slow bias headers and doubled damping

We targeted the wake's precharge inrush and the loop's damping.

- The enable pull-downs were made weak (commit b3ba7ac). The precharge header had switched on in about a nanosecond and stepped the VDD lead current by about 20 mA. With the slow turn-on, the en_fall record peaks at 1.9801 and 1.9802 V between 100 and 250 ns (run a2_precharge, commit b3ba7ac, 0.5 and 0.75 nH), and the wake's highest point is now the end of the precharge pulse at 312 ns (1.9811 and 1.9814 V). EN falling was unchanged (2.0592 and 2.0738 V) and carrier start too (1.9904 and 1.9957 V).
- The damping capacitance was doubled to 664 pF with the resistance kept at 2.2 ohm. A linear model of the loop (board supply, two leads of 0.1 ohm each, decoupling and snubber, current stepped) gives that resistance as the best for both leads at this capacitance, and no ring over the board's VDD after a step up. With 0.75 nH the carrier-start peak fell from 1.9957 to 1.9832 V (run s_snub664, an uncommitted copy of b3ba7ac with the first soft stop of attempt 3).

All figures are the en_fall bench at ff_hot, extracted array, the other blocks on their schematics. The attempt left EN falling over the rating, which attempt 3 took up.
