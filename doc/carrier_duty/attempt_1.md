# Carrier duty cycle at ss_hot, attempt 1

The N path's first-stage pfet at 26 um over a 104 um series sleep pfet, the narrowest that keeps the chain switching at every word at 1.5 V at ss_cold. Driver bench in the clean-clone CI check of commit 753eac0, with the corrected low-VDD check of commit a2db5db run at ss_cold (schematic with the extracted array):

| corner | lowest duty cycle at words 0 and 15 (%) | lowest VDD switching at every word (V) |
|---|---|---|
| ss_cold | 48.22 | 1.5 (1.45 V: 29 failed checks) |
| ss_hot | 46.03 (CARN at word 15) | 1.45 |

CARN's duty cycle falls from 48.6% at word 0 to 46.0% at word 15 at ss_hot. The bank moves a line's duty cycle by its capacitance times the difference of the first stage's pull-up and pull-down resistance, and at 85 C the pfet is relatively strong.
