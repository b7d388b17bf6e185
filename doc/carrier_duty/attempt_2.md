# Carrier duty cycle at ss_hot, attempt 2

The N path's first-stage pfet narrowed to 25 um over a 100 um series sleep pfet, on commit a2db5db otherwise (driver bench, uncommitted copy, schematic with the extracted array):

| corner | lowest duty cycle at words 0 and 15 (%) | lowest VDD switching at every word (V) |
|---|---|---|
| ss_cold | 48.52 | above 1.5 (6 failed checks at 1.5 V) |
| ss_hot | 47.34 | 1.45 |

The duty cycle at ss_hot comes inside 47 to 53%, and the chain no longer switches at every word at 1.5 V at ss_cold, which the plan requires. With the cap_var_lvt units of L 0.46 the same width failed one check at 1.5 V (commit 6e5595a), under the driver bench's first low-VDD check.
