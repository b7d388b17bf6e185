COIRA model characterisation: the output network in both modes

.include @HEADER@
.include @ROOT@/benches/network.spice

.param lead=0.5n

* DRIVES
* 1 A into each drain from die ground, so that voltages read as impedances.
* The array, MIM included, is not here: its current is in the cell runs.
idrivep vss drainp dc 0 ac 1
idriven vss drainn dc 0 ac 1 180
isupply vdd vss dc 0

* NETWORK, PACKAGE AND LOAD
* As in the board include, with the supplies as ac ground. The load returns
* to the board's ground, and die ground reaches it through its lead.
xnetwork drainp drainn vddpa out vss coira_network
cdecouple vdd vss 166p   $ stands in for the core's MOS decoupling
lbond out bond 1n
rbond bond load 0.15
rload load 0 50
lvss vss vsslead {lead}
rvss vsslead 0 0.1
lvddpa 0 vddpalead {lead}
rvddpa vddpalead vddpa 0.1
lvdd 0 vddlead {lead}
rvdd vddlead vdd 0.1
cdie vss 0 1p

.control
set num_threads=1

* DIFFERENTIAL AT F0
* Half the drains' difference, not a drain against die ground. The load's
* current returns through die ground and moves both drains alike against
* it, which turned Z by 1.5 degrees at tt, and the differential mode does
* not see that. The load's voltage is against the board's ground.
ac lin 1 2.44e9 2.44e9
let zdiff_half = (v(drainp) - v(drainn)) / 2
let transfer = v(load)/(v(drainp) - v(drainn))
print real(zdiff_half) imag(zdiff_half) real(transfer) imag(transfer)

* EVEN MODE AT 2F0
alter @idriven[acphase] = 0
ac lin 1 4.88e9 4.88e9
let zeven = v(drainp) - v(vss)
print real(zeven) imag(zeven)

* DC PATH FROM VDDPA
* 1 A sunk by each drain at once into die ground. It lifts die ground against
* die VDD too.
alter idrivep dc = -1
alter idriven dc = -1
op
let rdc_side = v(vss) - v(drainp)
let rdie_pa = (v(vss) - v(vdd)) / 2
print rdc_side rdie_pa

* DIE SUPPLY FROM THE CORE'S VDD CURRENT
* 1 A from die VDD into die ground, at DC.
alter idrivep dc = 0
alter idriven dc = 0
alter isupply dc = 1
op
let rdie_core = v(vss) - v(vdd)
print rdie_core
.endc
.end
