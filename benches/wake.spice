COIRA wake from sleep, VCAS loaded by the whole array

.include $ROOT/benches/board.spice
.include $ROOT/benches/coira_logic_cosim.spice

.param vdd=1.8 vddpa=1.5

* CARRIER, PARKED
VRFP RFPSRC VSS 0
VRFN RFNSRC VSS {vdd}
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* LOGIC
* EN rises at t = 0. Codes stay at zero: the cells are off, and every
* cascode gate loads VCAS.
VCLK CLK VSS PULSE(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
VRST RST_N VSS {vdd}
VEN EN VSS PWL(0 0 0.2n {vdd})
VCODE CODE VSS 0
VPTOFF PTOFF VSS 0   $ phase compensation off, table not loaded
XLOGIC CLK RST_N EN CODE CODE CODE CODE CODE CODE CODE PTOFF PTOFF PTOFF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDD VSS coira_logic_cosim

.control
save v(en) v(xcore.vcas) v(vss)
tran 0.5n 1.5u
let en = v(en) - v(vss)
let vcas = v(xcore.vcas) - v(vss)
set wr_singlescale
set wr_vecnames
wrdata wake.txt en vcas
.endc
.end
