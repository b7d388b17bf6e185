Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and who worked concrete cases through it. A second reading of
the plan added two cases (S1 and S2). Each case below was shown on the plan,
and the plan was fixed. No limit of the specification was eased. A review of
the first circuit found four more (D1 to D4), and the crossed corners two
margins (C1 and C2). A review of the signed design found six (V1 to V6), and a
review of the plan beyond the specification five (P1 to P5).

The last column says whether the test or run that covers a case exists and
runs in CI now. Items that do not run yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and whether it runs yet
   * - R1
     - blocker
     - With the 20 MHz clock running in sleep at ff_hot, some 44 flops draw
       about 29 uA against the 5 uA limit, and d_cosim draws no supply
       current, so a sleep bench would pass a failing chip.
     - The clock is gated inside the logic by a latch-based gate that EN
       opens directly, so no flop toggles in sleep. Sleep budget of 2.5 uA
       analog and 1 uA logic.
     - Sleep bench at ff_hot with the clock running and the logic as its
       synthesized netlist of kit cells: runs, and prints the logic's share.
       The routed netlist's extra buffers are not in it (pending). The flow
       builds its clock tree on the gated clock only, since buffers on the
       free-running CLK drew about 19 uA (doc/failures.md).
   * - R2
     - major
     - One SLEEP_B gating both driver paths parks them at the same level, so
       every back-to-back pair fights, about 0.1 mA a pair.
     - The first driver stage is a NAND with SLEEP_B on the P path and a NOR
       with SLEEP on the N path, which park in opposite states.
     - Sleep bench at ff_hot with the carrier running, printing vdd_ua:
       runs.
   * - R3
     - blocker
     - With the even mode pinned at 2f0 the drains cannot form the half sine,
       the swing stops near 2 (VDDPA - Von), and the output falls under
       +12 dBm at ss.
     - The network's feed and the primary halves' leakage, behind a bypass
       on die ground, resonate the drains' grounded capacitance at 4.88 GHz.
     - pa bench at every corner printing drain_eff_pct, drain_min_v and
       even_2f0_v, and the network's ac bench (``make network``): run.
   * - R4
     - blocker
     - A model fitted against a sinusoidal drain sends the drain to -0.5 V at
       code 127 and saturates 3.9 dB below the transistors.
     - Unit-cell characterisation uses drain waveforms of the array's shape,
       never below ground.
     - The model's cell runs drive each cell's drain with a sine plus an
       even-mode 2f0 term on a grid of swings and terms, and the even-mode
       term is solved from the network. Agreement bench at tt, codes 16, 64
       and 127, against the extracted whole circuit: runs (doc/model.md).
   * - R5
     - major
     - The unit current rises 2.4 to 3 times from ss_cold to ff_hot, so at
       200 to 250 ohm the knee moves to code 40 to 55 and step_db falls under
       10 dB at ff_hot.
     - Differential load of 165 ohm, VCAS tapped at 0.947 VDD, and the thin
       switch degenerating the cascode. The unit-current ratio ff_hot over
       ss_cold is 1.87 (cell bench, schematic).
     - cell bench at each corner (``make cell``) and pa bench at ff_hot for
       step_db: run.
   * - R6
     - major
     - The budget assumed that the fixed MIM lowers AM-PM. At a drain tuned to
       a real R, the phase moves by atan(omega R dC) whatever fixed
       capacitance is present.
     - AM-PM is budgeted as swing-dependent capacitance (144 fF a side at
       160 ohm for 10 deg). The MIM stays for the differential tuning apart
       from the 2f0 resonance.
     - pa bench printing phase_shift_deg at every corner: runs. The recorded
       run with the MIM doubled and the network retuned (``make
       mim-doubled``, doc/mim_doubled.md): the phase shift stays at 10.6 deg
       on transistors at tt.
   * - R7
     - major
     - VCAS decoupling of 20 times Cgd lets the in-phase 2f0 term ripple VCAS
       by 2 to 3%, and a code step of 0 to 127 droops it by 2 to 4%, which a
       30 ns run never sees settle.
     - 74 pF on VCAS and 380 ohm at the tap (28 ns). A run counts only once
       VCAS moves less than 0.1% between its last two windows.
     - pa bench printing vcas_ripple_pct and vcas_drift_pct at every corner,
       with the code stepping from 16 to 127 while the carrier runs; wake
       bench at every corner: run. Behind the drawn routing's resistance the
       ripple is 3.0% at tt and 4.2% at ff_hot, above the 1% budget
       (pending).
   * - R8
     - major
     - The model's phase starts at the pre-drivers while the transistors'
       phase is taken at the carrier source, about 90 deg earlier.
     - The model adds the carrier-path delay from a driver-chain run at the
       same corner, and both phases are taken against the carrier source.
     - Agreement bench at tt: runs. The driver run of the model's
       characterisation gives the carrier at the pre-drivers with its delay.
   * - R9
     - major
     - Codes pass only after READY, so every whole-circuit run first wakes
       up, and with the carrier running through the wake one run costs
       about 200 CPU minutes.
     - The carrier stays parked until READY and the time step follows the
       truncation error, so the wake takes long steps. The pa bench's code
       16 reaches the pre-drivers with the carrier parked, which starts 29 ns
       before code 127's edge, and code 127 runs for 30 ns.
     - CPU time of each bench, recorded in the README: runs.
   * - R10
     - minor
     - A carrier stuck high at code 127 puts about 70 mA of DC through one
       drain bus at ff_hot.
     - Drain buses sized for 70 mA in the layout. The README states that
       the carrier must run whenever EN is high.
     - pa variant with the carrier held high (``make carrier-stuck``,
       recorded in doc/layout.md): 92.7 mA a side at ff_hot, every drawn
       part within the kit's DC figures.
   * - R11
     - minor
     - The power and efficiency budgets used different switching
       efficiencies.
     - One basis, I_DC = pi V1 / 2R, with an overlap loss.
     - pa bench printing vddpa_mw and vdd_mw apart: runs.
   * - R12
     - minor
     - A 40 ns slack target can only be a setup figure. The synchroniser's
       hold slack is about 0.1 ns.
     - Setup and hold targets are stated apart.
     - The flow bench prints the worst of setup and hold at the slow and
       fast corners, routed, with a 5% derate: runs. Hold sets both.
   * - S1
     - major
     - A duty-cycled chip drops EN and stops CLK and the carrier together.
       Clearing the codes, dropping BIAS_EN and raising SLEEP needed clock
       edges, so the PA stayed on at up to 70 mA through the whole sleep.
     - EN low clears the synchroniser, the sequencer and the code registers
       asynchronously (release only through the synchroniser), so sleep is
       entered with no clock edge. CLK need not run after EN falls.
     - A d_cosim run of the logic with the clock stopped as EN falls showed
       every code line, BIAS_EN and READY low within 0.5 ns; that run was
       not kept. The logic bench checks it, with the clock stopped as EN
       falls: runs.
   * - S2
     - major
     - The benches left the core ground ideal. The even-mode 2f0 current
       returns through that ground, and 0.5 nH there moves the even-mode
       resonance from 4.88 to about 3.8 GHz, which pins the even mode.
     - Every bench puts 0.5 nH and 0.1 ohm in the core ground. The network
       now sits on the die and closes the even mode there (D1). Drain and
       VCAS figures are taken against the core ground.
     - pa, wake and sleep benches, and the network's ac bench: run.
   * - D1
     - major
     - The even-mode resonance at 2f0 rested on the package leads, because
       the network's bypass returned to board ground. Solved from the
       element values, the even-mode impedance at 4.88 GHz was 1314 ohm per
       drain with the core ground lead alone, 173 ohm with the supply leads
       as well, and 57 ohm with no lead in the loop. The same die-ground
       bounce put up to 2.35 V across thin gate oxide at ff_hot, since the
       carrier and the logic referred to board ground.
     - The network is on the die. Its bypass, shunt capacitor and secondary
       return to die ground, the output reaches the load through a 1 nH
       bond wire, and the feed tunes the even mode at 4.88 GHz without any
       lead. The carrier and the logic refer to die ground.
       benches/tune_network.py retuned the network on the extracted drain
       capacitance (0.77 pF a drain against 0.52 pF on the first schematic)
       and on the 140 ohm load of the trade map.
     - Network ac bench in the board's arrangement, pa at every corner on
       the extracted array (CI), and ``make leads`` (pa at tt and ss_hot
       over leads of 0.25 to 0.75 nH and drain capacitance within 10%,
       doc/leads.md): run. Moving the bypass to die ground brought a
       resonance of the bypass with the leads near f0/2, now damped by a
       drain-supply snubber, and showed that the driver chain had no
       margin at ss and -40 C: with the VDD and ground leads it fell into
       a 305 MHz limit cycle at code 127 (+9.16 dBm). The chain and the
       pre-drivers were resized (design failure note *Supply and ground
       resonances at ss_cold*).
   * - D2
     - major
     - VCAS was one ideal node, while the drains push 23 to 28 mA of 2f0
       current into it and each side about 14 mA at f0 in antiphase. Every
       ohm between a cascode gate and its decoupling adds about 1.5% of
       ripple, and a capacitance-only extraction never shows it.
     - In the drawn array each P cascode gate is strapped to its N twin
       across the mirror axis on a met1 plane, and 5.6 pF of VCAS
       decoupling is spread along the band between the rows. The routing
       from the VCAS pin to the farthest cell, 0.70 ohm by hand from the
       drawn widths, sits in the core between the bias and the array, so
       every cell sees the farthest cell's resistance.
     - pa at every corner prints the VCAS ripple behind that resistance
       (CI). The ripple is above our 1% budget (pending, with its
       figures).
   * - D3
     - minor
     - The VDD decoupling's 10 um fingers act as distributed lines at
       2.44 GHz (omega R C about 40 a finger), so silicon would ripple three
       to four times what the quasi-static model shows.
     - Fingers 1 um long and 7 um wide (omega R C under 1 at 2f0), in 22
       devices that stay within the models' width range.
     - pa at every corner prints the VDD ripple at the die (CI).
   * - D4
     - minor
     - pa, wake and sleep each repeated the supplies, leads, core, network
       and load.
     - One board include, benches/board.spice, with the lead inductance as
       the parameter ``lead``.
     - pa, wake and sleep through the include: run.
   * - C1
     - minor
     - At ff, -40 C and high supplies, a crossing the signed-off corners
       leave out, the unit current is 2.8 times that of ss_hot, and the step
       from code 16 to 127 fell to 10.08 dB on the first schematic.
     - None in the circuit. The trade map chose the width and load with the
       most even margin between ss_hot output and ff_hot step, and the
       final design gives 10.24 dB there on the extracted array.
     - ``make crossed`` and the pa bench at that corner on the extracted
       array (doc/corners.md): run, outside CI.
   * - C2
     - minor
     - At tt and -40 C the phase shift from code 127 to 16 reached 18.2 deg
       on the first schematic, the largest of any corner.
     - None needed: the final design gives 10.3 deg there on the extracted
       array.
     - ``make crossed`` and the pa bench at that corner on the extracted
       array (doc/corners.md): run, outside CI.
   * - V1
     - major
     - Die VDD rose above the thin-oxide rating of 1.98 V at ff_hot: 2.034 V
       after the code step from 16 to 127, 2.004 V at carrier start and
       2.116 V when EN fell with the carrier running (2.149 V with 0.75 nH
       leads). The 166 pF of VDD decoupling rang with the leads at about
       374 MHz, undamped.
     - A 2.2 ohm poly resistor in series with 664 pF of MOS capacitance
       across die VDD damps the loop, the bias headers turn on over about
       20 ns, and a soft stop takes over the core's current as EN falls and
       lets it decay over about 40 ns (cells/coira_core.spice,
       cells/coira_bias.spice). At ff_hot the board's VDD is itself 1.98 V,
       and 1.4 to 3.2 mV of ring after the carrier starts is left on the
       en_fall record. A code step down with the carrier running, which no
       bench makes, goes further over (datasheet, Ratings and stress).
       Three attempts (doc/die_vdd.md) leave both rows out of reach and
       printed as unmet.
     - en_fall bench at every corner with 0.5 and 0.75 nH leads (row
       vdd_die_en_fall), and die VDD over the whole pa record (row
       vdd_die_code_step): run in CI, 1.9832 and 1.981 V at ff_hot, out of
       reach and pending.
   * - V2
     - major
     - Supply power at tt was 117.7 mW, 2.3 mW under the limit, with the
       undrawn wire loads still estimates and a varactor bank to come.
     - VDD power by block (doc/power.md): the pre-drivers of the selected
       cells take 31.2 mW of 48.8, the driver chain 17.2, the cross-coupled
       pairs 0.7. Six trials on the chain and the pre-drivers saved up to
       6 mW, and each lost the output at ss_hot or the phase shift. Four
       more (G to J) kept a bias ladder of four times the resistance and
       the driver's third cross-coupled pair halved, 0.54 mW less at tt
       with the phase shift lower at every corner run. The switch width,
       with a new layout, is the lever left for 110 mW.
     - ``make power-split`` and ``make wire-margin`` (doc/power.md,
       doc/wire_margin.md): run. The wire margin is met at 119.86 mW
       (commit cfce5d1). 110 mW is missed at 117.18 mW, out of reach after
       ten recorded trials, and pending.
   * - V3
     - major
     - The pa measurement could not see a subharmonic: 0.5 V at f0/2, f0/4
       or f0/8 passed its settling test.
     - benches/measure.py searches the last 32 periods of each record at
       every k f0/8 (k 1 to 15, not 8), on the load and across the drains,
       refuses a record over -40 dBc and prints subharmonic_dbc.
     - tests/test_measure.py feeds a divide-by-two record (refused) and
       clean records (passed), and pa prints the figure at every corner:
       runs in CI.
   * - V4
     - minor
     - Stress maxima came from the settled windows only: the thin-switch
       drain reached 1.491 V at carrier start at ff_hot against a printed
       1.39 V.
     - Thin-switch drain, cascode drain and die VDD maxima are taken over
       the whole record, wake and carrier start included. The datasheet's
       stress figures follow.
     - tests/test_measure.py places spikes before the windows; pa prints
       switch_drain_max_v, drain_max_v and vdd_die_max_v, and the row
       switch_drain_stress holds the thin switch to 1.98 V: runs in CI.
   * - V5
     - major
     - The model's phase error grows toward low codes, up to 2.66 deg below
       code 16 at tt, and it jumps up to 3 deg between neighbouring codes
       under 10.
     - Mended in part. The network's impedance is taken from half the
       drains' difference, each cell weight and side keeps its own current
       phase, the carrier's delay follows die VDD, and the swing is solved
       as the drain's amplitude (doc/model.md). The jumps at low codes are
       gone (0.3 deg between codes 17 and 18 at ss_hot). 1 deg at every
       code and corner is out of reach after four attempts, and the phase
       bench corrects its words from transistor points.
     - ``make agree-corners`` at codes 16, 32, 64 and 127 at all four
       corners (model of commit 2c68bd7): 2.80 deg and 0.212 dB at worst,
       recorded in doc/model.md; the agreement rows at tt in CI: run.
   * - V6
     - minor
     - The third harmonic at the load was -22.0 dBc at ff_hot and the
       datasheet did not say what a product must add.
     - A series L-C trap for 3f0 (1 nH, 0.47 pF MIM) from the secondary to
       die ground, the network retuned. It costs 0.016 dB or less of output
       at every corner and brings the third harmonic to -38.6 dBc or lower,
       but adds 1.4 deg of phase shift at ff_hot (doc/harmonics.md). The
       datasheet states the rejection still needed at 2f0 and 3f0.
     - pa prints h2_dbc and h3_dbc at every corner (CI); the network ac
       bench prints the transfer at 2f0 and 3f0: run.
   * - P1
     - blocker
     - Phase words taken from a model whose AM-PM falls 1.9 to 4.2 deg short
       of the transistors' would miss the 2 deg target at ss_hot and
       ff_hot.
     - The model's phase to come within 1 deg at codes 16, 32, 64 and 127 at
       every corner before the table is trusted. It does at ss_cold and
       ss_hot but not at tt and ff_hot (1.98 and 2.80 deg), so at those
       corners the phase bench runs the whole circuit with the model's
       words, bends the model's curve by the errors it finds at codes 16
       and 64, chooses the words again and reruns the codes whose word
       moved.
     - ``make agree-corners`` (doc/model.md): run. The phase bench prints
       first_pass_residual_deg, the corrections at codes 16 and 64 and
       residual_deg at tt and ff_hot in CI: runs.
   * - P2
     - major
     - A table indexed by the code's upper bits is too coarse, and a 16 ps
       range is used up at ff_hot.
     - 32 entries interpolated at CODE[1] (rtl/coira_phase_table.sv), 18 ps
       of range at ff_hot (row phase_range), the table's and the bank's
       sleep leakage budgeted at 2 uA. The sleep bench runs the core and
       the 679-cell logic as two transients, since one transient of both
       would take about 100 CPU-minutes.
     - The phase bench's model over every code at every corner
       (phase_model_residual) and the sleep bench with the table and the
       bank (0.4799 uA at ff_hot, the two 0.07 uA of it, doc/phase_table.md):
       run, in CI.
   * - P3
     - major
     - The CPU budget did not add up: the model's 24 runs and the
       binary-weight fault's 20 reruns alone were 120 CPU-min.
     - The model's characterisation cut to about half its CPU, the fault
       aimed at the row monotonic_nominal, which runs the model once, and
       the pa, agree and sleep records shortened (doc/signoff_cost.md).
     - CPU-minutes of every bench and CI's wall time in the README, from a
       clean-clone run: run. After a second round of cuts (the pa and
       agree records shortened, tables shared between benches, the ladder
       fault aimed at a DC row), 29.2 minutes and 168 CPU-minutes at commit
       2ecef2b, and 31.1 minutes and 188 CPU-minutes in a second run of
       the same design. With the phase compensation in and a third round
       of cuts (the seeds share the model's driver, network and wake runs,
       the sleep bench runs two transients), 49.0 minutes and 314
       CPU-minutes at commit 753eac0: over the 30 minutes and the 150
       CPU-minutes, and pending.
   * - P4
     - major
     - A bank of 15 cap_var units on S1 stops the N path at words 8 to 15 at
       ss, -40 C and 1.5 V, and word 0 is not the signed chain.
     - Both first stages act as inverters with their series sleep devices
       three and four times the signal device, and cross-coupled pair 1 is
       doubled (doc/phase_bank.md). The chain switches at every word at
       1.5 V at every corner. CARN's duty cycle at word 15 at ss_hot is
       46.0%, under the 47% set, and the step between words is above
       1.2 ps, which 15 equal units cannot give with 18 ps of range: both
       stand as out of reach after three recorded attempts each
       (doc/phase_step/, doc/carrier_duty/).
     - The driver bench sweeps every word at every corner and checks 1.5
       and 1.45 V (rows phase_range, phase_step, carrier_duty_low,
       carrier_duty_high, chain_low_vdd), and the pa bench holds PT_EN low
       at every corner: runs, in CI.
   * - P5
     - major
     - An assembled core gets no DRC, LVS or extraction unless listed, and a
       flat pre-driver leaf would stop the model's cell runs.
     - The core's own configuration and the model's cell runs on the drawn
       pre-drivers.
     - Not built yet.
