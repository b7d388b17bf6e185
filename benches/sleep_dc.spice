COIRA core current in sleep at DC, with the logic's sleep levels forced

.include $ROOT/benches/board.spice

.param vdd=1.8 vddpa=1.5

* CARRIER
* Parked, through the 50 ohm sources of the pa bench.
VRFP RFPSRC VSS 0
VRFN RFNSRC VSS {vdd}
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* LOGIC OUTPUTS
* The levels that the logic holds while EN is low: no segment selected, bias
* and precharge off, SLEEP high.
VT T0 VSS 0
RT1 T0 T1 1
RT2 T0 T2 1
RT3 T0 T3 1
RT4 T0 T4 1
RT5 T0 T5 1
RT6 T0 T6 1
RT7 T0 T7 1
RT8 T0 T8 1
RT9 T0 T9 1
RT10 T0 T10 1
RT11 T0 T11 1
RT12 T0 T12 1
RT13 T0 T13 1
RT14 T0 T14 1
RT15 T0 T15 1
RT16 T0 T16 1
RT17 T0 T17 1
RT18 T0 T18 1
RT19 T0 T19 1
RT20 T0 T20 1
RT21 T0 T21 1
RT22 T0 T22 1
RT23 T0 T23 1
RT24 T0 T24 1
RT25 T0 T25 1
RT26 T0 T26 1
RT27 T0 T27 1
RT28 T0 T28 1
RT29 T0 T29 1
RT30 T0 T30 1
RB0 T0 B0 1
RB1 T0 B1 1
RPH0 T0 PH0 1
RPH1 T0 PH1 1
RPH2 T0 PH2 1
RPH3 T0 PH3 1
RPH4 T0 PH4 1
RPH5 T0 PH5 1
RPH6 T0 PH6 1
RPH7 T0 PH7 1
RPH8 T0 PH8 1
RPH9 T0 PH9 1
RPH10 T0 PH10 1
RPH11 T0 PH11 1
RPH12 T0 PH12 1
RPH13 T0 PH13 1
RPH14 T0 PH14 1
VBIASEN BIAS_EN VSS 0
VPRECHARGE PRECHARGE VSS 0
VSLEEP SLEEP VSS {vdd}
VSLEEPB SLEEP_B VSS 0

* RECORD
.control
op
let core_ua = -1e6 * (i(vvdd) + i(vvddpa))
let vdd_ua = -1e6 * i(vvdd)
let vddpa_ua = -1e6 * i(vvddpa)
print core_ua
print vdd_ua
print vddpa_ua
.endc
.end
