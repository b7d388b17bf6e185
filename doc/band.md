Table: pa bench at the band's edges and centre, f0 in Hz, extracted array. Written by scripts/records_table.py from make band at commit 29b6bfd (the sweep run by hand after the layout, whose second copy had raced the vswr record's).

| corner | f0 | output (dBm) | drain efficiency (%) | efficiency from both supplies (%) | phase shift 127 to 16 (deg) | step 127 over 16 (dB) | supply (mW) |
|---|---|---|---|---|---|---|---|
| ss_hot | 2400000000.0 | 13.01 | 42.5 | 23.7 | 4.1 | 15.8 | 84.2 |
| ss_hot | 2440000000.0 | 12.91 | 41.2 | 23.0 | 4.6 | 15.9 | 85.1 |
| ss_hot | 2483500000.0 | 12.74 | 39.2 | 21.8 | 5.0 | 16.0 | 86.0 |
| ff_hot | 2400000000.0 | 16.34 | 52.9 | 30.2 | 14.2 | 11.9 | 142.8 |
| ff_hot | 2440000000.0 | 16.34 | 53.0 | 29.9 | 15.1 | 11.7 | 143.8 |
| ff_hot | 2483500000.0 | 16.32 | 52.2 | 29.4 | 15.3 | 11.6 | 145.8 |
