# Phase step, attempt 1

Bank of 15 cap_var_lvt units of W 1 and L 0.5 on each of S1P and S1N, with the first stages resized as in doc/phase_bank.md. The driver bench (its first version, which stepped the words at its own schedule) gave a delay range of 19.8 ps at ff_hot with a largest step of 1.57 ps between adjacent words (uncommitted, on commit 862fc12, schematic with the extracted array).

The range row's 18 ps at ff_hot and the step row's 1.2 ps leave no room: fifteen steps make up the range, so their largest is at least 18/15 = 1.2 ps at ff_hot, and it equals 1.2 ps only if every step is exactly 1.2 ps. Here the steps were not equal, and the range was 10% above its row.
