.subckt coira_network DRAINP DRAINN VDDPA OUT VSS

* ELEMENT VALUES
* benches/tune_network.py sets these for a load and a drain capacitance, and
* writes variants that differ from this file only in these lines. Tuned for
* 140 ohm and 0.85 pF a drain. An ac run of the extracted array at 1.5 V gives
* 0.81 pF a drain; the network was first tuned on 0.55 pF for a schematic
* whose ac figure was 0.52 pF, and the same ratio is kept.
.param omega0=15.3310e9 quality=12   $ Q of every inductor at 2.44 GHz
.param primary=1.116n   $ each half
.param primary_coupling=0.6   $ interwound halves
.param secondary=1.392n
.param secondary_coupling=0.7   $ to each half
.param feed=0.457n   $ with the leakage of the halves and the bypass, resonates the drains at 4.88 GHz
.param bypass_side=30 bypass_count=11
.param damping_resistance=7 damping_side=30 damping_count=22   $ snubber across the drain supply
.param shunt_side=24.31 shunt_count=1
.param series_side=27.88 series_count=4
.param trap=1n trap_side=15.22 trap_count=1   $ series resonant at 3f0

* PRIMARY
lprimaryp DRAINP primaryp {primary}
rprimaryp primaryp tap {omega0*primary/quality}
lprimaryn tap primaryn {primary}
rprimaryn primaryn DRAINN {omega0*primary/quality}
kprimary lprimaryp lprimaryn {primary_coupling}

* SECONDARY
* Equal coupling to both halves keeps the even mode off the secondary.
lsecondary secondary secondaryr {secondary}
rsecondary secondaryr VSS {omega0*secondary/quality}
kcouplep lprimaryp lsecondary {secondary_coupling}
kcouplen lprimaryn lsecondary {secondary_coupling}

* FEED AND BYPASS
* The bypass returns to die ground beside the array, so the even-mode current
* at 2f0 closes on the die and no package lead sits in its loop.
lfeed VDDPA feed {feed}
rfeed feed tap {omega0*feed/quality}
xbypass VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w={bypass_side} l={bypass_side} m={bypass_count}

* SUPPLY DAMPING
* The bypass and the supply and ground leads resonate near f0/2 (1.1 GHz at
* 0.5 nH each), and undamped the array drove that resonance into a
* divide-by-two at ss_cold. The snubber, 7 ohm near sqrt(L/C) of that loop
* in series with twice the bypass, removed it. The poly is 48.2 ohm a square
* at the typical corner.
xdamping VDDPA snubber sky130_fd_pr__res_generic_po w=40 l={damping_resistance*40/48.2}
xdampingcap snubber VSS sky130_fd_pr__cap_mim_m3_1 w={damping_side} l={damping_side} m={damping_count}

* MATCH
xshunt secondary VSS sky130_fd_pr__cap_mim_m3_1 w={shunt_side} l={shunt_side} m={shunt_count}
xseries secondary OUT sky130_fd_pr__cap_mim_m3_1 w={series_side} l={series_side} m={series_count}

* 3F0 TRAP
* Shorts the secondary's third harmonic to die ground. Below its resonance it
* adds about 0.5 pF at f0, which the shunt MIM gives up.
ltrap secondary trapl {trap}
rtrap trapl trapr {omega0*trap/quality}
xtrap trapr VSS sky130_fd_pr__cap_mim_m3_1 w={trap_side} l={trap_side} m={trap_count}

.ends coira_network
