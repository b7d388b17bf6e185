COIRA logic in sleep with the amplitude clock running

* The kit's standard cells, which the logic's netlist instantiates
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/coira_logic_cells.spice

* SUPPLY
* The core's sleep current is a fraction of a uA, so die VDD sits at the
* board's within nanovolts, and the logic is fed from an ideal source.
VLOGIC VDD 0 {vdd}

* LOGIC
* EN low with the amplitude clock running and code 127 at the pins. The logic
* is its synthesized netlist of kit cells (make logic-cells).
VCLK CLK 0 PULSE(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
VRST RST_N 0 {vdd}
VEN EN 0 0
VCODE CODE 0 {vdd}
VPTOFF PTOFF 0 0
XLOGIC CLK RST_N EN CODE CODE CODE CODE CODE CODE CODE PTOFF PTOFF PTOFF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDD 0 coira_logic

.options klu trtol=20

* RECORD
* The same windows as the core's record.
.control
save i(vlogic)
tran 1n 130n
let ilogic = -i(vlogic)
set wr_singlescale
set wr_vecnames
wrdata sleep_logic.txt ilogic
.endc
.end
