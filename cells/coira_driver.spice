* DIFFERENTIAL CARRIER DRIVER
* Four stages, back-to-back inverters between the two paths after every
* stage. In sleep the first stage parks the paths in opposite states (NAND
* output high, NOR output low), so no cross-coupled pair ever fights and a
* running carrier draws nothing from VDD.
*
* Each pull-up is sized to match its pull-down at ss and -40 C, where the
* kit's pfet gives about 80 uA/um against the nfet's 360: a pfet about 4.5
* times the nfet, counting a series pair as half its width. With the ratio
* of 3 used before, every rising edge was slower than the falling one, the
* high half periods of S1 and S3 shrank to 35% of a period, and the chain
* stopped switching below 1.55 V at ss and -40 C. On the die the drooping
* supply then set off a 305 MHz limit cycle of the VDD and ground leads. The
* carrier lines now still swing within 0.05 V of both rails at 1.5 V there
* with an ideal supply (driver bench, schematic).
* The pfets are 0.18 um long. At 0.15 um the pfet leaks about 40 nA/um at ff
* and 85 C, 300 times more.

.subckt coira_driver RFP RFN SLEEP SLEEP_B
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ CARP CARN VDD VSS

* FIRST STAGE, P PATH
* Both first stages act as inverters with their sleep device out of the way:
* the series sleep device is three to four times the signal device, and the
* parallel one only holds the node in sleep. With the signed NAND and NOR (a
* series pair of equal devices) and the bank in place, the N path stopped
* at words 8 to 15 at ss, -40 C and 1.5 V, because the stacked pfets lost
* most of their drive there. The bank pulls CARN's duty cycle down with the
* word at ss and 85 C by as much as the N path's pfet is stronger than its
* nfet, and 26 um is the narrowest that still switches at ss, -40 C and
* 1.5 V (24 and 25 um did not).
XMN1P S1P RFP NANDMID VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2P NANDMID SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=4 ad=2.61 as=3.92 pd=18.58 ps=27.58   $ three times the signal device, so the pair acts as one of about 4.5 um
XMP1P S1P RFP VDD VDD sky130_fd_pr__pfet_01v8 W=22 L=0.18 nf=2 ad=3.19 as=6.38 pd=22.58 ps=44.58
XMP2P S1P SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds S1P high in sleep only

* FIRST STAGE, N PATH
XMP1N S1N RFN NORMID VDD sky130_fd_pr__pfet_01v8 W=26 L=0.18 nf=3 ad=3.77 as=6.28 pd=26.58 ps=43.91
XMP2N NORMID SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=104 L=0.18 nf=12 ad=15.1 as=17.6 pd=104.6 ps=121.9   $ four times the signal pfet, static gate, so the stack costs little at 1.5 V
XMN1N S1N RFN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58
XMN2N S1N SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds S1N low in sleep only

* PHASE BANK
* Fifteen equal cap_var_hvt units on each of S1P and S1N, thermometer-coded.
* The kit's cap_var_lvt made ngspice crash while setting up the whole
* circuit at ss_cold (doc/failures.md), so the units are the hvt device.
* PH[k] high puts the plates of unit k at VSS, where the unit accumulates
* and its capacitance is high. PH[k] low, the word-0 and sleep state, puts
* them at VDD. Each plate has its own inverter, so that the P and N units
* carry no current of each other's path.
XVP0 S1P PLP0 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48   $ L 0.48 gives 18 ps or more at ff_hot with the hvt device, about 1 mW at tt at word 15
XVN0 S1N PLN0 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN0 PLP0 PH0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP0 PLP0 PH0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN0 PLN0 PH0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP0 PLN0 PH0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP1 S1P PLP1 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN1 S1N PLN1 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN1 PLP1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP1 PLP1 PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN1 PLN1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP1 PLN1 PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP2 S1P PLP2 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN2 S1N PLN2 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN2 PLP2 PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP2 PLP2 PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN2 PLN2 PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP2 PLN2 PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP3 S1P PLP3 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN3 S1N PLN3 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN3 PLP3 PH3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP3 PLP3 PH3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN3 PLN3 PH3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP3 PLN3 PH3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP4 S1P PLP4 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN4 S1N PLN4 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN4 PLP4 PH4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP4 PLP4 PH4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN4 PLN4 PH4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP4 PLN4 PH4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP5 S1P PLP5 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN5 S1N PLN5 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN5 PLP5 PH5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP5 PLP5 PH5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN5 PLN5 PH5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP5 PLN5 PH5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP6 S1P PLP6 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN6 S1N PLN6 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN6 PLP6 PH6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP6 PLP6 PH6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN6 PLN6 PH6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP6 PLN6 PH6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP7 S1P PLP7 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN7 S1N PLN7 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN7 PLP7 PH7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP7 PLP7 PH7 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN7 PLN7 PH7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP7 PLN7 PH7 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP8 S1P PLP8 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN8 S1N PLN8 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN8 PLP8 PH8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP8 PLP8 PH8 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN8 PLN8 PH8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP8 PLN8 PH8 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP9 S1P PLP9 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN9 S1N PLN9 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN9 PLP9 PH9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP9 PLP9 PH9 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN9 PLN9 PH9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP9 PLN9 PH9 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP10 S1P PLP10 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN10 S1N PLN10 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN10 PLP10 PH10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP10 PLP10 PH10 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN10 PLN10 PH10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP10 PLN10 PH10 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP11 S1P PLP11 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN11 S1N PLN11 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN11 PLP11 PH11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP11 PLP11 PH11 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN11 PLN11 PH11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP11 PLN11 PH11 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP12 S1P PLP12 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN12 S1N PLN12 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN12 PLP12 PH12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP12 PLP12 PH12 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN12 PLN12 PH12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP12 PLN12 PH12 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP13 S1P PLP13 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN13 S1N PLN13 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN13 PLP13 PH13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP13 PLP13 PH13 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN13 PLN13 PH13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP13 PLN13 PH13 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP14 S1P PLP14 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XVN14 S1N PLN14 VSS sky130_fd_pr__cap_var_hvt w=1 l=0.48
XMIPN14 PLP14 PH14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP14 PLP14 PH14 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN14 PLN14 PH14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMINP14 PLN14 PH14 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
XMN3P S2P S1P VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP3P S2P S1P VDD VDD sky130_fd_pr__pfet_01v8 W=27 L=0.18 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16
XMN3N S2N S1N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP3N S2N S1N VDD VDD sky130_fd_pr__pfet_01v8 W=27 L=0.18 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16

* THIRD STAGE
XMN4P S3P S2P VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP4P S3P S2P VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.18 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
XMN4N S3N S2N VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP4N S3N S2N VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.18 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* OUTPUT STAGE
* Drives 33 pre-driver inputs (about 230 um of gate) and about 60 fF of
* carrier line on each side, a fan-out of about 1.6. The stages before it
* drive 1.2 (first), 2.7 (second) and 2.1 (third) times their own gate width.
* A selected pre-driver's NAND loads the carrier line with Miller capacitance
* that an unselected one does not, so a weaker output stage makes the
* carrier's delay follow the code. At 0.8 times this size the phase shift
* from code 127 to 16 at tt rose from 10.21 to 10.81 deg (pa bench, trial F
* against E in doc/power.md), so the stage is kept larger than its VDD power
* alone would call for.
XMN5P CARP S3P VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMP5P CARP S3P VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=0.18 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
XMN5N CARN S3N VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMP5N CARN S3N VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=0.18 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22

* CROSS-COUPLING
* A quarter to a fifth of each stage, enough to pull the paths into
* antiphase without slowing them. Pair 3 is half that, a tenth of its stage,
* which saved 0.28 mW of VDD at tt, and the phase shift stayed under the
* signed design's at every corner run (trial I in doc/power.md). Pair 4
* halved raised the phase shift from code 127 to 16 (trials H and J), so it
* stays a quarter of the output stage.
XMX1A S1N S1P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ twice the signed pair: the bank's slow edges let the paths drift apart at 1.5 V
XMX1B S1N S1P VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMX1C S1P S1N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX1D S1P S1N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMX2A S2N S2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMX2B S2N S2P VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.18 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMX2C S2P S2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMX2D S2P S2N VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.18 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMX3A S3N S3P VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMX3B S3N S3P VDD VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.18 ad=1.3 as=1.3 pd=9.58 ps=9.58
XMX3C S3P S3N VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMX3D S3P S3N VDD VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.18 ad=1.3 as=1.3 pd=9.58 ps=9.58
XMX4A CARN CARP VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMX4B CARN CARP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.18 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMX4C CARP CARN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMX4D CARP CARN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.18 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* WIRE LOAD
CW1P S1P VSS 2f   $ estimate, 10 um of met1 between stages
CW1N S1N VSS 2f
CW2P S2P VSS 2f
CW2N S2N VSS 2f
CW3P S3P VSS 3f
CW3N S3N VSS 3f
.ends
