* PA CORE
* Driver chain, 33 pre-drivers a side, unit array and cascode bias. The
* thermometer lines T0 to T30 select weight-4 cells 0 to 30, B1 the weight-2
* cell (31) and B0 the weight-1 cell (32).

.subckt coira_core RFP RFN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B DRAINP DRAINN VDD VSS

* CARRIER
XDRV RFP RFN SLEEP SLEEP_B PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 CARP CARN VDD VSS coira_driver
CWCP CARP VSS 60f   $ estimate, 300 um of met2 past 33 pre-drivers
CWCN CARN VSS 60f

* PRE-DRIVERS, P SIDE
XPDP0 CARP T0 GATEP0 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP1 CARP T1 GATEP1 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP2 CARP T2 GATEP2 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP3 CARP T3 GATEP3 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP4 CARP T4 GATEP4 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP5 CARP T5 GATEP5 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP6 CARP T6 GATEP6 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP7 CARP T7 GATEP7 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP8 CARP T8 GATEP8 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP9 CARP T9 GATEP9 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP10 CARP T10 GATEP10 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP11 CARP T11 GATEP11 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP12 CARP T12 GATEP12 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP13 CARP T13 GATEP13 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP14 CARP T14 GATEP14 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP15 CARP T15 GATEP15 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP16 CARP T16 GATEP16 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP17 CARP T17 GATEP17 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP18 CARP T18 GATEP18 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP19 CARP T19 GATEP19 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP20 CARP T20 GATEP20 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP21 CARP T21 GATEP21 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP22 CARP T22 GATEP22 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP23 CARP T23 GATEP23 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP24 CARP T24 GATEP24 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP25 CARP T25 GATEP25 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP26 CARP T26 GATEP26 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP27 CARP T27 GATEP27 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP28 CARP T28 GATEP28 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP29 CARP T29 GATEP29 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP30 CARP T30 GATEP30 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDP31 CARP B1 GATEP31 VDD VSS coira_predriver wn=1.333 wp=3 wout=1.4
XPDP32 CARP B0 GATEP32 VDD VSS coira_predriver wn=0.96 wp=2 wout=0.8

* PRE-DRIVERS, N SIDE
XPDN0 CARN T0 GATEN0 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN1 CARN T1 GATEN1 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN2 CARN T2 GATEN2 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN3 CARN T3 GATEN3 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN4 CARN T4 GATEN4 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN5 CARN T5 GATEN5 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN6 CARN T6 GATEN6 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN7 CARN T7 GATEN7 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN8 CARN T8 GATEN8 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN9 CARN T9 GATEN9 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN10 CARN T10 GATEN10 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN11 CARN T11 GATEN11 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN12 CARN T12 GATEN12 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN13 CARN T13 GATEN13 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN14 CARN T14 GATEN14 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN15 CARN T15 GATEN15 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN16 CARN T16 GATEN16 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN17 CARN T17 GATEN17 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN18 CARN T18 GATEN18 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN19 CARN T19 GATEN19 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN20 CARN T20 GATEN20 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN21 CARN T21 GATEN21 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN22 CARN T22 GATEN22 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN23 CARN T23 GATEN23 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN24 CARN T24 GATEN24 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN25 CARN T25 GATEN25 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN26 CARN T26 GATEN26 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN27 CARN T27 GATEN27 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN28 CARN T28 GATEN28 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN29 CARN T29 GATEN29 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN30 CARN T30 GATEN30 VDD VSS coira_predriver wn=2 wp=4.5 wout=2.8
XPDN31 CARN B1 GATEN31 VDD VSS coira_predriver wn=1.333 wp=3 wout=1.4
XPDN32 CARN B0 GATEN32 VDD VSS coira_predriver wn=0.96 wp=2 wout=0.8

* GATE LINES
CWGP0 GATEP0 VSS 3f   $ estimate, 20 um of met1
CWGP1 GATEP1 VSS 3f
CWGP2 GATEP2 VSS 3f
CWGP3 GATEP3 VSS 3f
CWGP4 GATEP4 VSS 3f
CWGP5 GATEP5 VSS 3f
CWGP6 GATEP6 VSS 3f
CWGP7 GATEP7 VSS 3f
CWGP8 GATEP8 VSS 3f
CWGP9 GATEP9 VSS 3f
CWGP10 GATEP10 VSS 3f
CWGP11 GATEP11 VSS 3f
CWGP12 GATEP12 VSS 3f
CWGP13 GATEP13 VSS 3f
CWGP14 GATEP14 VSS 3f
CWGP15 GATEP15 VSS 3f
CWGP16 GATEP16 VSS 3f
CWGP17 GATEP17 VSS 3f
CWGP18 GATEP18 VSS 3f
CWGP19 GATEP19 VSS 3f
CWGP20 GATEP20 VSS 3f
CWGP21 GATEP21 VSS 3f
CWGP22 GATEP22 VSS 3f
CWGP23 GATEP23 VSS 3f
CWGP24 GATEP24 VSS 3f
CWGP25 GATEP25 VSS 3f
CWGP26 GATEP26 VSS 3f
CWGP27 GATEP27 VSS 3f
CWGP28 GATEP28 VSS 3f
CWGP29 GATEP29 VSS 3f
CWGP30 GATEP30 VSS 3f
CWGP31 GATEP31 VSS 3f
CWGP32 GATEP32 VSS 3f
CWGN0 GATEN0 VSS 3f
CWGN1 GATEN1 VSS 3f
CWGN2 GATEN2 VSS 3f
CWGN3 GATEN3 VSS 3f
CWGN4 GATEN4 VSS 3f
CWGN5 GATEN5 VSS 3f
CWGN6 GATEN6 VSS 3f
CWGN7 GATEN7 VSS 3f
CWGN8 GATEN8 VSS 3f
CWGN9 GATEN9 VSS 3f
CWGN10 GATEN10 VSS 3f
CWGN11 GATEN11 VSS 3f
CWGN12 GATEN12 VSS 3f
CWGN13 GATEN13 VSS 3f
CWGN14 GATEN14 VSS 3f
CWGN15 GATEN15 VSS 3f
CWGN16 GATEN16 VSS 3f
CWGN17 GATEN17 VSS 3f
CWGN18 GATEN18 VSS 3f
CWGN19 GATEN19 VSS 3f
CWGN20 GATEN20 VSS 3f
CWGN21 GATEN21 VSS 3f
CWGN22 GATEN22 VSS 3f
CWGN23 GATEN23 VSS 3f
CWGN24 GATEN24 VSS 3f
CWGN25 GATEN25 VSS 3f
CWGN26 GATEN26 VSS 3f
CWGN27 GATEN27 VSS 3f
CWGN28 GATEN28 VSS 3f
CWGN29 GATEN29 VSS 3f
CWGN30 GATEN30 VSS 3f
CWGN31 GATEN31 VSS 3f
CWGN32 GATEN32 VSS 3f

* ARRAY AND BIAS
XARRAY DRAINP DRAINN GATEP0 GATEP1 GATEP2 GATEP3 GATEP4 GATEP5 GATEP6 GATEP7 GATEP8 GATEP9 GATEP10 GATEP11 GATEP12 GATEP13 GATEP14 GATEP15 GATEP16 GATEP17 GATEP18 GATEP19 GATEP20 GATEP21 GATEP22 GATEP23 GATEP24 GATEP25 GATEP26 GATEP27 GATEP28 GATEP29 GATEP30 GATEP31 GATEP32
+ GATEN0 GATEN1 GATEN2 GATEN3 GATEN4 GATEN5 GATEN6 GATEN7 GATEN8 GATEN9 GATEN10 GATEN11 GATEN12 GATEN13 GATEN14 GATEN15 GATEN16 GATEN17 GATEN18 GATEN19 GATEN20 GATEN21 GATEN22 GATEN23 GATEN24 GATEN25 GATEN26 GATEN27 GATEN28 GATEN29 GATEN30 GATEN31 GATEN32 VCAS VSS coira_array
XBIAS BIAS_EN PRECHARGE VCASBIAS VDD VSS coira_bias

* VCAS ROUTING
* The capacitance-only extraction of the array carries no wire resistance.
* Its VCAS routing, worked out by hand from the drawn widths and lengths, is
* 0.70 ohm from the pin to the farthest cell (B1). Every cell sees it here,
* between the bias and the pin, which overstates the ripple of the nearer cells.
RVCAS VCASBIAS VCAS sky130_fd_pr__res_generic_m1 w=10 l=56.5   $ 0.70 ohm at 0.124 ohm a square

* VDD DECOUPLING
* Thin-oxide MOS capacitors, 166 pF in all, which hold the drivers' 4.6 pC
* per carrier period to about 30 mV of ripple. The fingers are 1 um long, so
* that omega R C of a finger's channel stays under 1 at 2f0. Longer fingers
* act as distributed lines there, and the quasi-static model does not show it.
* Each device stays under the models' 1 mm of total width.
XCD1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD10 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD11 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD12 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD13 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD14 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD15 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD16 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD17 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD18 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD19 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD20 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD21 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2
XCD22 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2

* VDD DAMPING
* The decoupling rings with the supply and ground leads near 380 MHz, and
* undamped die VDD overshot the thin-oxide rating after code steps and when
* EN fell. This series R-C damps that loop. Its capacitance is four times the
* decoupling's. With twice the decoupling, the carrier starting straight into
* code 127 still rang die VDD 10 to 15 mV over the board's VDD at ff_hot. A
* linear model of the loop puts the best resistance near 2.2 ohm for both 0.5
* and 0.75 nH leads at this capacitance. At 2.44 GHz it stands beside the
* decoupling's 0.39 ohm and changes the ripple little. The capacitors are the
* decoupling's own devices, 86,240 um2 of gate, since MIM would take four
* times the area.
XDAMPING VDD DAMPING sky130_fd_pr__res_generic_po w=40 l=1.83   $ 2.2 ohm at 48.2 ohm a square
XCDAMPING VSS DAMPING VSS VSS sky130_fd_pr__nfet_01v8 W=980 L=1 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.2 m=88   $ 664 pF

* SOFT STOP
* When EN falls, the logic stops the whole core at once, and the 30 to 90 mA
* that the leads carry has nowhere to go but the die's capacitance. This load
* takes that current over and lets it die away over tens of ns, longer than
* the leads' L/R of 5 to 8 ns. A store charged to VDD while awake is shared
* onto the load's gate as SLEEP rises, and the gate resistor drains both
* (about 40 ns). Nothing swings outside the rails, and in sleep the gate sits
* at VSS. The share gate is wide because a slow share let die VDD spike for a
* nanosecond before the load took over.
XMSTORECHG STORE SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSTORE VSS STORE VSS VSS sky130_fd_pr__nfet_01v8 W=392 L=1 nf=56 ad=56.84 as=57.65 pd=408.2 ps=414.1   $ 3 pF
XMSHAREN STORE SLEEP STOPGATE VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XMSHAREP STORE SLEEP_B STOPGATE VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XRSTOP1 STOPGATE STOP1 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRSTOP2 STOP1 STOP2 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRSTOP3 STOP2 STOP3 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRSTOP4 STOP3 STOP4 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRSTOP5 STOP4 STOP5 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRSTOP6 STOP5 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XMSTOP VDD STOPGATE VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.25 nf=20 ad=29 as=29.45 pd=208.3 ps=211.2
.ends
