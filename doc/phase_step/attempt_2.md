# Phase step, attempt 2

Units shortened to L 0.46 (cap_var_lvt), to bring the range at ff_hot closer to its 18 ps and so the mean step closer to 1.2 ps (driver bench, commit 2ecd3a3 for ss_cold and ss_hot, 9b0225d for tt and ff_hot, the same circuit, schematic with the extracted array):

| corner | range (ps) | largest step (ps) | smallest step (ps) |
|---|---|---|---|
| tt | 20.51 | 1.63 | 1.14 |
| ss_cold | 20.53 | 1.66 | 0.74 |
| ss_hot | 17.53 | 1.53 | 0.78 |
| ff_hot | 18.70 | 1.48 | 1.17 |

The range at ff_hot came within 4% of its row, and the largest step there fell to 1.48 ps, still 23% over 1.2 ps. The steps spread from 0.74 to 1.66 ps at ss_cold: a unit's added delay depends on where in the chain's swing its capacitance changes, and the bench reads each word over one carrier period.
