COIRA core in sleep with the carrier running

.include $ROOT/benches/board.spice

* CARRIER
* 2.44 GHz from a 50 ohm source on each side, 30 ps edges.
VRFP RFPSRC VSS PULSE(0 {vdd} 0 30p 30p 174.92p 409.84p)
VRFN RFNSRC VSS PULSE({vdd} 0 0 30p 30p 174.92p 409.84p)
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* LOGIC OUTPUTS
* The levels that the logic holds while EN is low, on the die's rails, so
* that any current into the core's control inputs is drawn from the supplies.
RT0 VSS T0 1
RT1 VSS T1 1
RT2 VSS T2 1
RT3 VSS T3 1
RT4 VSS T4 1
RT5 VSS T5 1
RT6 VSS T6 1
RT7 VSS T7 1
RT8 VSS T8 1
RT9 VSS T9 1
RT10 VSS T10 1
RT11 VSS T11 1
RT12 VSS T12 1
RT13 VSS T13 1
RT14 VSS T14 1
RT15 VSS T15 1
RT16 VSS T16 1
RT17 VSS T17 1
RT18 VSS T18 1
RT19 VSS T19 1
RT20 VSS T20 1
RT21 VSS T21 1
RT22 VSS T22 1
RT23 VSS T23 1
RT24 VSS T24 1
RT25 VSS T25 1
RT26 VSS T26 1
RT27 VSS T27 1
RT28 VSS T28 1
RT29 VSS T29 1
RT30 VSS T30 1
RB0 VSS B0 1
RB1 VSS B1 1
RPH0 VSS PH0 1
RPH1 VSS PH1 1
RPH2 VSS PH2 1
RPH3 VSS PH3 1
RPH4 VSS PH4 1
RPH5 VSS PH5 1
RPH6 VSS PH6 1
RPH7 VSS PH7 1
RPH8 VSS PH8 1
RPH9 VSS PH9 1
RPH10 VSS PH10 1
RPH11 VSS PH11 1
RPH12 VSS PH12 1
RPH13 VSS PH13 1
RPH14 VSS PH14 1
RBIASEN VSS BIAS_EN 1
RPRECHARGE VSS PRECHARGE 1
RSLEEPB VSS SLEEP_B 1
RSLEEP VDD SLEEP 1

* TIME STEP
* Truncation error sets the step, with a loose trtol of 20, since the
* currents are averaged over whole clock periods. Sparse 1.3 and not KLU:
* under KLU the first Newton steps of the operating point took the phase
* bank's varactors out of their model's range.
.options trtol=20

* RECORD
* Two windows of one clock period after a lead-in of 30 ns: 30 to 80 ns and
* 80 to 130 ns.
.control
save i(vvdd) i(vvddpa)
tran 1n 130n
let ivdd = -i(vvdd)
let ivddpa = -i(vvddpa)
set wr_singlescale
set wr_vecnames
wrdata sleep_core.txt ivdd ivddpa
.endc
.end
