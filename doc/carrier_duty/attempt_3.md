# Carrier duty cycle at ss_hot, attempt 3

The N path's first-stage pfet narrowed to 24 um over a 96 um series sleep pfet, on commit a2db5db otherwise (driver bench, uncommitted copy, schematic with the extracted array):

| corner | lowest duty cycle at words 0 and 15 (%) | lowest VDD switching at every word (V) |
|---|---|---|
| ss_cold | 47.85 | above 1.5 (12 failed checks at 1.5 V) |
| ss_hot | 47.27 | 1.45 |

Narrower pfets keep the duty cycle at ss_hot and lose the 1.5 V switching at ss_cold, and 26 um is the narrowest width that switches there. The two ends pull the same pfet apart, because the pfet is relatively strong at 85 C and weak at -40 C and 1.5 V. We keep the switching, which a stopped carrier would turn into the stuck-carrier case, and the duty row stands unmet at ss_hot by 0.97%.
