# Design failures

Each failure met while designing COIRA, with its cause and fix. Runs are named
by bench and corner. Those before the array was drawn are schematic runs, and
those after it simulate the extracted array.

### Kit models that fail to load or scale for mid-size devices
- Seen: a weight-2 cell of one 16 um cascode in four fingers stopped ngspice with "Pclm is not positive"; a 6 um nfet_01v8 in two fingers stopped it with "u0 is not positive" at ff and 85 C; single devices of 8 to 16 um gave 5 to 15% more or less current per um than the weight-4 cell (DC runs of single devices, tt, ss and ff).
- Cause: the kit's binned models misbehave for total widths of about 6 to 16 um.
- Fix: the binary cells are built from 3 um switch and 4 um cascode units, which scale within 0.5% of the weight-4 cell, and the driver's third-stage nfet is 8 um in two fingers.

### Sleep current of 20 uA at ff_hot
- Seen: sleep bench at ff_hot gave 20.2 uA from VDD against 5 uA.
- Cause: the kit's pfet_01v8 at L = 0.15 um leaks about 44 nA/um at ff and 85 C (0.14 nA/um at 0.18 um). The off pfets of the pre-drivers, the driver and the two ladder headers add up to about 450 um.
- Fix: every pfet is 0.18 um long, with its width raised to keep its drive. Sleep current is now 0.15 uA.

### No output at ss_cold and ss_hot
- Seen: pa bench at ss_cold gave -81 dBV at the load; the drivers were parked with one side of the array conducting 37 mA of DC.
- Cause: the driver chain's rising edges took about 150 ps at ss and -40 C, since the pfet gives 80 uA/um there against the nfet's 360. With a p-to-n ratio of 2 and a small first stage, no stage reached the rail within a half period and the last cross-coupled pair held its state.
- Fix: p-to-n ratio of 3 in the driver and the pre-drivers, and a first stage three times larger (the 50 ohm source drives its 10 fF easily). The chain now swings rail to rail at every corner.

### Output of +9.7 dBm at ss_hot and an unsettled ss_cold
- Seen: after the driver fix, the pa bench gave +9.7 dBm and 18% at ss_hot, and at ss_cold the output moved by 2.4 dB from window to window, so no figure came out.
- Cause: the gates of the cells rose and fell in about 150 ps at ss, so both sides of the array conducted together for a third of each period. At ss_cold the pre-drivers missed whole half periods whenever VDD drooped by 30 mV. The unit current was also 15% short at ss.
- Fix: pre-drivers of weight 4 with a 3 um NAND pfet and a 2.5 um output inverter, the driver's last three stages scaled up by half, and the VCAS tap raised from 0.905 to 0.947 VDD. ss_hot now gives +12.5 dBm at 40%, and ss_cold settles at +13.9 dBm.

### VCAS ripple read as 38%
- Seen: pa bench at tt printed vcas_ripple_pct = 37.7.
- Cause: the bench took VCAS against the board ground. The core ground moves by about 0.3 V at 2f0, since the even-mode current returns through its 0.5 nH lead.
- Fix: the bench takes VCAS, the drains and the switch drains against the core ground. The ripple is 1.5% at tt.

### Sleep record not settled
- Seen: sleep bench at ff_hot failed the settling test (the total current moved 0.11 uA between windows).
- Cause: the carrier's first edge rings the 0.5 nH supply lead against the 166 pF of VDD decoupling at 550 MHz, which decays with a 10 ns time constant, and 40 ns was too short.
- Fix: the sleep record is 100 ns long.

### pa bench CPU time
- Seen: with a 1 ps time step the pa bench would have taken over an hour at one corner.
- Cause: ngspice caps the step at the print step, so the parked wake of 760 ns ran at 1 ps too.
- Fix: the time step comes from truncation error (trtol = 1) with a 1 ns print step. A check at tt against a 2 ps fixed step agreed within 0.01 dB and 1 deg.

### Extracted array too slow to simulate
- Seen: the pa bench at tt on Magic's netlist of the drawn array did not finish in 25 minutes; the first 17 ns of carrier took 6.2 min against 1.9 min on the schematic.
- Cause: Magic extracts one device a finger, about 800 transistors for the array against 132 in the schematic.
- Fix: layout/merge_fingers.py merges each thermometer cell's fingers back into one device, keeps every capacitor and names the switch drains as the schematic does, and signoff/coira.toml simulates that netlist. The same 17 ns took 2.3 min.

### VCAS routing resistance refused as an extraction
- Seen: signoff's pex refused a netlist that split VCAS into per-cell nodes joined by the kit's metal resistors ("not an extraction of this cell").
- Cause: the resistors are not devices of the schematic, so the netlist no longer matches it.
- Fix: the resistance of the drawn VCAS routing, 0.70 ohm from the pin to the farthest cell, sits in the core between the bias and the array's pin, so every cell sees the farthest cell's resistance.

### Ground return and switch strips short of the stuck-carrier current
- Seen: the array's VSS rails were 1.2 um of met1, rated 3.4 mA at 90 C, for a side's 24 mA at code 127 and 70 mA with the carrier stuck. The switch strips had 0.23 um of met1 for 1.10 mA against a 0.64 mA rating.
- Cause: the first layout sized only the drain buses for the stuck carrier.
- Fix: a 10.4 um met3 VSS ring along each row and up both ends, strapped to every slot's rail, and 0.45 um switch strips. The layout script now stops on any part rated below its share of the stuck current.

### VDD decoupling outside the models' width range
- Seen: with the decoupling redrawn in 1 um fingers as devices of 2170 um, a stand-alone ngspice run at tt and ff stopped with "could not find a valid modelname".
- Cause: the kit's nfet_01v8 models are binned up to 1.01 mm of total width.
- Fix: 22 devices of 980 um in 7 um fingers.

### Time step too small at the VDD lead
- Seen: pa runs on the extracted array stopped with "Timestep too small ... trouble with node vddlead", at tt and ff_hot for some cell widths of the trade map (commit fa2d8f6 onwards).
- Cause: not found. The trapezoidal rule failed at a different time from run to run, and a run with 1e12 ohm shunts or with Gear integration went through.
- Fix: the pa and carrier-stuck benches integrate with Gear. On the failing ff_hot case, Gear and the trapezoidal rule with shunts agreed within 0.004 dB in output, 0.02 deg in phase shift and 0.001 dB in step.

### Network detuned by the drawn drain capacitance
- Seen: an ac run of the extracted array at 1.5 V gave 0.69 pF from each drain to ground, against 0.52 pF on the schematic with its 80 fF bus estimate.
- Cause: the drain fingers interleave with source and gate fingers, and the drain buses run over the cells, so the drawn wiring adds about 280 fF a drain.
- Fix: the network is retuned with benches/tune_network.py on the extracted figure, now 0.77 pF after the final cell width.

### Sleep figure refused at fs
- Seen: make crossed at fs stopped on a sleep current of 0.0033 uA, which signoff took for a figure missing its unit's prefix.
- Cause: the sleep current at fs and 27 C really is a few nA.
- Fix: the sleep bench declares its figures as printed (`as_printed`).

### Supply and ground resonances at ss_cold
- Seen: with the network on the die, the pa bench at ss_cold gave +9.16 dBm and 8.9% drain efficiency at code 127, with 172 mV of VDD ripple at the die (extracted array, commit b4f2b97). Code 16 was clean. On the schematic with the earlier network the same corner gave +13.9 dBm. The output of a first run held a divide-by-two component, 0.45 V on each drain at f0/2.
- Cause, as first read: the drain-supply bypass now returns to die ground, so it resonates with the VDDPA and ground leads near 1.1 GHz, close to f0/2, and at code 127 the array pumped that resonance. The VDD and ground leads also resonate with the 166 pF of VDD decoupling near 400 MHz at a Q of about 12, and at ss_cold a 305 MHz oscillation there modulated the drivers.
- Trials: a 7 ohm snubber with 40 pF across the drain supply removed the divide-by-two, and stays in the design. A trial snubber on VDD, a second 166 pF bank behind 2.5 ohm or 1.5 ohm of poly, held the 305 MHz oscillation to 10 mV and gave +11.4 dBm, but the output still carried sidebands at f0 - f0/8 and the run did not settle. Two more trials, each with the VDD snubber and the pre-drivers' NAND widened 1.125 and 1.25 times, did not settle either. None of these three is in the design.
- Cause, found: the driver chain had no margin at ss and -40 C. A debug copy of the pa bench that saved the chain's nodes showed an eight-period cycle at 305 MHz (f0/8): the die VDD fell from 1.70 to 1.53 V, CARP stopped reaching ground, both sides' gates stayed high for three periods with the drains collapsed, and VDD recovered. The driver bench with an ideal supply at ss_cold then showed the chain alone failing below 1.55 V: every stage's pfet was three times its nfet against the 4.5 that balances the two at ss and -40 C, so every rising edge was slow, the high half periods of the first and third stages shrank to 35% of a period, and the third stage no longer reached the rail. The supply resonance was not the cause but the loop through which the failing chain kept itself failing. The old bench's die-ground bounce at 2f0 had hidden it.
- Fix: each pull-up of the driver chain matched to its pull-down at ss and -40 C (pfets about 4.5 times the nfets, a series pair counted at half its width), stages 2 and 3 enlarged so that no stage drives more than 2.7 times its own gate width, and the pre-drivers' NAND widened to 2 um nfets and 4.5 um pfets for weight 4. With an ideal supply at ss_cold, the driver bench on the schematic of commit c34e259 swings the carrier lines within 0.05 V of both rails at 1.5 V, and the weight-4 gates from 0.08 and 0.12 V to 1.56 and 1.59 V; at 1.45 V the N path stops switching. Before, the chain stopped below 1.55 V. The pre-drivers' inverter pfet, 3.5 times its nfet, trades the output at ss_hot against the supply power at tt: a ratio of 4 (with a NAND of 2.25 and 5 um) took the supply power at tt to 122.2 mW, over the specification's 120, and a ratio of 3 left +12.61 dBm at ss_hot, against +12.94 dBm and 117.7 mW with 3.5 (pa bench, extracted array, uncommitted trials before commit c34e259 and before the die capacitance of the next note). With a ratio of 3 the pa bench at ss_cold gave +13.82 dBm at 48.7% with 7.6 mV of VDD ripple (extracted array, an uncommitted trial with the die capacitance of the next note); the signed-off figures of the design as it stands are in the README.

### Time step too small with the die's potential left floating
- Seen: after the driver chain was resized, the pa bench at ss_cold stopped at 776 ns with "Timestep too small ... trouble with node vddlead", under Gear integration, at the same time in two runs. The data up to the stop showed the die's VSS jumping by volts against the board's ground between successive points while every voltage on the die, taken against die VSS, stayed where it was.
- Cause: nothing on the bench held the die's potential to the board but the inductance of the three leads and the bond wire. With no capacitance from any die node to the board's ground, the die's common potential was a mode with no capacitance, which the integrator could not follow.
- Fix: the board include puts 1 pF, an estimate of the die's capacitance to the board's ground plane through the package, between die VSS and board ground. The same run then went through.


### Logic outputs unknown after reset in Icarus
- Seen: the reset test gave 152 unknown output bits (38 in each of its four cases); with EN low, pulsing or holding RST_N left READY at x for good.
- Cause: the wake flops were cleared only by a falling edge of EN & RST_N, and the sequencer only by a falling edge of its own AWAKE. With EN low from time zero no edge came, in simulation, although in silicon the clears are levels.
- Fix: the clear is an always_comb of EN & RST_N, which runs once at time zero after the flops wait on it. The reset test gives 0.

### Clock tree of 19 uA in sleep
- Seen: the stock flow put eight clkbuf_16 on the free-running CLK, root buffers and delay buffers that balance the clock gate's latch. In SPICE at ff_hot and 20 MHz one clkbuf_16 draws 2.38 uA, about 19 uA in all against the 5 uA limit.
- Cause: the flow builds the clock tree from the clock port, ahead of the gate, where the clock never stops.
- Fix: flow/pre_cts.tcl builds the tree on the gated clock only, and CLK drives just the latch and the AND gate.

### Sleep current that never settled with the logic on transistors
- Seen: sleep bench at ff_hot with the synthesized logic, 100 ns: the total current moved by 0.062 uA between windows against 0.05, and with ngspice's default solver the run passed 30 minutes.
- Cause: each clock edge draws charge through the leads and the supply rings for some 20 ns, so windows of 20 carrier periods caught different parts of a clock period.
- Fix: 150 ns, windows of 122 carrier periods (one clock period each), and KLU. The windows agree within 0.009 uA.

### The model's output jumped 12 LSB between codes 96 and 97
- Seen: model table at tt: the even-mode 2f0 term went from 0.22 to 0.61 V between codes 96 and 97, and the amplitude by 12 LSB. At code 64 the model gave 0.23 V where the whole circuit on transistors gave 0.43 V, and 0.41 dB less output.
- Cause: the solve split the cells' 2f0 current into a part along the even-mode term and a capacitance across it. The quadrature 2f0 current that the fundamental drives through the drains' nonlinear capacitance was read as capacitance, which swung the even-mode resonance, so the returned term crossed the assumed one three times.
- Fix: the 2f0 current is its value with no even-mode term plus a secant admittance to the term. The solve then has one crossing at every code, and code 64 gives 0.49 V (agree bench at tt).

### The model's output phase 2.3 degrees off at every code
- Seen: the network's transfer from the drains to the load, in the model, was 0.555 at -16.6 degrees, while the transistors' ratio of load to drain voltage was 0.546 at -18.9 degrees at all three codes of the agree bench.
- Cause: the model's network run tied die ground to the board's, so the load current returned with no lead in its path.
- Fix: the network run uses the board's arrangement, with die ground behind its own lead. Its transfer is now 0.546 at -18.8 degrees.

### The model's phase 3.05 degrees off at code 16
- Seen: the CI run of commit a987251 failed agree_phase at tt, 3.05 degrees against at most 3, at code 16. The model lagged the transistors by 3.05 degrees at code 16, 2.36 at code 64 and 0.00 at code 127.
- Cause: the model took the carrier's delay from a driver run at code 127 for every code. A driver run at code 0 gave 1.40 ps less, because a pre-driver whose code line is low loads the carrier less.
- Fix: the driver run is made at codes 0 and 127, and each code's phase is advanced by the delay that it saves, linear in the code. The CI run of commit 0a9c6a1 gave 1.98 degrees. The rest of the difference was found later (The model's phase shift short of the transistors' at every corner, below).

### The agreement bench's whole circuit never woke
- Seen: the first run of the agree bench gave VCAS at 14 nV at 700 ns and no output, and ngspice printed "$root/build/logic/coira_logic.vvp: Unable to open input file".
- Cause: the bench writes its own deck, and ngspice expands $ROOT in an include's path but not inside the d_cosim model's string, which it also lowercased.
- Fix: benches/agree.py copies each included project file into the run folder with $ROOT spelled out.

### Die VDD over the thin-oxide rating at ff_hot
- Seen: without damping, die VDD at ff_hot rose above the 1.98 V rating of the thin-oxide devices every time the core's current stepped. The en_fall bench (a copy of commit fdd20f4 with the core of 5f567e8, extracted array, other blocks on their schematics) gave 2.114 V with 0.5 nH leads and 2.147 V with 0.75 nH when EN fell with the carrier running at code 127, 2.055 and 2.063 V after the carrier started straight into code 127, and 2.014 and 2.026 V at 113 ns in the wake, when BIAS_EN connects the ladder and PRECHARGE pulls VCAS up. The pa bench at ff_hot (commit 5f567e8) reached 2.034 V after the code step from 16 to 127.
- Cause: the 166 pF of VDD decoupling and the supply and ground leads form a loop near 380 MHz whose only loss is the leads' 0.2 ohm, so its impedance peaks near 30 ohm and each step of the core's current rings it for tens of ns.
- Fix: a series R-C across die VDD in the core, 2.2 ohm of poly and 332 pF of MOS capacitance (section VDD DAMPING). The loop's peak impedance falls to about 2.9 ohm, and the ring of each step dies within about two periods. At ff_hot with 0.5 nH leads the pa bench now peaks at 1.988 V and the en_fall bench at 2.060 V, and with 0.75 nH the en_fall bench at 2.075 V (commit 38e49b0). At the other corners the en_fall bench peaks at 1.871 and 1.884 V (tt), 1.678 and 1.690 V (ss_cold) and 1.677 and 1.689 V (ss_hot) with 0.5 and 0.75 nH (commit 8fa5f35).
- Still open: at ff_hot the board's VDD is 1.98 V, so die VDD rests exactly at the rating whenever the core draws no current. When EN falls, or when the precharge pulse ends in the wake, the current that the leads carry has to go into the die's capacitance first, so die VDD rises above the supply whatever the damping. A linear model of the loop puts the overshoot at 1.0 to 1.6 ohm times the interrupted current for a snubber of one to four times the decoupling at its best resistance, against 2.3 ohm undamped. At ff_hot the core draws about 32 mA from VDD, and the 52 mA from VDDPA shares the ground lead. Damping alone cannot keep die VDD under 1.98 V at ff_hot.
- Second attempt: the bias headers turn on over about 20 ns (weak enable pull-downs, commit b3ba7ac), which took the precharge peak to 1.9801 and 1.9802 V, and the damping capacitance was doubled to 664 pF, which took the carrier-start peak at 0.75 nH from 1.9957 to 1.9832 V. EN falling stayed at 2.0592 and 2.0738 V before the soft stop. The runs, and the peaks read from their records, are in doc/die_vdd.md.
- Third attempt: a soft-stop load that SLEEP's rising edge turns on, sized to take over the core's current and let it decay over about 40 ns (section SOFT STOP). With a share gate of W 10 and a load of W 180 (commit ec6d963) the en_fall bench at ff_hot peaked at 1.9834 V with 0.5 nH leads and 1.9839 V with 0.75 nH, in a spike of about 1 ns as EN fell. With a share gate of W 20 and a load of W 200 (commit c552738) the record peaks at the carrier start instead (1.9814 and 1.9832 V with 0.5 and 0.75 nH). EN falling looked to stay at 1.9782 V or less, but the record then ended 15 ns after EN fell. Run to 835 ns, the soft stop's decay reaches 1.9802 and 1.9805 V near 810 ns, so the bench now ends there. The row vdd_die_en_fall of signoff/coira.toml still fails at ff_hot with both leads, by 1 to 3 mV. The runs, and the peaks read from their records, are in doc/die_vdd.md.

### Phase shift grew when the driver chain was cut for power
- Seen: with the third stage at 0.75 times and the output stage at 0.625 times their size, cross-coupled pairs 2 to 4 halved and the NAND's code pfet at 0.42 um, the pa bench gave 115.0 mW at tt but a phase shift of 12.27 deg at tt, 5.09 at ss_hot and 15.24 at ff_hot, against 10.6, 5.0 and 13.8 as signed (extracted array, uncommitted trial B on commit 5f567e8, doc/power.md).
- Cause: two effects. A selected pre-driver's NAND loads the carrier line with Miller capacitance that an unselected one does not, so a weaker output stage lets the carrier's delay follow the code (the driver bench gave 1.9 ps between codes 16 and 127 against 1.3 ps as signed). The changes also lengthened the overlap of the two sides' gate on-times, which raised the drains' swing at code 127 and with it the phase shift, the output at ss_hot and the VDDPA power. The narrow code pfet alone added 0.4 deg at tt.
- Fix: none of the trial is in the design. The chain and the pre-drivers stay as signed, and the output stage carries a comment on why it must not shrink.

### Supply power over 120 mW with the undrawn wire loads doubled
- Seen: the pa bench at tt with every wire load not yet drawn doubled (carrier lines, gate lines and the driver's stage wires, 332 fF added) gave 120.40 mW of supply power against the specification's 120 (`make wire-margin`, extracted array, doc/wire_margin.md). The design as drawn gives 117.73 mW.
- Cause: switched capacitance on VDD costs 7.9 uW per fF at tt, and the signed design leaves 2.3 mW, about 290 fF, for everything not yet drawn.
- Fix: the bias ladder's units are four times longer, with its header scaled to keep the tap, and the driver's cross-coupled pair 3 is halved (commit cfce5d1, trial I of doc/power.md). `make wire-margin` now gives 119.86 mW (commit cfce5d1), inside the limit by 0.14 mW, about 18 fF of switched load.

### Phase shift grew with the carrier lines' cross-coupled pair halved
- Seen: with cross-coupled pairs 3 and 4 of the driver halved, the pa bench gave a phase shift of 10.76 deg at tt and 15.27 at ff_hot, against 10.62 and 15.08 as signed, and 0.55 mW more VDDPA power at tt (extracted array, uncommitted trial H on commit 35b9c26, doc/power.md). Pair 4 alone halved on top of the longer bias ladder gave 10.70 deg at tt (trial J).
- Cause: pair 4 sits on CARP and CARN. The figures moved as they do with a longer overlap of the two sides' gate on-times in trials A, B and D: the VDDPA power, the output at ss_hot (13.01 against 12.91 dBm) and the phase shift all rose. Pair 3 halved, with the longer ladder, added 0.15 mW of VDDPA at tt and no phase shift (trial I against G).
- Fix: pair 4 stays as signed and only pair 3 is halved (trial I, commit cfce5d1).

### Sleep record cut to a 10 ns lead-in did not settle
- Seen: sleep bench at ff_hot, 110 ns at ngspice's default trtol, windows of one clock period from 10 and 60 ns: the total current moved by 0.0545 uA against 0.05, so no figure came out (uncommitted deck on commit 5f567e8).
- Cause: the run starts from its operating point, and the supply's ring and a slow drift of the logic's nodes take some 30 ns to die out. Windows from 0, 10, 20 and 30 ns gave 0.93, 0.35, 0.45 and 0.42 uA, and from 40 ns on they stayed within 0.006 uA of each other.
- Fix: a lead-in of 30 ns, so that the windows run from 30 and 80 ns (130 ns in all, against 150 before).

### Two records' layouts raced each other
- Seen: `make vswr` and `make band` started side by side both remade the layout. The second `make layout` removed build/extracted/coira_array_merged.spice while the first extraction still held the signoff folder, so its own extraction failed and all six band runs stopped with no extracted netlist (commit 29b6bfd).
- Cause: every record target depends on the phony `layout`, which removes the merged netlist before it extracts.
- Fix: the band sweep was rerun by hand once the layout existed, and the Makefile says to run one record target at a time.

### Phase table unknown after a reset held from power-up
- Seen: with PT_EN high in the reset test, reset_unknowns = 45 (cases held, enable_unknown and enable_high, the 15 lines of PH each), logic bench in Icarus on the first table, uncommitted on commit 862fc12.
- Cause: the table's flops waited on a falling edge of RST_N, and a reset held low from time zero gives none in simulation, so the table stayed unknown and reached PH once READY rose. Silicon clears on the level.
- Fix: the table's clear is RST_N passed through always_comb, which runs once at time zero, as the wake sequencer's wake_request does. reset_unknowns = 0 (commit 6cbb173).

### Phase table's inputs had no port budget
- Seen: flow/coira_logic.sdc gave input delays to RST_N, EN and CODE only, so the paths from PT_EN, PT_DATA and PT_SHIFT into the table were not timed (read before the first flow run with the table, commit 6cbb173).
- Cause: the ports came into the logic after the SDC was written.
- Fix: the three ports take the same 10 ns and 0 ns budgets as CODE (commit a9d3cdb).

### The agreement bench ran every corner at tt's supplies
- Seen: the agree bench at ss_hot with codes 16, 32, 64 and 127 (commit bb48931) gave the whole circuit 0.313 V at code 16 against the model's 0.212 V, and phases 54 degrees apart. The record's die VDD was 1.797 V, where the corner's is 1.62 V.
- Cause: benches/agree.py writes its deck as the header, the netlist and then the bench deck, whose own `.param vdd=1.8 vddpa=1.5` came last and won. signoff puts a plain deck's corner supplies after the deck, but a command bench writes its own. At tt the values are the same, so the agree rows of CI were never touched.
- Fix: agree.py puts the corner's SIGNOFF_VDD and SIGNOFF_VDDPA in place of the deck's supply line (commit be7a1e4). At tt the deck is unchanged.

### Block runs by hand gave other figures than signoff's
- Seen: the model's characterisation run by hand on the netlist and header of an agree run at tt gave every code's phase 0.36 to 0.39 degree away from the same characterisation inside the agree run.
- Cause: ngspice ran without signoff's start-up file, whose `ngbehavior=hsa` and `numdgt=10` change how the kit's models read and how many digits the records keep.
- Fix: runs by hand set SPICE_USERINIT_DIR to a copy of that start-up file. Every figure in doc/model.md but one, which says so, comes from runs made that way or through signoff.

### The model's phase shift short of the transistors' at every corner
- Seen: the CI run of commit 2ecef2b gave the model's phase shift from code 127 to 16 as 8.62, 2.89, 0.12 and 11.22 degrees at tt, ss_cold, ss_hot and ff_hot, against 10.6, 4.4, 4.5 and 14.9 from the pa bench on transistors, and the agree bench at tt 2.30 degrees.
- Cause: three errors of the model, found by taking the whole circuit's CARP, gate, drain and load phases at tt and driving the cell copies with its own waveforms. The network run took Z as one drain against die ground, which the load's return current through die ground turns by 1.46 degrees at tt. The N side's cells and the binary cells switch a few degrees apart from the weight-4 P cell, and that lag was read as a capacitance growing as the swing falls. The carrier's delay was taken with die VDD at the board's, while the leads' resistance lowers it by 3 to 10 mV from code 16 to 127.
- Fix: commits a845ccc, 21a74a6 and 2c68bd7, with cubic interpolation in the grid and the swing solved as the drain's amplitude. `make agree-corners`, started at commit d20494a with the model of 2c68bd7, gives the model's phase shift as 10.27, 5.08, 4.36 and 12.34 degrees against the whole circuit's 10.60, 4.40, 4.48 and 14.98 (doc/model.md). The 1 degree aimed at is met at ss_cold and ss_hot but not at tt (1.98 at code 64) or ff_hot (2.80 at code 127), and stands as out of reach after four attempts.

### Phase bank stopped the N path at 1.5 V
- Seen: with 15 cap_var_lvt units of W 1 and L 0.3 on each of S1P and S1N and the signed first stages, the N path stopped switching at word 15 at ss, -40 C and 1.5 V (CARN held between 0.28 and 1.67 V), and CARN's duty cycle was 57.9% at word 0 there (a reduced deck of the driver with 33 pre-drivers and cells a side as its load and ideal supplies, uncommitted, on commit 862fc12).
- Cause: the NOR's pull-up is two equal pfets in series, and at -40 C and 1.5 V the stack loses much more drive than the P path's series nfets. The bank's added capacitance then makes S1N's rising edge late, the P and N paths drift apart, and the third stage's cross-coupled pair holds S3N down.
- Fix: both first stages act as inverters, with the series sleep device three (P path) and four (N path) times the signal device and the parallel sleep device at 1 um, and cross-coupled pair 1 doubled (commit 2ecd3a3). The chain now switches at every word at 1.5 V at ss_cold and stops at 1.45 V (driver bench, schematic).

### CARN's duty cycle at ss_hot and switching at 1.5 V pull apart
- Seen: with the NOR's signal pfet at 27 um over a 108 um sleep pfet, the chain switched at 1.5 V, but CARN's duty cycle fell from 48.0% at word 0 to 44.7% at word 15 at ss_hot (the reduced deck, uncommitted). In the driver bench, 26 um over 104 um switches at 1.5 V at ss_cold but gives CARN 46.29% at word 15 at ss_hot (commit 2ecd3a3), 24 um over 96 um gives 47.45% at worst at ss_hot but fails 8 checks at 1.5 V at ss_cold (commit 3f8e246), and 25 um over 100 um still fails one check there (commit 6e5595a), schematic.
- Cause: the bank moves the duty cycle by its capacitance times the difference of the first stage's pull-up and pull-down resistance. The pfet is relatively strong at 85 C and weak at -40 C and 1.5 V, so no width of the NOR's pfet holds both ends with this chain.
- Fix: not found. The design keeps 26 um over 104 um (commit 9b0225d, the circuit of 2ecd3a3), which meets the switching at 1.5 V that the plan requires and misses carrier_duty_low at ss_hot by 0.71%. With the hvt units and the corrected low-VDD check of the driver bench, 25 and 24 um still fail 6 and 12 checks at 1.5 V at ss_cold, and 26 um gives 46.03% at ss_hot (doc/carrier_duty/).

### The phase range and the phase step cannot both be met
- Seen: the driver bench gives a delay range of 18 ps or more at ff_hot only with steps above 1.2 ps: 1.57 ps at ff_hot for a range of 19.8 ps with units of L 0.5 (uncommitted), and 1.66 ps at ss_cold for 20.5 ps with L 0.46 (commit 2ecd3a3), schematic.
- Cause: with 15 equal units the largest step is at least the range over 15, which is 1.2 ps for 18 ps, and the range is larger at tt and ss_cold than at ff_hot. The steps are not equal either: they spread from 0.74 to 1.67 ps at ss_cold. We have not yet separated how much of that spread is the chain and how much is the sweep's single period a word.
- Fix: none yet. The rows phase_range and phase_step of signoff/coira.toml hold the two targets as given, and phase_step misses.

### The pa bench crashed with the bank in the core
- Seen: with the bank's 30 cap_var_lvt units in the driver, ngspice stopped with a segmentation fault while loading the pa deck at tt, ss_cold and ff_hot (commit 2ecd3a3, each tried twice or more), and ran at ss_hot. A copy of the pa deck that runs straight to the end and cuts the code-16 record from the whole record ran at tt and ff_hot and still crashed at ss_cold (uncommitted copy, commit 2ecd3a3).
- Cause: not found. The crash needs ngspice-45 with signoff's start-up file (it does not happen without `set ngbehavior=hsa`), the kit's varactor model, whose charge and well resistance are behavioral expressions, and the pa deck: with the units removed, or with a single unit, the deck loads, and the driver bench with 32 units runs at every corner.
- Fix: the units are cap_var_hvt now (next note). The pa bench at tt ran with the lvt units on commit 02fcee7, and at ss_cold with the hvt units (commit d4814b6 less the lengthening), so the crash at tt was not seen again.

### The kit's cap_var_lvt crashed ngspice at ss_cold
- Seen: the pa bench at ss_cold with the lvt units still ended with a segmentation fault while ngspice set up the circuit, before the operating point (pa bench, commit 02fcee7, and the same deck run by hand with signoff's start-up file, with and without Gear integration). The wake bench at ss_cold and the driver bench at every corner ran.
- Cause: not found. The unit is a behavioural charge and resistor whose expressions hold log(cosh()) and tanh of the plate voltage. With the 30 units commented out, or with cap_var_hvt in their place, the same deck reached its transient.
- Fix: the bank's units are cap_var_hvt, lengthened from 0.46 to 0.48 um to keep the delay range at ff_hot (commit d4814b6). The pa bench at ss_cold then gave +14.01 dBm and a phase shift of 4.33 degrees (units of L 0.46).

### The varactor model left its range under KLU
- Seen: the one-transient sleep bench at ff_hot with the hvt units printed "out of range for cosh" from a unit's charge expression during the operating point, and signoff voids a run with any ngspice error (scratch tree of commit d4814b6 with the logic of commit 862fc12).
- Cause: under KLU the first Newton steps of the operating point put some hundred volts across a unit.
- Fix: the sleep bench's core transient uses Sparse 1.3, as every other bench of the core does. KLU was there for the logic's transistors, which now run in their own transient.
### Sleep bench past its time-out with the phase table
- Seen: sleep bench at ff_hot with the table's 679-cell logic stopped at signoff's 45 minutes with no figure, after 44 CPU-minutes (RTL of commit 6cbb173). Without the table it takes 7.7 (scratch copy of commit 862fc12).
- Cause: in a profile of the first 20 ns, each Newton iteration cost 4.2 times as much, the set-up 6.5 times, and every time point took 10.0 iterations against 3.3, so a whole run would take about 100 CPU-minutes. Every time step that the carrier sets solved the logic's 9,472 transistors as well. A trial of the logic alone that looked slow too had run without signoff's start-up file and spent its time in set-up (doc/phase_table.md, section Sleep bench CPU).
- Fix: benches/sleep.py runs the core with its carrier and the logic with its clock as two transients side by side and adds their currents (commit d4814b6). 0.4799 uA at ff_hot in 5.9 CPU-minutes. On the tree of commit 862fc12 the two transients read 0.018 uA above the one.

### The driver bench called a late edge a stopped chain
- Seen: the clean-clone CI run of commit 753eac0 gave chain_low_vdd 1.62 V at ss_cold, one failed check at 1.5 V, with the hvt units of L 0.48. Printed at that check (driver bench at ss_cold, scratch copy of the same commit): at word 13 CARN fell 419 ps after the start of the word's carrier period of 410 ps, and rose 173 ps later. CARP rose 394 ps after the start.
- Cause: the check gave each word's first edge one carrier period from the start of the source's period, while at 1.5 V and -40 C the chain's own delay is about one period, and it grows by the bank's step with every word. The chain was switching.
- Fix: the first edge of each word may come within one and a half periods of the period's start, and each next edge must still come within a period of the one before. The driver bench at ss_cold then gives 1.5 V, with every word switching at 1.5 V and failed checks at 1.45 V (uncommitted change on commit fdd2d18).
