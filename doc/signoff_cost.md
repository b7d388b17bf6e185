# Sign-off cost

Nearly all of the sign-off's CPU goes to ngspice, in two kinds of run. Whole-circuit transients with the carrier running (pa, agree, sleep) cost in proportion to the carrier periods simulated. The model's characterisation is made by every run of the model, evm and agree benches, 49 times in a CI run before the cuts and 30 after them. We profiled each bench at one corner, cut what did not move a figure, and checked every cut against the figures before it at the corner where the row's margin is smallest.

Runs named by a commit were made on that commit's benches and model, some of them shortly before the commit, when only its comments still differed. The machine was shared with other work during these runs (load average 5 to 8 on 8 cores), so our CPU times run higher than the clean-clone CI's and are not steady from run to run. We therefore give each bench's CPU as measured here, before and after, and estimate its CI figure as the plan's figure for the clean-clone CI (section Margins and sign-off cost) times our ratio of after to before. Every CPU time is the user time of `/usr/bin/time` around `signoff sim`, less the 16 s in which `signoff sim` extracts the array, since `signoff run` extracts it once for all of its runs. The figures are on the extracted array, and those named model come from the model.

## Where the time goes

Profile of the runs before the cuts (commit 5f567e8 or the same circuits and decks):

| bench, corner | part | CPU here |
|---|---|---|
| pa, tt | setting up the circuit | 11 s |
| | wake with the carrier parked, 0 to 758 ns, 2250 time points | 38 s |
| | carrier, 101 ns: about 123 time points a carrier period at 29 ms each | 863 s |
| model, tt | driver run: codes 127 and 0, three periods each, at 1 ps steps | 58 s |
| | network ac run, alignment run, array DC sweep | 11 s |
| | wake run, 700 ns at 0.5 ns steps | 32 s |
| | cell grid: 110 transients of three periods at 2 ps steps, 1085 time points each | 181 s |
| | solve in Python | 19 s |
| | model over every code in Icarus | 1 s |
| sleep, ff_hot | setting up the circuit, mostly the logic's 123 kit cells | 52 s |
| | operating point | 4 s |
| | 150 ns at trtol=1: about 125 time points a ns (162 in the first 12 ns), 8.3 s a ns | 1240 s |
| evm, tt | characterisation, then 64-QAM with and without predistortion in Icarus | model + 7 s |
| agree, tt | characterisation, then the whole circuit to 909 ns with codes 16, 64 and 127 | about 1400 s (estimate, not run) |

The parts were timed from `rusage` in trial decks cut short, the file times in the model's run folder, and cProfile for the solve.

- The pa bench spends 95% of its run with the carrier running, and each code's record is one 50 ns clock long (122 carrier periods). At tt, code 16 comes within 0.002 dB of its final output 12 ns after the carrier starts, and code 127's output moves by less than 0.005 dB a window from 16 ns after its step. Code 16 must still run for its whole clock, since the next code is registered only on the next edge of the 20 MHz clock.
- Saved nodes cost nothing measurable. The benches save 3 to 16 vectors, and the time goes to device evaluation and the matrix.
- A fresh ngspice process costs 0.4 s. signoff's header includes the kit's model files directly instead of loading its `.lib`, so the model's six processes a run are no cost worth cutting.
- In the model bench the cell grid is 60% of the run. Its points are independent transients from an operating point, and the driver run's 1 ps step came from its print step (ngspice caps the step there), not from accuracy. Nothing is simulated twice inside one run. The seeded runs repeat the driver, network and wake runs, but those repeats are in other runs, which share nothing.
- The sleep bench cannot shorten its two windows of one clock period (100 ns), so its cost is the set-up, the lead-in and 100 ns at the rate that the carrier's 30 ps edges set.

## Cuts

| cut | bench | CPU here, before and after | figures moved | runs |
|---|---|---|---|---|
| grid points of two periods, the second measured | model, evm, agree | grid 181 to 100 s | model table at tt: at codes 16, 64 and 127 at most 0.0044 dB and 0.034 deg, at any code 0.011 dB and 0.062 deg | model, tt, 5f567e8, and its grid solved again on the second period |
| driver run at steps of 5 ps | model, evm, agree | 58 to 23 s | carrier delay by 0.003 ps at codes 127 and 0, VDD current by 0.010 mA | model, tt, 5f567e8 and f7d0092 |
| grid points at steps of 4 ps | model, evm, agree | grid 100 to 74 s | no code by more than 0.0027 dB or 0.020 deg | model, tt, at 2 ps and at 4 ps, both on the code of f7d0092 |
| the cells' sum taken once a code in the solve | model, evm, agree | solve 19 to 7 s | none, the table is the same to its last digit | the solve again on one run's files |
| code 127's record ends 30 ns after its step (840 ns, was 859) | pa | ff_hot 1024 to 751 s, tt 912 to 693 s | see the pa table below | pa, tt, ss_hot and ff_hot, 5f567e8, and ff_hot, de6a514 |
| code 127's record ends 30 ns after its step (890 ns, was 909) | agree | about 1400 to 1115 s, with the model's cuts | code 127's gain error is 0.14 dB, far from the worst code's (16, 0.35 dB), and moves by about 0.006 dB as in the pa bench at tt | agree, tt, fa2f126 |
| ngspice's default trtol of 7 in place of trtol=1, and a lead-in of 30 ns in place of 50 | sleep | 1297 to 732 s | current_ua 0.3943 to 0.4010, logic_ua 0.1937 to 0.1987 | sleep, ff_hot, 5f567e8 and 9e41d1a |
| trtol=20 in place of 7 | sleep | 732 to 468 s | current_ua 0.4010 to 0.4031, logic_ua 0.1987 to 0.1992 | sleep, ff_hot, a4496b1 |
| binary_weight_doubled aimed at monotonic_nominal | the fault | 20 model runs to 1 | the fault still fails its row | model, tt, patched copy of bafd597 |

The model's four cuts together took its run at tt from 295 to 137 s, and moved its figures as follows (model, tt, commits 5f567e8 and f7d0092):

| figure | before | after |
|---|---|---|
| nonmonotonic_codes | 0 | 0 |
| min_step_lsb | 0.2871 | 0.2859 |
| inl_lsb (stretch) | 28.014 | 27.928 |
| pout_dbm | 15.534 | 15.533 |
| step_db | 13.394 | 13.395 |
| phase_shift_deg | 8.629 | 8.652 |
| supply_mw | 118.60 | 118.59 |
| evm_pct at tt, stretch (evm.py on each run's table; evm, tt, de6a514 gives the same) | 0.2052 | 0.2074 |

The largest move of any code in the table is 0.015 dB and 0.073 deg. agree_gain has the smallest margin of the rows that the model feeds (0.16 dB, so a tenth of it is 0.016 dB). Against the same transistor record (agree, tt, fa2f126), the table before the cuts gives agree_gain 0.3437 dB and agree_phase 1.980 deg, and the table after them 0.3461 dB and 1.974 deg, both at code 16. With mismatch, seeds 1 and 2 gave min_step_lsb of 0.2841 to 0.2862 and no code that fails to rise (model, tt, fa2f126, 126 s a run), inside the 0.279 to 0.290 LSB that the CI run of commit 0a9c6a1 gave over 20 seeds.

The table below gives the pa bench's figures with code 127 ending at 840 ns. The records of the runs before the cut were cut at 840 ns after the fact, which gives what the shorter run gives, and the runs after the cut at ff_hot and tt (commit de6a514) printed the same figures, to within one in the last digit.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after | a tenth of the margin |
|---|---|---|---|---|---|---|---|
| pout_dbm | 15.671 | 15.665 | 12.940 | 12.927 | 16.306 | 16.301 | 0.094 (ss_hot) |
| drain_eff_pct | 53.53 | 53.52 | 41.65 | 41.59 | 51.95 | 51.96 | 1.66 (ss_hot) |
| phase_shift_deg | 10.577 | 10.536 | 4.970 | 4.960 | 13.772 | 13.684 | 0.62 (ff_hot) |
| supply_mw | 117.72 | 117.66 | 84.87 | 84.80 | 144.68 | 144.61 | 0.23 (tt) |
| step_db | 13.187 | 13.181 | 15.840 | 15.827 | 11.629 | 11.624 | 0.16 (ff_hot) |
| vcas_drift_pct, settling test (at most 0.1) | 0.020 | 0.035 | 0.015 | 0.024 | 0.024 | 0.051 | |

At 835 ns the drift at ff_hot would have been 0.062%, too close to the settling test's limit for corners that CI does not run, so we kept 840 ns. Code 127 then holds 72 carrier periods after its step. At ff_hot, the slowest, successive windows meet the settling test from 823.6 ns on (VCAS 0.097%, output 0.012 dB), which leaves 40 settled periods, and at ss_hot 50. Each record still holds at least 32 settled periods of its code, both windows, and every column over the whole carrier run.

In the same windows of one clock period (from 30, 60 and 80 ns), the sleep bench read 0.4110, 0.3997 and 0.3962 uA at trtol=1, 0.4174, 0.4044 and 0.4010 at trtol=7, and 0.4169, 0.4072 and 0.4031 at trtol=20, at 8.3, 5.2 and 3.2 s a ns. A tenth of the sleep row's margin is 0.46 uA. Its two windows now differ by 0.014 uA (0.009 before) against the settling test's 0.05. A lead-in of 10 ns failed that test (doc/failures.md, *Sleep record cut to a 10 ns lead-in did not settle*). Gear integration took 14% more CPU than the trapezoidal rule in a trial to 12 ns.

We tried these and kept them out:

- The model's PWL carrier at 20 mV in place of 10 mV saved 20 s of grid but moved every code's phase by 0.18 deg, more than a tenth of agree_phase's margin (0.10 deg).
- The model's wake run at steps of 2 or 5 ns took 40 to 55% less CPU but moved the precharge time constant by up to 1 ns and the VDD sleep current by a factor of two to four, because the wake constants are read at sample resolution.
- KLU in the pa bench took 1.5 times the default solver's CPU, with convergence failures.
- Device bypass in the model's wake run doubled its VDDPA sleep current.

## After the cuts

| bench | runs in CI | CPU here, before | CPU here, after | CI estimate before (plan) | CI estimate after | budget | runs after |
|---|---|---|---|---|---|---|---|
| pa | 4 | 708 to 1024 s | 751 s at ff_hot, 693 at tt (predicted 584 at ss_hot) | 6 to 9 | 4.4 to 6.6 | 6 | pa, ff_hot and tt, de6a514 |
| wake | 4 | not rerun | | 0.7 | 0.7 | 1 | |
| sleep | 1, and 1 under ladder_header_on | 1297 s | 468 s | 17.6 | 6.4 | 4 | sleep, ff_hot, a4496b1 |
| model | 24, and 1 under binary_weight_doubled (20 before) | 295 s | 137 s | 2.5 | 1.16 | 1.2 | model, tt, f7d0092 |
| agree | 1 | about 1400 s (not run) | 1115 s | 15.4 | 12.3 | 10 | agree, tt, fa2f126 |
| evm | 4 | 302 s (model + 7 s) | 142 s | 3 | 1.4 | 1.5 | evm, tt, de6a514 |
| logic, flow | 1 each | not rerun | | 0.1, 2.1 | 0.1, 2.1 | as now | |

The pa bench misses its budget of 6 at the corners that cost most (ff_hot, and probably tt), and the sum of its four runs, about 22, is under the budget's 24. The sleep bench stays at 1.6 times its budget. agree is at 12.3 by the plan's figure for it, or at 9.3 if we take the factor of two between this machine and the CI that the model and pa benches showed.

## Binary-weight fault

The fault now fails the row monotonic_nominal, which takes model.nonmonotonic_codes (at most 0) at tt without mismatch and runs the model once. In `signoff run` that row reads the model's run at tt without a seed, which the row inl already needs, so it adds no run to the rows. The runs at tt printed both rows from one run folder (model, tt, f7d0092). The locked row monotonic keeps its 20 seeds.

With the patch applied to a copy of the worktree at commit bafd597 and `make layout` run there (16 s), `signoff sim signoff/coira.toml model --corner tt --samples 0` gave nonmonotonic_codes = 31 and min_step_lsb = -1.096 in 159 s, and printed "row monotonic_nominal, missed on the schematic: 31 codes (at most 0) at tt". The same run without the patch gives 0 codes and 0.2859 LSB. The fault's rerun thus costs one model run instead of 20.

## Whole CI

signoff puts the rows' runs into a pool of one run a core, in the order of the rows: the locked rows first (pa at four corners, wake, sleep, the 20 seeds of monotonic, agree, the model at four corners for inl, evm, logic, flow), then ours. The planted faults start once every other check has ended, side by side, each rerunning its row alone on a third of the cores. The estimate below takes the plan's CI figure for each bench times our ratio of after to before, and the rest of the CI (tests, `make layout`, the unit array's sign-off, the faults' copies and builds) as the 11.4 CPU-min that the CI's total leaves beside the benches.

| part of CI | runs | CPU-min before | CPU-min after |
|---|---|---|---|
| pa | 4 | 30 | 22.0 |
| wake | 4 | 2.8 | 2.8 |
| sleep | 2 | 35.2 | 12.7 |
| model | 44 before, 25 after | 110 | 29.0 |
| agree | 1 | 15.4 | 12.3 |
| evm | 4 | 12 | 5.6 |
| logic, flow | 3 | 2.2 | 2.2 |
| the rest | | 11.4 | 11.4 |
| total | | 219 | 98 |

On 8 cores the rows take about 18 minutes, since agree starts some 6 minutes in, behind the model's 20 seeds, and ends the phase. The faults take about 7.5, which is the ladder fault's sleep run, and the tests, the layout and the unit array about 2. That makes about 28 minutes, against the 30 aimed at, or 25 if agree costs the 9.3 that the machine's factor of two gives. On 2 cores the rows take about 40 minutes and the whole CI about an hour (about 70 minutes with en_fall), within CI's 120 minutes. The bench en_fall that is being added (about 8 runs, each a fraction of a pa run) lands in the rows beside agree, so it adds CPU (about 16 CPU-min if each run costs 2) but little wall time on 8 cores. With it the total comes to about 114 CPU-min.

What is still over its budget:

- sleep, at about 6.4 CPU-min a run against 4. With no lead-in at all its floor would be the set-up (52 s here) and 100 ns at 3.2 s a ns, about 5 CPU-min in CI. Reaching 4 needs the cost of a time step, or the number of steps that the carrier's edges force, cut by a third or more.
- agree, at 9.3 to 12.3 against 10, since its codes 16 and 64 each run a whole clock.
- pa at ff_hot (6.6 against 6) and perhaps at tt, while the four runs together stay within 4 times the budget.

## Measured in CI

The clean-clone `.ci/run` of commit 9d6bc19, on 8 cores with an empty HOME, took 44.9 minutes and 206 CPU-minutes (user and system time from `time`), against 58 minutes and about 219 CPU-minutes before the cuts. The estimate above was wrong by a factor of about two. It took each bench's CPU on this machine under a load of 5 to 8 and halved it for the CI, but the CI runs eight runs at a time on the same 8 cores and sees the same slowing. Timed from the files of each run folder in that CI, a model run took 2.3 minutes (the estimate said 1.16), a pa run 7.3 to 13.1, the sleep run 8.7 and the agreement run 20.7. The en_fall bench took 38 run-minutes in all, not the 16 assumed. README, section Verification, has the table.

Both the 30 minutes and the 120 CPU-minutes are missed, and the item stands on the pending list. Where the minutes go now: the model's 25 runs (57), the pa bench's 4 (43), en_fall's 8 (38), agree (21, and it ends the rows' phase, because it starts behind the model's 20 seeds), the sleep bench and its fault (16), evm (11). Next cuts, none tried yet: the model's 20 seeded runs each repeat the driver, network and wake runs, whose figures the seed barely moves; the pa bench's code 16 runs a whole clock; en_fall runs both leads at the corners where die VDD sits 0.15 V or more under the rating.

## Second round

In the clean-clone CI of commit 9d6bc19 the rows ran from 0 to 32.6 minutes. Every run but one had ended by 25.0 minutes, and the agreement bench, which started at 11.9 minutes behind the pa runs, the sleep run and the model's 20 seeds, ran alone for the last 7.6. Its 20.7 minutes were its own characterisation and 132 ns of carrier (codes 16 and 64 for a whole clock each). The pa runs held the carrier for 82 ns, 52 of them at code 16, which needs under 30. The evm bench and the agreement bench characterised the model again at corners where the model bench had just done so, five characterisations in all. The faults' 7.7 minutes were the ladder fault's rerun of the sleep bench.

| cut | bench | figures before (CI of 9d6bc19) and after | run after |
|---|---|---|---|
| code 16 taken on its clock edge with the carrier parked, and the carrier started at 780 ns, 29 ns before code 127's edge (82 to 60 ns of carrier) | pa | tt: pout_dbm 15.67 and 15.674, phase_shift_deg 10.62 and 10.608, step_db 13.21 and 13.211, supply_mw 117.7 and 117.73, vcas_drift_pct 0.035 and 0.034. ff_hot: pout_dbm 16.34 and 16.339, phase_shift_deg 15.08 and 15.049, step_db 11.69 and 11.703, vdd_die_max_v 1.981 and 1.981, switch_drain_max_v 1.492 and 1.480, vcas_drift_pct 0.050 and 0.051 | pa, tt and ff_hot, uncommitted change of 35b9c26 that is commit 085aa22's pa bench: 385 and 468 CPU-s |
| one run a code, each with the code taken on the first edge and 30 ns of carrier (132 to 90 ns of carrier, and three wakes in place of one); the transistors run first, then the table is copied | agree | gain_error_db 0.3456 and 0.3486, phase_error_deg 2.201 and 2.228; transistor amplitude at codes 16, 64 and 127 0.4198, 1.400 and 1.923 V, and 0.4199, 1.399 and 1.922 V | agree, tt, same change: 894 CPU-s with its own characterisation of about 100 |
| the characterised table made once a corner and seed, and copied by the other benches (doc/model.md, section Block runs) | model, evm, agree | model at tt: every figure as in the CI to its last digit (min_step_lsb 0.2862, inl_lsb 27.879, phase_shift_deg 8.631). evm at tt: evm_pct 0.2048 and evm_no_predistortion_pct 7.9919, as in the CI | model and evm at tt started 40 s apart, commit 085aa22: evm made the table, its whole run 159 CPU-s, and model copied it, its whole run 17 CPU-s, most of them the array's extraction that `signoff run` does once |
| the ladder fault aimed at a new row, sleep_core_dc: the core alone in sleep at DC | the fault | 0.195 uA at ff_hot without the fault, 2359 uA with it | sleep_dc, ff_hot, without and with the patch on a copy of 085aa22: 19 CPU-s without the patch, the array's extraction included |
| the tests and the unit array's sign-off run beside the whole circuit's sign-off in `make check` | CI | wall time only | |

The pa record still holds 40 settled periods of code 127 at ff_hot, and code 16 now has 71 periods of carrier before its windows end, of which the settling test takes the last 16 and the subharmonic search the last 32.

We tried two cuts on en_fall at ff_hot with the 0.75 nH lead and kept neither. ngspice's default trtol of 7 in place of 1 gave the same 1.983222 V at 318 CPU-s, so the step there is set by the carrier's edges and not by the truncation error. EN falling at 772 ns and the record ending at 812 ns gave the same peaks (1.98144 and 1.98322 V at the carrier start, 1.98020 and 1.98054 V at the top of the soft stop's decay, with 0.5 and 0.75 nH) at 315 and 322 CPU-s, no saving that the machine's load lets us see.

The model's 20 seeds and the eight en_fall runs are now the largest parts. A seed must draw its own devices in every block run, and the en_fall row needs every corner at both leads, so neither is cut here.

## Measured in CI, second round

The clean-clone `.ci/run` of commit 2ecef2b, on 8 cores with an empty HOME, took 29.2 minutes and 168 CPU-minutes (165.8 user and 2.4 system, from `time`). The tests took 3.2 minutes and the unit array's sign-off 4.5, both beside the whole circuit's rows, which took 25.2 minutes, and the faults 3.6. Timed from the files of each run folder, the pa runs took 7.1 to 10.1 minutes (33.6 in all, against 43.1), the agreement bench 14.2 (20.7), the evm runs 0.5 to 1.3 each since they copied the model bench's tables (3.1 in all, against 10.9), and the ladder fault 0.2 a corner in place of the sleep bench's 7.5. The agreement bench started at 10.5 minutes and ended at 24.8, and the last en_fall run at 24.9, so neither now waits on the other. The wake runs took 2.4 minutes each, twice their figure before, because they ran beside the tests, the unit array and the layout's build at the start.

A second clean-clone run, at commit 090213f, which changes no circuit, bench or model, printed the same figures to the last digit and took 31.1 minutes and 188 CPU-minutes (185.5 user and 2.6 system). Every run was 15 to 20% slower than in the first (a model run 2.41 minutes against 2.02, a pa run 9.8 against 8.4), with nothing else on the machine of ours, so the machine's speed moves the totals by that much. The wall time thus sits at the 30 minutes rather than within them. The CPU is not within 120 CPU-minutes. What is left is mostly rows that the specification and the die VDD row fix in number: the model's 20 seeds at about 2 minutes each, each of which must draw its own devices in every block run, and en_fall's eight runs at 4.8 to 6.8 minutes, four corners at two leads. The CI's total less en_fall's 44.7 run-minutes is about 123 CPU-minutes, an estimate, since run-minutes are wall time under load. Both rounds and the en_fall trials of the second are the attempts, and the item stays on the pending list with the figures of this run.

One more trial, on the model's wake run, was not kept. With ngspice's largest step at 5 ns in place of the print step's 0.5 ns, the wake run at tt took 17.1 CPU-s for 216 time points against 28.9 CPU-s for 1452 (the wake run deck of the CI run of commit 2ecef2b, run alone). About 12 s of a model run of some 2 minutes would go, 5 CPU-minutes over the CI, and the wake constants would need reading between the solver's points, since the earlier trial at fixed steps of 2 and 5 ns moved the precharge time constant by up to 1 ns.

## Third round

Phase compensation adds the phase bench, two transistor corners and four model corners, and a larger logic to the sleep bench, so the rows must shrink again.

The driver, network and wake runs of the model's characterisation are now made once a corner on the corner's nominal devices, by the first run that needs them, and the 20 seeds take them from build/characterised (doc/model.md, section Block runs). Their mismatch moves every code's output alike, through the carrier's duty cycle and VCAS. The cell runs and the array's DC run, which hold the spread between codes, still draw each seed's own devices. Seeds 1 and 2 at tt, nominal blocks against the seed's own (model bench, commit 0a1cdcd, against the clean-clone CI of commit 090213f):

| seed | min_step_lsb | phase_shift_deg | pout_dbm |
|---|---|---|---|
| 1 | 0.2851 and 0.2842 | 8.681 and 8.701 | 15.516 and 15.517 |
| 2 | 0.2869 and 0.2872 | 8.703 and 8.695 | 15.521 and 15.520 |

A seed's run took 97 s of wall time with eleven runs on the eight cores, against 144 s in the CI, where its driver and wake runs took 24 and 33 s. A first trial that took the cell runs from the nominal devices too was not kept: the two seeds then gave a min_step_lsb of 0.2872 and 0.2882, so the spread between codes had gone with the cells' own mismatch.

The sleep bench with the phase table's 679-cell logic in one transient with the core and its carrier would take about 100 CPU-minutes at ff_hot (doc/phase_table.md). It now runs the core with its carrier and the logic with its clock as two transients side by side and adds their currents: 5.9 CPU-minutes at ff_hot with the table (3.3 wall), where the one transient took 7.7 without it. On the tree of commit 862fc12, without the table, the two transients read 0.4114 uA against the one transient's 0.3932.

The phase bench runs the whole circuit at tt and ff_hot only, with the model alone at ss_cold and ss_hot. At tt and ff_hot the model's words are corrected from a first pass of codes 16, 64 and 127, and a second pass reruns the codes whose word moved, so a corner takes three to five whole-circuit runs. The runs of a pass go side by side, one thread each, so that a corner's wall time is that of two runs.

## Measured in CI, third round

The clean-clone check of commit 753eac0, with the phase compensation in, took 49.0 minutes and 314 CPU-minutes (310.0 user and 3.7 system, from `time`). Against commit 090213f the model's 24 runs fell from 57.9 to 46.4 run-minutes and the sleep bench from 9.4 to 4.0 with twice the logic, while the new benches added 34.9 (phase), 17.3 (driver) and 4.2 (flow). The runs that did not change took 1.5 to 1.6 times as long (pa 58.9 against 39.3, en_fall 73.4 against 46.7, agree 23.1 against 15.3), since the phase bench's passes run three whole-circuit decks at a time in one of the eight slots. signoff started the phase bench's tt and ff_hot runs last, 25.6 and 28.7 minutes in, and their two serial passes set the end of the rows at 45.3 minutes. The check ended in SIGNOFF FAIL on the row chain_low_vdd at ss_cold, which the driver bench then measured wrong (doc/failures.md); the figures above are unchanged by that fix.

The 30 minutes and the 150 CPU-minutes stand missed on the pending list. What is left is large on both counts: en_fall's eight runs, the pa bench's four, the phase bench's two corners of three to five whole-circuit runs each, the agreement bench's three, and the driver bench's sweeps at 4 minutes a corner.

The check of commit a2db5db, with the driver bench's low-VDD check mended, took 51.4 minutes and 311 CPU-minutes (307.1 user and 3.7 system) and printed every figure of the check before it to the last digit, but for the chain's lowest VDD at ss_cold (1.5 V). It ended in SIGNOFF OPEN on the four rows of our own on the pending list, with SIGNOFF PASS for the unit array.
