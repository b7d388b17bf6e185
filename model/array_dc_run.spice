COIRA model characterisation: each cell's DC current

.include @HEADER@
.include @NETLIST@

* SUPPLIES AND BIAS
VVDD VDD 0 {vdd}
VBIASEN BIAS_EN 0 {vdd}
VPRECHARGE PRECHARGE 0 0
XBIAS BIAS_EN PRECHARGE VCASBIAS VDD 0 coira_bias
RVCAS VCASBIAS VCAS sky130_fd_pr__res_generic_m1 w=10 l=56.5

* ARRAY
* Drains at VDDPA. The sweep of VSEL turns one cell on at a time: 1 to 33 on
* the P side, 34 to 66 on the N side.
VSEL SEL 0 0
VDRAINP DRAINP 0 {vddpa}
VDRAINN DRAINN 0 {vddpa}
XARRAY DRAINP DRAINN @ARRAY_GATES@ VCAS 0 coira_array
@GATE_SOURCES@

.control
set num_threads=1
dc vsel 0 66 1
let ip = -i(vdrainp)
let in = -i(vdrainn)
set wr_singlescale
set wr_vecnames
wrdata array_dc.txt ip in
.endc
.end
