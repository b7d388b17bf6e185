COIRA carrier delay through the driver chain at several bank words

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coira_core.spice

.param f0=2.44e9

* SUPPLIES
* Ideal at the die, as in the model's driver run. The drains sit at VDDPA.
VVDD VDD 0 {vdd}
VDRAINP DRAINP 0 {vddpa}
VDRAINN DRAINN 0 {vddpa}

* CARRIER
VRFP RFPSRC 0 PULSE(0 {vdd} 0 30p 30p {0.5/f0-30p} {1/f0})
VRFN RFNSRC 0 PULSE({vdd} 0 0 30p 30p {0.5/f0-30p} {1/f0})
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* CODE 127, AWAKE
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VPH0 PH0 0 0
VPH1 PH1 0 0
VPH2 PH2 0 0
VPH3 PH3 0 0
VPH4 PH4 0 0
VPH5 PH5 0 0
VPH6 PH6 0 0
VPH7 PH7 0 0
VPH8 PH8 0 0
VPH9 PH9 0 0
VPH10 PH10 0 0
VPH11 PH11 0 0
VPH12 PH12 0 0
VPH13 PH13 0 0
VPH14 PH14 0 0
XCORE RFP RFN
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ HIGH LOW LOW HIGH DRAINP DRAINN VDD 0 coira_core

* WORDS
* Three carrier periods a word at steps of 5 ps at most, as in the model's
* driver run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfpsrc) v(rfnsrc) v(xcore.carp) v(xcore.carn)
@WORDS@
.endc
.end
