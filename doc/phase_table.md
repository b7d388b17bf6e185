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

The table's flops hold their words in sleep with RST_N high and the gated clock stopped, so they add leakage and no switching. The sleep bench runs the logic as its netlist of kit cells on transistors (`make logic-cells`), and with the table in it no longer finishes within its time-out.

| run | corner | logic | figures | CPU |
|---|---|---|---|---|
| sleep bench, `signoff sim`, scratch copy of commit 862fc12 | ff_hot | 134 cells, no table | current_ua 0.3932 (vdd_ua 0.3876, vddpa_ua 0.0056), logic_ua 0.1979 | 7.7 min |
| sleep bench, `signoff sim`, the table's RTL of commit 6cbb173 | ff_hot | 679 cells | no figure: ngspice had not finished after the bench's 45 minutes | 44 min, stopped by signoff |
| sleep bench with its time-out raised to 150 minutes on a scratch copy | ff_hot | 679 cells | stopped by us once the profile below showed about 100 CPU-minutes | 32 min |
| sleep bench with `bypass=1` added to its options, scratch copy | ff_hot | 679 cells | stopped by us, unfinished | 27 min |
| operating point at t = 0 of the sleep deck, from the first two runs | ff_hot | 134 and 679 cells | current through VLOGIC 79.9 and 88.0 nA | |

At the operating point the table adds 8.1 nA at ff_hot, about 0.4% of the 2 uA that the table and the bank may take together. That is an operating point, not the bench's settled transient averaged over whole clock periods, so it stands until the bench gives logic_ua with the table in. The clock's charge, which makes most of logic_ua, runs through the clock gate only, which the table does not change.

## Sleep bench CPU

We profiled the first 20 ns of the sleep bench at ff_hot (the deck cut at 20 ns with `rusage all`, scratch copies) with both netlists:

| part | without the table | with the table |
|---|---|---|
| subcircuit and parameter expansion, parsing (s) | 51 + 16 | 323 + 117 |
| time points | 1,143 | 1,240 |
| Newton iterations | 3,780 (3.3 a point) | 12,393 (10.0 a point) |
| matrix load (s) | 54.7 (14.5 ms an iteration) | 754 (61 ms an iteration) |
| whole run (s) | 131 | 1,457 |

Each iteration costs 4.2 times as much, in line with the logic's transistors (9,472 against 1,719) added to the core's, and the set-up 6.5 times. The time step is unchanged, since the carrier's edges still set it, but every time point now takes three times as many Newton iterations. Scaled by the run without the table, a whole run would take about 100 CPU-minutes, 13 times the 7.7 of today and two thirds of the 150 CPU-minutes that the plan allows for the whole CI. Device bypass did not bring it down to a usable figure.

The iterations come from the synthesized logic itself. The logic alone at ff_hot on an ideal 1.98 V supply, with the clock running and EN low (a deck of the logic's subcircuit only, scratch), took 80 s in all for 130 ns without the table (183 time points, 0.2075 uA), while with the table it had not finished 30 ns with RST_N high, nor 130 ns with RST_N held low, after 17.7 CPU-minutes each, when we stopped both. The words held in the table are therefore not the cause. Finding the cells that slow Newton down, and a netlist or solver setting that speeds them up without moving logic_ua, is not done.
