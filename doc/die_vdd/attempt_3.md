# Die VDD, attempt 3: soft stop

We targeted EN falling. When EN falls, the logic clears the codes and raises SLEEP at once, and the core's current stops within a few ns. A soft-stop load that SLEEP's rising edge turns on takes that current over and lets it decay over about 40 ns (cells/coira_core.spice, section SOFT STOP).

- The first soft stop had a share gate of W 2 and a load of W 240. EN falling fell to 2.0359 and 2.0399 V (run a3_softstop, an uncommitted copy of b3ba7ac). The waveform showed a spike of about 1 ns at 781 ns, because the load's gate rose late through the small share gate, then a dip to 1.937 and 1.933 V because the load drew more than the core had, and a ring back to 1.990 V at 786 ns with 0.75 nH. The load also switched on at the start of the record, where the logic raises SLEEP, and gave 1.9829 and 1.9858 V there.
- With the doubled damping alone, EN falling gave 2.0339 V at 0.75 nH (run s_snub664).
- A share gate of W 10 and a load of W 180 then gave 1.9839 V at 0.75 nH (run t_snub664_fastshare, an uncommitted copy of b3ba7ac holding the circuit of commit ec6d963) and 1.9834 V at 0.5 nH (run t_05, commit ec6d963). A spike of about 1 ns was left as EN fell (781.2 to 781.4 ns), 14 mV over the level before it.
- A share gate of W 20 and a load of W 200 (commit c552738) removed that spike. EN falling then peaks at 1.9771 and 1.9782 V with 0.5 and 0.75 nH, at the end of the record, and the record's highest point moves to the carrier start. This is the circuit that was kept.

All figures are the en_fall bench at ff_hot, extracted array, the other blocks on their schematics. Each en_fall run took 4.7 to 5.5 CPU-minutes a lead. On the shared machine the pa run took about 18 CPU-minutes, the sleep run about 28 and the wake run about 3.

The kept circuit still leaves die VDD 1 to 3 mV over the rating at ff_hot, at the ring of the carrier starting into code 127 (1.9814 and 1.9832 V with 0.5 and 0.75 nH), and the soft stop's decay peaks at 1.9802 and 1.9805 V near 810 ns (record run to 835 ns, commit c6b1f1a's circuit).
