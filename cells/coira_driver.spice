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
* The second stage is 33 um of gate. The 50 ohm source drives about 45 fF
* here and about 60 fF on the N path, a time constant of 3 ps at most.
XMN1P S1P RFP NANDMID VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.16
XMN2P NANDMID SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.16
XMP1P S1P RFP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP2P S1P SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* FIRST STAGE, N PATH
XMP1N S1N RFN NORMID VDD sky130_fd_pr__pfet_01v8 W=36 L=0.18 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74   $ series pair, 18 um a device in effect, against 4.5 um of nfet
XMP2N NORMID SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.18 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMN1N S1N RFN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58
XMN2N S1N SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58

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
XMX1A S1N S1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XMX1B S1N S1P VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.18 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMX1C S1P S1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XMX1D S1P S1N VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.18 ad=0.43 as=0.43 pd=3.58 ps=3.58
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
