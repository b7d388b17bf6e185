COIRA whole PA at codes 16, 64 and 127 into 50 ohm, for the model agreement bench

.include $ROOT/benches/board.spice
.include $ROOT/benches/coira_logic_cosim.spice

.param vdd=1.8 vddpa=1.5
.param f0=2.44e9

* TIMELINE
* As in the pa bench: EN rises at t = 0, READY at 710 ns, and the first code
* reaches the pre-drivers on the clock edge at 760 ns. Codes 16 and 64 run
* for one clock each, and each record ends just before its code changes.
* Code 127 starts on the edge at 860 ns and its record ends 30 ns later, as
* in the pa bench.
.param tcarrier=758n tfirst=785n tsecond=835n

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
VCODE4 CODE4 VSS PWL(0 {vdd} {tfirst} {vdd} {tfirst+0.2n} 0 {tsecond} 0 {tsecond+0.2n} {vdd})
VCODE6 CODE6 VSS PWL(0 0 {tfirst} 0 {tfirst+0.2n} {vdd})
VCODELOW CODELOW VSS PWL(0 0 {tsecond} 0 {tsecond+0.2n} {vdd})
XLOGIC CLK RST_N EN CODELOW CODELOW CODELOW CODELOW CODE4 CODELOW CODE6
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDD VSS coira_logic_cosim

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
+ v(xcore.xarray.xp0.mid)
set wr_singlescale
set wr_vecnames

* RECORD
* Drain, VCAS and switch voltages are taken against die ground. The codes'
* windows end at 809, 859 and 890 ns.
tran 1n 890n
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
wrdata agree.txt out carrier drainp drainn vcas ivddpa ivdd vddpa_v vdd_v vdd_die swdrain_p0
.endc
.end
