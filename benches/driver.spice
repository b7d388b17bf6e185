COIRA driver chain, carrier duty cycle and delay at code 127

.include $ROOT/cells/coira_core.spice

.param vdd=1.8 vddpa=1.5
.param f0=2.44e9

* SUPPLIES
* Ideal at the die, so the figures are those of the chain and its load, not
* of the package ripple that the pa bench carries. The drains sit at VDDPA.
VVDD VDD 0 {vdd}
VDRAINP DRAINP 0 {vddpa}
VDRAINN DRAINN 0 {vddpa}

* CARRIER
* 0 to VDD from a 50 ohm source on each side, 30 ps edges.
VRFP RFPSRC 0 PULSE(0 {vdd} 0 30p 30p {0.5/f0-30p} {1/f0})
VRFN RFNSRC 0 PULSE({vdd} 0 0 30p 30p {0.5/f0-30p} {1/f0})
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* CODE 127, AWAKE
* Every pre-driver switches and every cell conducts in its half period, the
* heaviest load that the chain sees.
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
XCORE RFP RFN
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ HIGH LOW LOW HIGH DRAINP DRAINN VDD 0 coira_core

.control
save v(rfpsrc) v(rfnsrc) v(xcore.carp) v(xcore.carn) v(vdd)
tran 2p 7.5n
let half = mean(v(vdd))/2

* FIFTEENTH PERIOD
* Edges are counted from t = 0, where each path rests in its source's state,
* so each edge of the chain is paired with the source edge that launched it,
* whatever the delay. CARN starts high, so its high half period ends on its
* sixteenth fall.
meas tran carp_source_rise when v(rfpsrc)=$&half rise=15 > /dev/null
meas tran carp_source_fall when v(rfpsrc)=$&half fall=15 > /dev/null
meas tran carp_rise when v(xcore.carp)=$&half rise=15 > /dev/null
meas tran carp_fall when v(xcore.carp)=$&half fall=15 > /dev/null
meas tran carp_next_rise when v(xcore.carp)=$&half rise=16 > /dev/null
meas tran carn_source_rise when v(rfnsrc)=$&half rise=15 > /dev/null
meas tran carn_source_fall when v(rfnsrc)=$&half fall=16 > /dev/null
meas tran carn_rise when v(xcore.carn)=$&half rise=15 > /dev/null
meas tran carn_fall when v(xcore.carn)=$&half fall=16 > /dev/null
meas tran carn_next_rise when v(xcore.carn)=$&half rise=16 > /dev/null

let carp_duty_pct = 100*(carp_fall - carp_rise)/(carp_next_rise - carp_rise)
let carn_duty_pct = 100*(carn_fall - carn_rise)/(carn_next_rise - carn_rise)
let carp_delay_ps = 1e12*(carp_rise - carp_source_rise + carp_fall - carp_source_fall)/2
let carn_delay_ps = 1e12*(carn_rise - carn_source_rise + carn_fall - carn_source_fall)/2
print carp_duty_pct carn_duty_pct carp_delay_ps carn_delay_ps
.endc
.end
