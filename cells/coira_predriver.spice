* AND PRE-DRIVER
* NAND then inverter, sized by the weight of the cell it drives. The carrier
* enters on the NAND device next to the output, where the code line, which is
* static, cannot slow it. The output inverter scales with the gate it drives
* (about 27 fF with the wire for weight 4), which it switches in about 30 ps
* at tt. Weights 2 and 1 scale it down; the weight-1 inverter is a little
* larger than its share, since its 3 fF of wire does not scale. The NAND's
* pfet is about 4.5 times its series pair in effect (two 2 um nfets act as
* one of 1 um for weight 4), so that the gate's high half period stays near
* half the carrier period at ss and -40 C, where the pfet is the weaker by
* 4.5. With the narrower NAND (1.5 um nfets, 3 um pfets), the pre-drivers were
* the first stage to drop half periods when VDD drooped there. The inverter's
* pfet, 3.5 times its nfet, sets the gate's rising edge, and with it the
* output at ss_hot, against the supply power at tt. The pa bench on the
* extracted array gave +12.61 dBm at ss_hot and 114.4 mW at tt with a ratio
* of 3, and +12.94 dBm and 117.7 mW with 3.5. A ratio of 4 with a NAND of
* 2.25 and 5 um gave 122.2 mW, over the specification's 120.
*
* Every pfet is 0.18 um long. At 0.15 um the kit's pfet leaks about 40 nA/um
* at ff and 85 C, 300 times more, which alone would break the sleep budget.

.subckt coira_predriver CAR CODE GATE VDD VSS wn=1 wp=1 wout=1.5

* NAND
XMN1 NANDOUT CAR STACK VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 STACK CODE VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 NANDOUT CAR VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.18 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 NANDOUT CODE VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.18 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}

* OUTPUT INVERTER
XMN3 GATE NANDOUT VSS VSS sky130_fd_pr__nfet_01v8 W={wout} L=0.15 ad={wout*0.29} as={wout*0.29} pd={2*wout+0.58} ps={2*wout+0.58}
XMP3 GATE NANDOUT VDD VDD sky130_fd_pr__pfet_01v8 W={3.5*wout} L=0.18 ad={wout*1.015} as={wout*1.015} pd={7*wout+0.58} ps={7*wout+0.58}   $ 3.5 times the n width, see above
.ends
