# Package leads and drain capacitance

We ran the pa bench at tt and ss_hot with every package lead (VDD, VDDPA and the core ground) at 0.25, 0.5 and 0.75 nH, and with a capacitor of -10%, 0 or +10% of the 0.85 pF drain capacitance added from each drain to die ground. The output network sits on the die and is tuned on 0.85 pF and on no lead. The -10% points use a negative capacitor, which ngspice integrates in a transient as long as the drain's net capacitance stays positive.

Figures are from `make leads` at commit 8c07a30, 2026-12-20, on the schematic as signoff labels the runs (the unit array extracted from its layout, the other blocks on their schematics), with the kit's models. This file is written by benches/leads_table.py from those runs.

| corner | leads (nH) | drain capacitance | output (dBm) | drain efficiency (%) | phase shift (deg) |
|---|---|---|---|---|---|
| tt | 0.25 | -10% | 15.69 | 53.40 | 7.57 |
| tt | 0.25 | +10% | 15.58 | 51.33 | 11.33 |
| tt | 0.5 | nominal | 15.67 | 53.53 | 10.58 |
| tt | 0.75 | -10% | 15.66 | 53.75 | 7.67 |
| tt | 0.75 | +10% | 15.56 | 52.11 | 12.28 |
| ss_hot | 0.25 | -10% | 13.00 | 42.22 | 3.85 |
| ss_hot | 0.25 | +10% | 12.70 | 38.95 | 5.25 |
| ss_hot | 0.5 | nominal | 12.94 | 41.65 | 4.97 |
| ss_hot | 0.75 | -10% | 13.05 | 43.18 | 3.73 |
| ss_hot | 0.75 | +10% | 12.77 | 40.10 | 5.56 |

The specification asks for +12 dBm or more, 25% or more and 20 deg or less at every corner.
