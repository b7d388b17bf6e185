* CASCODE-GATE BIAS
* Ladder of res_high_po units (1.41 um by 28 um, about 6.7 kohm each) on VDD,
* tapped at 0.947 VDD. Five units in parallel above the tap and four in
* series below give a Thevenin resistance of about 1.35 kohm, so with 74 pF
* on VCAS the time constant is about 100 ns. A tap near VDD keeps the
* cascode's overdrive high, which holds the unit current's spread from
* ss_cold to ff_hot under 1.9.
*
* The units were 7 um long (0.41 mW at tt). At 28 um the ladder draws
* 0.11 mW, and the header shrinks with it, so that it keeps its 5% of the
* upper leg and the tap stays within 0.1 mV of the shorter ladder's at every
* corner. The precharge path brings VCAS to the tap in the wake, and the
* decoupling, not the ladder, holds VCAS at 2f0, so the longer time constant
* costs neither.

.subckt coira_bias BIAS_EN PRECHARGE VCAS VDD VSS

* ENABLE INVERTERS
* The pull-downs are long and weak, so that the headers turn on over about
* 20 ns. A header switched on in a nanosecond stepped the VDD lead current by
* about 20 mA, and the supply loop's ring took die VDD over the board's VDD.
XMNE ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPE ENB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.18 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMNP PREB PRECHARGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP PREB PRECHARGE VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.18 ad=0.7 as=0.7 pd=5.38 ps=5.38

* LADDER HEADER
* Opens the only DC path in sleep. About 70 ohm on, about 5% of the upper leg.
XMHEAD LTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=27 L=0.18 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16

* LADDER
XRA1 LTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRA2 LTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRA3 LTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRA4 LTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRA5 LTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRB1 VCAS LMID VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRB2 LMID LLOW1 VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRB3 LLOW1 LLOW2 VSS sky130_fd_pr__res_high_po W=1.41 L=28
XRB4 LLOW2 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=28

* PRECHARGE PATH
* Four times the ladder of 7 um units, so it ends at the same tap: with the
* estimated header and footer resistances in its legs, its ratio is 0.949
* against the ladder's 0.950. The footer keeps its lower leg off VCAS
* between precharges.
XMPHEAD PTOP PREB VDD VDD sky130_fd_pr__pfet_01v8 W=192 L=0.18 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22   $ about 10 ohm, 11% of the upper leg
XMPFOOT PBOT PRECHARGE VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16   $ about 60 ohm, 3% of the lower leg
XRPA1 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA2 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA3 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA4 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA5 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA6 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA7 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA8 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA9 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA10 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA11 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA12 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA13 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA14 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA15 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA16 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA17 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA18 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA19 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPA20 PTOP VCAS VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB1A VCAS PMID1 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB1B PMID1 PLOW1A VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB1C PLOW1A PLOW1B VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB1D PLOW1B PBOT VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB2A VCAS PMID2 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB2B PMID2 PLOW2A VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB2C PLOW2A PLOW2B VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB2D PLOW2B PBOT VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB3A VCAS PMID3 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB3B PMID3 PLOW3A VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB3C PLOW3A PLOW3B VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB3D PLOW3B PBOT VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB4A VCAS PMID4 VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB4B PMID4 PLOW4A VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB4C PLOW4A PLOW4B VSS sky130_fd_pr__res_high_po W=1.41 L=7
XRPB4D PLOW4B PBOT VSS sky130_fd_pr__res_high_po W=1.41 L=7

* SLEEP PULL-DOWN
XMPD VCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCAS DECOUPLING
* 65 pF or more at the low capacitance corner: holds the in-phase 2f0 ripple
* coupled through the cascodes and the charge of a full code step under 1%.
XCV1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=96 L=96   $ 18.5 pF
XCV2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=96 L=96
XCV3 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=96 L=96
XCV4 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=96 L=96
.ends
