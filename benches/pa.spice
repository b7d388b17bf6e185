COIRA whole PA at code 16 and code 127 into 50 ohm

.include $ROOT/benches/board.spice
.include $ROOT/benches/coira_logic_cosim.spice

.param vdd=1.8 vddpa=1.5
.param f0=2.44e9

* TIMELINE
* EN rises at t = 0. The logic releases BIAS_EN at 110 ns and READY at 710 ns,
* and code 16 reaches the pre-drivers on the clock edge at 760 ns. The carrier
* stays parked until 780 ns, so code 16 runs 29 ns with the carrier before the
* next edge, as long as code 127 needs to settle after it. Code 127 runs from
* that edge, and its record ends 30 ns later (72 carrier periods).
.param tcarrier=780n tswitch=785n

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
VCODEHIGH CODEHIGH VSS {vdd}
VCODESTEP CODESTEP VSS PWL(0 0 {tswitch} 0 {tswitch+0.2n} {vdd})
VPTOFF PTOFF VSS 0   $ phase compensation off, table not loaded
XLOGIC CLK RST_N EN CODESTEP CODESTEP CODESTEP CODESTEP CODEHIGH CODESTEP CODESTEP PTOFF PTOFF PTOFF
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
+ v(xcore.xarray.xp0.mid) v(xcore.xarray.xn0.mid) v(xcore.xarray.xp31.mid) v(xcore.xarray.xp32.mid)
set wr_singlescale
set wr_vecnames

* RECORDS
* Drain, VCAS and switch voltages are taken against die ground, which the
* load current moves through the leads. The run stops at the end of
* code 16, writes that record and resumes.
let tend16 = 809e-9
let tend127 = 840e-9
stop when time > $&tend16
tran 1n $&tend127
set resumed = 0
foreach record pa_code16.txt pa_code127.txt
  if $resumed = 1
    delete all
    resume
  end
  set resumed = 1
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
  let swdrain_n0 = v(xcore.xarray.xn0.mid) - v(vss)
  let swdrain_p31 = v(xcore.xarray.xp31.mid) - v(vss)
  let swdrain_p32 = v(xcore.xarray.xp32.mid) - v(vss)
  wrdata $record out carrier drainp drainn vcas ivddpa ivdd vddpa_v vdd_v vdd_die swdrain_p0 swdrain_n0 swdrain_p31 swdrain_p32
end
.endc
.end
