COIRA model characterisation: unit cells against drain waveforms

.include @HEADER@
.include @NETLIST@
@CELL_SUBCKTS@

.param f0=2.44e9

* SUPPLIES
VVDD VDD 0 {vdd}

* BIAS
* Awake and settled, with the core's routing resistance.
VBIASEN BIAS_EN 0 {vdd}
VPRECHARGE PRECHARGE 0 0
XBIAS BIAS_EN PRECHARGE VCASBIAS VDD 0 coira_bias
RVCAS VCASBIAS VCAS sky130_fd_pr__res_generic_m1 w=10 l=56.5

* CARRIER
* CARP and CARN as the driver chain gives them at code 127, one period
* repeated. Time zero falls in CARP's high half, so that the operating point
* has the selected gates high.
VCARP CARP 0 PWL(@CARP@)
VCARN CARN 0 PWL(@CARN@)
VCODEON CODEON 0 {vdd}
VCODEOFF CODEOFF 0 0

* DRAIN WAVEFORMS
* P: mean - swing cos(wt + align) + even cos(2wt + 2 align), trough where the
* selected cell's current peaks; N is the same with the fundamental inverted.
VSWING SWING 0 0
VEVEN EVEN 0 0
VMEAN MEAN 0 {vddpa}
VALIGN ALIGN 0 0
BDRAINP DRAINP 0 V = v(mean) - v(swing)*cos(6.283185307*f0*time + v(align)) + v(even)*cos(12.566370614*f0*time + 2*v(align))
BDRAINN DRAINN 0 V = v(mean) + v(swing)*cos(6.283185307*f0*time + v(align)) + v(even)*cos(12.566370614*f0*time + 2*v(align))

* DRAIN BUSES
* The array's wiring capacitance on the drains and the MIM across them, from
* the netlist. With 33 cells off a side, they give the idle array's current.
VMBUSP DRAINP BUSP 0
VMBUSN DRAINN BUSN 0
@BUS@

* SINGLE CELLS
* On each side, a selected cell of each weight driven by its own pre-driver,
* and one not selected, with the core's gate wire estimate. The cells not
* selected have their pre-drivers in the alignment run only, and their gates
* at ground in the grid. Each pre-driver has its own VDD source so that its
* current reads apart.
@SINGLE_CELLS@

.control
set num_threads=1
save @SAVES@

* DC CURRENTS
* CARP is high at time zero. A sweep of CARN to VDD turns the N side's
* selected gates high.
op
print @SINGLE_DC_P@ > single_dc_p.txt
dc vcarn @VDD@ @VDD@ 1
@SINGLE_DC_N_LETS@
print @SINGLE_DC_N@ > single_dc_n.txt
destroy all

* GRID
set wr_singlescale
set wr_vecnames
@GRID@
.endc
.end
