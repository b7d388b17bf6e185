COIRA output network ac bench
.include $ROOT/benches/network.spice

.param cdrain=0.85p   $ grounded capacitance of each drain, extracted array
.param lead=0.5n

* ARRAY
* Ideal current drives from die ground stand in for the cells.
cdrainp drainp vss {cdrain}
cdrainn drainn vss {cdrain}
xacross drainp drainn sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ as in the array
idrivep vss drainp dc 0 ac 1
idriven vss drainn dc 0 ac 1 180

* NETWORK ON THE DIE
xnetwork drainp drainn vddpa out vss coira_network
cdecouple vdd vss 166p   $ stands in for the core's MOS decoupling
rdamping vdd damping 2.2   $ and its VDD damping
cdamping damping vss 332p

* PACKAGE AND BOARD
* As in the board include, with the supplies as ac ground.
lbond out bond 1n
rbond bond load 0.15
rload load 0 50
lvss vss vsslead {lead}
rvss vsslead 0 0.1
lvddpa 0 vddpalead {lead}
rvddpa vddpalead vddpa 0.1
lvdd 0 vddlead {lead}
rvdd vddlead vdd 0.1

.control
set num_threads=1

* DIFFERENTIAL AT F0
* The drive is 1 A into each drain, so voltages read as impedances, and every
* loss between the drives and the load counts against the network.
ac lin 1 2.44e9 2.44e9
let zdiff = v(drainp) - v(drainn)
let z_diff_ohm = mag(zdiff)
let z_diff_phase_deg = 180/pi*ph(zdiff)
let power_in = 0.5*real(zdiff)
let power_out = 0.5*mag(v(load))^2/50
let eff_pct = 100*power_out/power_in
foreach name z_diff_ohm eff_pct
  if $name > 0
  else
    echo "error: $name was not measured"
    quit 1
  end
end
print z_diff_ohm z_diff_phase_deg eff_pct

* HARMONICS
* Load voltage at 2f0 and 3f0 against f0 for the same differential drive.
ac lin 3 2.44e9 7.32e9
let load_mag = mag(v(load))
let transfer_2f0_db = db(load_mag[1]/load_mag[0])
let transfer_3f0_db = db(load_mag[2]/load_mag[0])
print transfer_2f0_db transfer_3f0_db

* DIFFERENTIAL BANDWIDTH
* Loaded Q is the geometric centre of the -3 dB band of |Zdiff| over its width.
ac lin 1601 1e9 5e9
let zmag = mag(v(drainp) - v(drainn))
meas ac zpeak max zmag > /dev/null
let zedge = zpeak/sqrt(2)
meas ac flow when zmag=$&zedge rise=1 > /dev/null
meas ac fhigh when zmag=$&zedge fall=last > /dev/null
foreach name zpeak flow fhigh
  if $name > 0
  else
    echo "error: $name was not measured"
    quit 1
  end
end
let q_loaded = sqrt(flow*fhigh)/(fhigh - flow)
print q_loaded

* EVEN MODE AT 2F0
* The impedance is taken from drain to die ground, where the cells return.
alter @idriven[acphase] = 0
ac lin 1 4.88e9 4.88e9
let z_even_2f0_ohm = mag(v(drainp) - v(vss))
if z_even_2f0_ohm > 0
else
  echo "error: z_even_2f0_ohm was not measured"
  quit 1
end
print z_even_2f0_ohm

* EVEN-MODE RESONANCE
ac lin 2001 3e9 7e9
let zeven = mag(v(drainp) - v(vss))
let slope = real(deriv(zeven))
meas ac feven when slope=0 fall=1 > /dev/null
if feven > 0
else
  echo "error: feven was not measured"
  quit 1
end
let f_even_ghz = feven/1e9
print f_even_ghz
.endc

.end
