COIRA model characterisation: carrier at the pre-drivers, codes 127 and 0

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coira_core.spice

.param f0=2.44e9

* SUPPLIES
* Ideal at the die. The drains sit at VDDPA.
VVDD VDD 0 {vdd}
VDRAINP DRAINP 0 {vddpa}
VDRAINN DRAINN 0 {vddpa}

* CARRIER
* As in the pa bench: 0 to VDD from 50 ohm on each side, 30 ps edges.
VRFP RFPSRC 0 PULSE(0 {vdd} 0 30p 30p {0.5/f0-30p} {1/f0})
VRFN RFNSRC 0 PULSE({vdd} 0 0 30p 30p {0.5/f0-30p} {1/f0})
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* CODE 127, THEN CODE 0, AWAKE
* The selected pre-drivers load the carrier a little more, so the run is made
* at both ends of the code range, and at code 127 once more at a lower VDD.
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VCODE CODE 0 {vdd}
XCORE RFP RFN
+ CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE
+ CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE
+ CODE CODE LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ HIGH LOW LOW HIGH DRAINP DRAINN VDD 0 coira_core

* Steps of 5 ps at most: the delays come within 0.01 ps of a run at 1 ps, at a
* third of its CPU.
.control
set num_threads=1
save v(rfpsrc) v(rfnsrc) v(xcore.carp) v(xcore.carn) i(vvdd)
tran 1p 1.22951n 0 5p
let source = v(rfpsrc) - v(rfnsrc)
let carp = v(xcore.carp)
let carn = v(xcore.carn)
let ivdd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata carrier.txt source carp carn ivdd
destroy all
alter vcode dc = 0
tran 1p 1.22951n 0 5p
let source = v(rfpsrc) - v(rfnsrc)
let carp = v(xcore.carp)
let carn = v(xcore.carn)
let ivdd = -i(vvdd)
wrdata carrier_code0.txt source carp carn ivdd
destroy all

* CODE 127 AT A LOWER VDD
* The leads' resistance lowers die VDD as the code's current rises. This run
* gives the carrier's delay per volt of that drop.
alter vcode dc = @VDD_LOW@
alter vvdd dc = @VDD_LOW@
tran 1p 1.22951n 0 5p
let source = v(rfpsrc) - v(rfnsrc)
let carp = v(xcore.carp)
wrdata carrier_vdd_low.txt source carp
.endc
.end
