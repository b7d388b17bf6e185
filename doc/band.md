Table: pa bench at the band's edges and centre, f0 in Hz, extracted array. Written by scripts/records_table.py from make band at commit ba063fb.

| corner | f0 | output (dBm) | drain efficiency (%) | efficiency from both supplies (%) | phase shift 127 to 16 (deg) | step 127 over 16 (dB) | supply (mW) |
|---|---|---|---|---|---|---|---|
| ss_hot | 2400000000.0 | 13.02 | 42.5 | 23.9 | 4.0 | 15.8 | 83.9 |
| ss_hot | 2440000000.0 | 12.92 | 41.2 | 23.1 | 4.5 | 15.9 | 84.8 |
| ss_hot | 2483500000.0 | 12.75 | 39.2 | 22.0 | 4.9 | 16.0 | 85.7 |
| ff_hot | 2400000000.0 | 16.34 | 52.9 | 30.3 | 14.1 | 11.9 | 142.0 |
| ff_hot | 2440000000.0 | 16.33 | 52.9 | 30.1 | 14.9 | 11.7 | 142.9 |
| ff_hot | 2483500000.0 | 16.32 | 52.1 | 29.6 | 15.1 | 11.6 | 144.9 |
