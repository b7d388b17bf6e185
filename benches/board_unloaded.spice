.include $ROOT/cells/coira_core.spice
.include $ROOT/benches/network.spice

.param lead=0.5n   $ estimate of each package lead
.param cdrain=0.85p cdrain_shift=0   $ drain capacitance the network is tuned on, and a fraction of it added per drain

* SUPPLIES AND LEADS
VVDD VDDBOARD 0 {vdd}
LVDD VDDBOARD VDDLEAD {lead}
RVDD VDDLEAD VDD 0.1
LVSS VSS VSSLEAD {lead}
RVSS VSSLEAD 0 0.1
VVDDPA VDDPABOARD 0 {vddpa}
LVDDPA VDDPABOARD VDDPALEAD {lead}
RVDDPA VDDPALEAD VDDPA 0.1
CDIE VSS 0 1p   $ estimate of the die's capacitance to the board's ground plane through the package

* CORE
XCORE RFP RFN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B DRAINP DRAINN VDD VSS coira_core

* DRAIN CAPACITANCE SHIFT
* Zero unless a sweep sets cdrain_shift. A negative value gives a negative
* capacitor, which ngspice integrates without complaint while the drain's net
* capacitance stays positive.
CSHIFTP DRAINP VSS {cdrain*cdrain_shift}
CSHIFTN DRAINN VSS {cdrain*cdrain_shift}

* OUTPUT NETWORK AND BOND WIRE
* The network is on the die and returns to the core ground. The load, on the
* board from LOAD to board ground, is the including deck's, and its current
* comes back to the die through the leads.
XNETWORK DRAINP DRAINN VDDPA OUT VSS coira_network
LBOND OUT BOND 1n   $ estimate of the output bond wire
RBOND BOND LOAD 0.15
