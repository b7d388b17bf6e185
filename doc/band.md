Table: pa bench at the band's edges and centre, f0 in Hz, extracted array. Written by scripts/records_table.py from make band at commit 29b6bfd.

| corner | f0 | output (dBm) | drain efficiency (%) | efficiency from both supplies (%) | phase shift 127 to 16 (deg) | step 127 over 16 (dB) | supply (mW) |
|---|---|---|---|---|---|---|---|
| ss_hot | 2400000000.0 | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_hot | 2440000000.0 | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_hot | 2483500000.0 | no figure | no figure | no figure | no figure | no figure | no figure |
| ff_hot | 2400000000.0 | no figure | no figure | no figure | no figure | no figure | no figure |
| ff_hot | 2440000000.0 | no figure | no figure | no figure | no figure | no figure | no figure |
| ff_hot | 2483500000.0 | no figure | no figure | no figure | no figure | no figure | no figure |
