COIRA sleep current with the clock and the carrier running

.include $ROOT/benches/board.spice
.include $ROOT/build/logic/coira_logic_cells.spice

.param vdd=1.8 vddpa=1.5

* CARRIER
* 2.44 GHz from a 50 ohm source on each side, 30 ps edges.
VRFP RFPSRC VSS PULSE(0 {vdd} 0 30p 30p 174.92p 409.84p)
VRFN RFNSRC VSS PULSE({vdd} 0 0 30p 30p 174.92p 409.84p)
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* LOGIC
* EN low with the amplitude clock running and code 127 at the pins. The logic
* is its synthesized netlist of kit cells (make logic-cells), fed from the
* die's VDD through VLOGIC, which measures its share.
* Each clock edge draws charge through the leads, and the supply rings for
* tens of nanoseconds, so the current is steady only over whole clock periods.
* measure.py takes its two windows as 122 carrier periods, exactly one clock
* period each (--periods 122 in the bench's post).
VCLK CLK VSS PULSE(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
VRST RST_N VSS {vdd}
VEN EN VSS 0
VCODE CODE VSS {vdd}
VLOGIC VDD VDDLOGIC 0
VPTOFF PTOFF VSS 0   $ phase compensation off, table not loaded
XLOGIC CLK RST_N EN CODE CODE CODE CODE CODE CODE CODE PTOFF PTOFF PTOFF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDDLOGIC VSS coira_logic

* TIME STEP AND SOLVER
* Truncation error sets the step, with a loose trtol of 20. The currents are
* averaged over whole clock periods, and trtol=1, as in the pa bench, took 2.6
* times the CPU a ns for windows 0.007 uA lower (ngspice's default of 7, 1.6 times
* for 0.002 uA lower).
* KLU, because with the logic's transistors in, Sparse 1.3 did not finish
* 100 ns at ff_hot within 30 minutes, and KLU took 13.
.options klu trtol=20

* RECORD
* Two windows of one clock period after a lead-in of 30 ns: 30 to 80 ns and
* 80 to 130 ns. After 10 ns the windows still differed by 0.055 uA, since the
* supply rings from the start and the logic's nodes drift for some 30 ns.
.control
save i(vvdd) i(vvddpa) i(vlogic)
tran 1n 130n
meas tran logic_mean avg i(vlogic) from=80n to=130n
let logic_ua = 1e6 * logic_mean
print logic_ua
let ivdd = -i(vvdd)
let ivddpa = -i(vvddpa)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt ivdd ivddpa
.endc
.end
