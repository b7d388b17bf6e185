COIRA whole PA at one code into 50 ohm, for the model agreement bench

.include $ROOT/benches/board.spice
.include $ROOT/benches/coira_logic_cosim.spice

.param vdd=1.8 vddpa=1.5
.param f0=2.44e9

* TIMELINE
* EN rises at t = 0 and READY at 710 ns, and the code reaches the
* pre-drivers on the clock edge at 760 ns. The carrier stays parked until
* 780 ns, and the record ends 30 ns later, as in the pa bench.
.param tcarrier=780n

* CODE
* One code a run. benches/agree.py writes this line for each code.
.param code0=0 code1=0 code2=0 code3=0 code4=1 code5=0 code6=0

* CARRIER
* 0 to VDD from a 50 ohm source on each side, 30 ps edges. The carrier and the
* logic refer to die ground, so that the bounce of the die against the board
* never appears across a thin gate.
VRFP RFPSRC VSS PULSE(0 {vdd} {tcarrier} 30p 30p {0.5/f0-30p} {1/f0})
VRFN RFNSRC VSS PULSE({vdd} 0 {tcarrier} 30p 30p {0.5/f0-30p} {1/f0})
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* LOGIC
VCLK CLK VSS PULSE(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
VRST RST_N VSS {vdd}
VEN EN VSS PWL(0 0 0.2n {vdd})
VCODE0 CODE0 VSS {vdd*code0}
VCODE1 CODE1 VSS {vdd*code1}
VCODE2 CODE2 VSS {vdd*code2}
VCODE3 CODE3 VSS {vdd*code3}
VCODE4 CODE4 VSS {vdd*code4}
VCODE5 CODE5 VSS {vdd*code5}
VCODE6 CODE6 VSS {vdd*code6}
VPTOFF PTOFF VSS 0   $ phase compensation off, table not loaded
XLOGIC CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PTOFF PTOFF PTOFF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDD VSS coira_logic_cosim

* TIME STEP
* Truncation error, not a fixed step, sets the step, so the parked wake takes
* long steps. trtol=1 holds the output within 0.01 dB and 1 deg of a 2 ps
* fixed-step run at a quarter of its CPU time. Gear integration, because the
* trapezoidal rule stopped some runs on the extracted array with a time step
* too small at the VDD lead.
.options trtol=1 method=gear

.control
save v(load) v(rfpsrc) v(rfnsrc) v(drainp) v(drainn) v(xcore.vcas) v(vss)
+ i(vvddpa) i(vvdd) v(vddpaboard) v(vddboard) v(vdd)
+ v(xcore.xarray.xp0.mid) v(xcore.carp) v(xcore.carn) v(xcore.gatep0) v(xcore.gaten0)
set wr_singlescale
set wr_vecnames

* RECORD
* Drain, VCAS and switch voltages are taken against die ground.
tran 1n 810n
let out = v(load)
let carrier = v(rfpsrc) - v(rfnsrc)
let drainp = v(drainp) - v(vss)
let drainn = v(drainn) - v(vss)
let vcas = v(xcore.vcas) - v(vss)
let ivddpa = -i(vvddpa)
let ivdd = -i(vvdd)
let vddpa_v = v(vddpaboard)
let vdd_v = v(vddboard)
let vdd_die = v(vdd) - v(vss)
let swdrain_p0 = v(xcore.xarray.xp0.mid) - v(vss)
* carrier and gate phases, for the model's block runs
let carp = v(xcore.carp) - v(vss)
let carn = v(xcore.carn) - v(vss)
let gatep0 = v(xcore.gatep0) - v(vss)
let gaten0 = v(xcore.gaten0) - v(vss)
wrdata agree.txt out carrier drainp drainn vcas ivddpa ivdd vddpa_v vdd_v vdd_die swdrain_p0
+ carp carn gatep0 gaten0
.endc
.end
