COIRA at code 127 into a mismatched load

.include $ROOT/benches/board_unloaded.spice
.include $ROOT/benches/coira_logic_cosim.spice

.param vdd=1.8 vddpa=1.5
.param f0=2.44e9

* LOAD
* A parallel R with an L or a C that gives the reflection coefficient at the
* load pin at f0. The element not needed is left at 1 H or 1e-18 F, out of
* the way. Harmonics see the same elements, not the same reflection.
.param load_phase=0   $ angle of the reflection coefficient, degrees
.param reflection=0.5   $ VSWR 3:1
.param radian=0.017453292519943295 load_omega={6.283185307179586*f0}
.param gamma_re={reflection*cos(load_phase*radian)}
.param gamma_im={reflection*sin(load_phase*radian)}
.param denominator={(1+gamma_re)*(1+gamma_re)+gamma_im*gamma_im}
.param load_conductance={(1-reflection*reflection)/(50*denominator)}
.param load_susceptance={-2*gamma_im/(50*denominator)}
RLOAD LOAD LOADSENSE {1/load_conductance}
VLOADSENSE LOADSENSE 0 0
CLOAD LOAD 0 {max(load_susceptance, 0)/load_omega + 1e-18}
LLOAD LOAD 0 {load_susceptance < 0 ? -1/(load_omega*load_susceptance) : 1}

* TIMELINE
* As in the pa bench, but code 127 straight from zero: the first code reaches
* the pre-drivers on the clock edge at 760 ns, and the record ends a clock
* later.
.param tcarrier=758n

* CARRIER
VRFP RFPSRC VSS PULSE(0 {vdd} {tcarrier} 30p 30p {0.5/f0-30p} {1/f0})
VRFN RFNSRC VSS PULSE({vdd} 0 {tcarrier} 30p 30p {0.5/f0-30p} {1/f0})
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

.options trtol=1 method=gear

.control
save v(load) i(vloadsense) v(rfpsrc) v(rfnsrc) v(drainp) v(drainn) v(xcore.vcas) v(vss)
+ i(vvddpa) i(vvdd) v(vddpaboard) v(vddboard) v(vdd)
+ v(xcore.xarray.xp0.mid) v(xcore.xarray.xn0.mid) v(xcore.xarray.xp31.mid) v(xcore.xarray.xp32.mid)
tran 1n 810n
let out = v(load)
let iload = i(vloadsense)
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
set wr_singlescale
set wr_vecnames
wrdata vswr.txt out iload carrier drainp drainn vcas ivddpa ivdd vddpa_v vdd_v vdd_die swdrain_p0 swdrain_n0 swdrain_p31 swdrain_p32
.endc
.end
