COIRA carrier stuck high at code 127, DC current of each drain bus

.include $ROOT/benches/board.spice
.include $ROOT/benches/coira_logic_cosim.spice

.param vdd=1.8 vddpa=1.5

* TIMELINE
* As in the pa bench, code 127 reaches the pre-drivers at 760 ns. The carrier
* leaves its parked state 2 ns before and stops with the P path high, so
* every P-side cell conducts DC.
.param tcarrier=758n

* CARRIER
VRFP RFPSRC VSS PWL(0 0 {tcarrier} 0 {tcarrier+30p} {vdd})
VRFN RFNSRC VSS PWL(0 {vdd} {tcarrier} {vdd} {tcarrier+30p} 0)
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* LOGIC
VCLK CLK VSS PULSE(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
VRST RST_N VSS {vdd}
VEN EN VSS PWL(0 0 0.2n {vdd})
VCODE CODE VSS {vdd}
VPTOFF PTOFF VSS 0   $ phase compensation off, table not loaded
XLOGIC CLK RST_N EN CODE CODE CODE CODE CODE CODE CODE PTOFF PTOFF PTOFF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDD VSS coira_logic_cosim

* Gear integration, as in the pa bench.
.options trtol=1 method=gear

.control
save l.xnetwork.lprimaryp#branch l.xnetwork.lprimaryn#branch

* RECORD
* The currents are taken over the last 20 ns of 140 ns at code 127. At ff_hot
* the stuck side's mean moved by 0.01% between the last two 20 ns windows.
tran 1n 900n
* Current into each drain from the centre tap through the primary halves.
let ip = -l.xnetwork.lprimaryp#branch
let in = l.xnetwork.lprimaryn#branch
set wr_singlescale
set wr_vecnames
wrdata stuck.txt ip in
.endc
.end
