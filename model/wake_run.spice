COIRA model characterisation: VCAS wake and sleep currents of the core

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coira_core.spice

* SUPPLIES
VVDD VDD 0 {vdd}
VDRAINP DRAINP 0 {vddpa}
VDRAINN DRAINN 0 {vddpa}

* SEQUENCE
* As the logic drives it: BIAS_EN rises and SLEEP falls 10 ns in, PRECHARGE
* follows for four 50 ns clocks, and the core returns to sleep at 500 ns.
* The carrier is parked and every code line is low.
VBIASEN BIAS_EN 0 PWL(0 0 10n 0 10.1n {vdd} 500n {vdd} 500.1n 0)
VSLEEPB SLEEP_B 0 PWL(0 0 10n 0 10.1n {vdd} 500n {vdd} 500.1n 0)
VSLEEP SLEEP 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 500n 0 500.1n {vdd})
VPRECHARGE PRECHARGE 0 PWL(0 0 10n 0 10.1n {vdd} 210n {vdd} 210.1n 0)
VRFP RFPSRC 0 0
VRFN RFNSRC 0 {vdd}
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50
VLOW LOW 0 0
XCORE RFP RFN
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ BIAS_EN PRECHARGE SLEEP SLEEP_B DRAINP DRAINN VDD 0 coira_core

.control
set num_threads=1
save v(xcore.vcas) i(vvdd) i(vdrainp) i(vdrainn)
tran 0.5n 700n
let vcas = v(xcore.vcas)
let ivdd = -i(vvdd)
let ivddpa = -i(vdrainp) - i(vdrainn)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vcas ivdd ivddpa
.endc
.end
