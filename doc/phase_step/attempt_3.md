# Phase step, attempt 3

Units changed to cap_var_hvt of L 0.48, since cap_var_lvt crashed ngspice at ss_cold (doc/failures.md). The hvt unit's capacitance changes over a different part of the swing. Driver bench in the clean-clone CI check of commit 753eac0 (schematic with the extracted array):

| corner | range (ps) | largest step (ps) | smallest step (ps) |
|---|---|---|---|
| tt | 20.61 | 1.69 | 1.11 |
| ss_cold | 21.21 | 1.75 | 0.68 |
| ss_hot | 18.34 | 1.72 | 0.79 |
| ff_hot | 18.47 | 1.50 | 1.13 |

The range row holds at ff_hot with 0.47 ps to spare, and the largest step is 1.50 ps there and up to 1.75 ps at ss_cold. Over the three attempts the largest step at ff_hot stayed between 1.48 and 1.57 ps. With equal units the step cannot fall below 1.2 ps while the range holds 18 ps, and unequal units or more of them change the 4-bit word and the 15 units that the plan sets (the plan, section Phase compensation). The range is kept, since the phase shift at ff_hot needs it, and the step row stands unmet.
