COIRA die VDD at carrier start, the code step from 0 to 127 and EN falling with the carrier running

.include $ROOT/benches/board.spice
.include $ROOT/benches/coira_logic_cosim.spice

.param vdd=1.8 vddpa=1.5
.param f0=2.44e9

* TIMELINE
* As in the pa bench up to the first code edge at 760 ns, which brings code 127
* straight from zero. EN falls after 20 ns of code 127, once the ring of the
* carrier start has died, and the record ends 40 ns later, past the top of
* the soft stop's decay near 810 ns. A record that ended 15 ns after EN fell
* missed that top. Run to 835 ns at ff_hot, die VDD only fell after 813 ns.
.param tcarrier=758n tfall=780n tend=820n
.csparam tend={tend}

* CARRIER
* Keeps running after EN falls, so that only the logic parks the driver chain.
VRFP RFPSRC VSS PULSE(0 {vdd} {tcarrier} 30p 30p {0.5/f0-30p} {1/f0})
VRFN RFNSRC VSS PULSE({vdd} 0 {tcarrier} 30p 30p {0.5/f0-30p} {1/f0})
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* LOGIC
VCLK CLK VSS PULSE(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
VRST RST_N VSS {vdd}
VEN EN VSS PWL(0 0 0.2n {vdd} {tfall} {vdd} {tfall+0.2n} 0)
VCODE CODE VSS {vdd}
VPTOFF PTOFF VSS 0   $ phase compensation off, table not loaded
XLOGIC CLK RST_N EN CODE CODE CODE CODE CODE CODE CODE PTOFF PTOFF PTOFF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDD VSS coira_logic_cosim

* TIME STEP
* The pa bench's settings, so that both benches see the same carrier start.
.options trtol=1 method=gear

.control
save v(vdd) v(vss)
tran 1n $&tend

* DIE VDD
* Over the whole record, the parked wake included. A failed measure keeps
* the value set before it, so both start out of range and are checked.
let vdd_die = v(vdd) - v(vss)
let vdd_die_max_v = -1
let vdd_die_min_v = -1
meas tran vdd_die_max_v max vdd_die
meas tran vdd_die_min_v min vdd_die
foreach name vdd_die_max_v vdd_die_min_v
  if $name > 0
  else
    echo "error: $name was not measured"
    quit 1
  end
end
print vdd_die_max_v vdd_die_min_v

set wr_singlescale
set wr_vecnames
wrdata en_fall.txt vdd_die
.endc

.end
