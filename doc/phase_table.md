# Phase table

The phase table holds the 4-bit phase words that set the varactor bank in the driver chain, one word for every amplitude code. It sits in the logic beside the decoder (rtl/coira_phase_table.sv, instance `phase_table` of coira_logic) and is clocked by the same gated clock. We store 32 entries and interpolate between neighbours, rather than store 64, because the storage is flops and the sleep bench simulates every kit cell of the logic on transistors. Synthesized by `make logic-cells`, the logic with 32 entries is 679 kit cells and 9,472 transistors (185 flops, 128 of them the table's), and with 64 entries (no interpolation, a trial on a scratch copy) 808 cells and 14,713 transistors, against 134 cells and 1,719 transistors without a table (commit 862fc12).

## Ports

| port | direction | function |
|---|---|---|
| PT_EN | in | Compensation on. Registered on CLK, so PH follows it on the next edge. Low gives word 0. |
| PT_DATA | in | Table data, one bit a clock |
| PT_SHIFT | in | Shifts PT_DATA into the table on each rising CLK while the clock gate is open |
| PH[14:0] | out | Bank control, thermometer: PH[k] is high when the word is above k |

## Storage and load order

The table is `logic [3:0] words [32]` in coira_phase_table. Entry i serves codes 4i to 4i+3. The 128 flops form one shift chain from words[31][0] to words[0][3], and a full load is 128 clocks with PT_SHIFT high:

| clock of the load | bit sent |
|---|---|
| 1 to 4 | entry 0, bit 3 first |
| 5 to 8 | entry 1, bit 3 first |
| ... | ... |
| 125 to 128 | entry 31, bit 3 first |

So the table written as 32 hex digits, entry 0 first, is sent left to right, most significant bit first. A bench can instead preload `words` through the hierarchy with `$readmemh`, one hex digit a line, line i being entry i (for example `$readmemh(file, dut.logic_block.phase_table.words)` in the logic bench's hierarchy).

Shifting needs the gated clock, so it happens only while EN is high and RST_N is released, from the first rising edge after the clock gate opens. READY is not needed. A load cut short by EN falling keeps the bits already shifted, sleep edges shift nothing even with PT_SHIFT high, and the load resumes after the next wake with the next bit. A loader that does not track the count simply sends all 128 bits again.

## Word from the code

The index is CODE[6:2]. Codes with CODE[1] low take the entry itself, and codes with CODE[1] high take the mean of the entry and the next one, rounded half up (entry 31 has no neighbour and stands alone at codes 126 and 127):

| code | word |
|---|---|
| 4i, 4i+1 | words[i] |
| 4i+2, 4i+3, i < 31 | (words[i] + words[i+1] + 1) / 2 |
| 126, 127 | words[31] |

## Timing and reset

The word is registered on the edge that registers T and B, from the same CODE, and PH comes straight from flops, so it never glitches. PH is cleared under the same conditions as T and B (asleep, or awake before READY), and EN falling clears it at once with them. A word read on an edge that also shifts the table comes from the table before that shift, so PH shows a completed load one clock after its last bit.

RST_N low clears the table and PH at once. EN does not clear the table, which keeps its words through sleep.

The table's inputs take the same port budgets as CODE in flow/coira_logic.sdc (10 ns of input delay, 0 ns minimum).

## Verification

The logic bench (benches/logic_tb.sv, run by benches/logic_run.sh) loads three tables through the port and reads them back at every code. Its checks on the table:

| check | what it asks |
|---|---|
| TABLE_READBACK | PH at every code matches the bench's own image of the table, for a ramp (equal and rising neighbours), a stride of 7 (every interpolated mean rounds) and its complement, so that every flop holds both values |
| WORD_WITH_CODE | where the word changes between two codes, T, B and PH all show the old code 1 ns before the edge and the new one 1 ns after it |
| PHASE_OFF_WORD_ZERO | PT_EN low with a table loaded gives PH at zero at every code, codes set in the low and the high phase |
| PHASE_ENABLE_REGISTERED | PT_EN toggled in the high phase changes PH on the next rising edge only |
| LOAD_EN_FALL | EN falls after 37 bits (in the high phase, whose edge shifts one more) and after 90 bits (in the low phase), with PT_SHIFT held high over four sleep clocks: after the wake the table reads back as exactly the bits shifted before sleep, and the rest of the load then gives the full table |
| RESET_CLEARS_TABLE | RST_N asserted while transmitting clears PH at once, and after the wake every code gives word 0 with PT_EN high |
| PHASE_ZERO_UNTIL_READY | sampled every nanosecond, PH is zero whenever READY is low |

PH is also part of the existing checks of known outputs, the sleep state and the registered and decoded codes. The reset test holds PT_EN high and counts unknown bits of PH with the other outputs, so a table left unknown by reset shows on PH once READY rises.

| run | figures | commit |
|---|---|---|
| `signoff sim signoff/coira.toml logic` | failures = 0, reset_unknowns = 0, 24 checks each run (130,276 samples of the outputs) | 6cbb173 |
| benches/logic_run.sh with tests/faults/phase_table_previous_code.patch applied to a copy | failures = 4 (TABLE_READBACK, WORD_WITH_CODE, REGISTERED, LOAD_EN_FALL), reset_unknowns = 0 | 6cbb173 |

The planted fault phase_table_previous_code in signoff/coira.toml applies that patch and must fail the row logic_bench. The logic bench now takes about 6 CPU-seconds.

## Flow

The stock OpenROAD flow (`sh flow/run.sh`) closes the larger logic with flow/config.mk unchanged: the floorplan is still sized for 40% utilization from the synthesized area.

| figure | with the table | without (README's figures, CI of commit 2ecef2b) |
|---|---|---|
| route violations | 0 | 0 |
| worst slack, slow corner (ns) | 0.318 (hold; setup 11.23) | 0.297 (hold; setup 11.97) |
| worst slack, fast corner (ns) | 0.102 (hold; setup 13.59) | 0.110 (hold; setup 13.87) |
| instances, fill excluded | 1,086, of which 313 taps, 187 flops, 17 clock buffers and 95 repair buffers | |
| die area (um2) | 24,048 | |
| utilization after routing | 48.0% | |
| CPU (user and system) | 9.4 min, 6.8 min of wall time beside other runs | 3.1 min of wall time (CI of commit 090213f) |

The flow ran on the tree of commit a9d3cdb less the comment lines that the commit added to the SDC.

## Sleep current

The table's flops hold their words in sleep with RST_N high and the gated clock stopped, so they add leakage and no switching. The sleep bench runs the logic as its netlist of kit cells on transistors (`make logic-cells`). With the table in, the bench as one transient of the core, its carrier and the logic did not finish within its 45 minutes, because every time step that the carrier sets solved the logic's 9,472 transistors too (section Sleep bench CPU). The bench (benches/sleep.py) now runs two transients side by side: the core with its carrier, with the logic's sleep levels tied to the die's rails, and the logic with its clock on an ideal supply at the corner's VDD. The core's sleep current is a fraction of a uA, so die VDD sits at the board's within nanovolts, and the two currents add.

| run | logic | current_ua | logic_ua | core_ua | CPU |
|---|---|---|---|---|---|
| one transient, scratch copy of commit 862fc12 | 134 cells, no table, no bank | 0.3932 | 0.1979 | 0.1953 | 7.7 min |
| two transients, the same tree with benches/sleep.py | 134 cells, no table, no bank | 0.4114 | 0.2053 | 0.2061 | 2.1 min (core 1.8, logic 0.3) |
| two transients, commit d4814b6 | 679 cells with the table, bank of cap_var_hvt | 0.4799 | 0.2743 | 0.2056 | 5.9 min (core 3.3, logic 2.6) |

All at ff_hot, through `signoff sim`. On the same tree the two transients read 0.018 uA (4.6%) above the one, higher in both parts. The table adds 0.069 uA to the logic's current and the bank nothing that the core's figure shows (0.2056 against 0.2061 uA), so the two together take 0.07 uA of the 2 uA that they may.

## Sleep bench CPU

We profiled the first 20 ns of the one-transient sleep bench at ff_hot (the deck cut at 20 ns with `rusage all`, scratch copies) with both netlists:

| part | without the table | with the table |
|---|---|---|
| subcircuit and parameter expansion, parsing (s) | 51 + 16 | 323 + 117 |
| time points | 1,143 | 1,240 |
| Newton iterations | 3,780 (3.3 a point) | 12,393 (10.0 a point) |
| matrix load (s) | 54.7 (14.5 ms an iteration) | 754 (61 ms an iteration) |
| whole run (s) | 131 | 1,457 |

Each iteration costs 4.2 times as much, in line with the logic's transistors added to the core's, and every time point took three times as many Newton iterations. A whole run would have taken about 100 CPU-minutes. The logic alone with its clock takes the clock's few time points instead of the carrier's: 10 ns of it took 177 Newton iterations at 65 time points with the table and without it, in 13.6 and 2.6 s (decks of the logic alone at ff_hot with signoff's start-up file, scratch). Runs of the logic alone without that start-up file spent over 13 CPU-minutes in set-up, which is why an earlier trial of the logic alone did not finish.

