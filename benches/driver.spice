COIRA driver chain, carrier delay, duty cycle and phase bank at code 127

.include $ROOT/cells/coira_core.spice

.param vdd=1.8 vddpa=1.5
.param f0=2.44e9
.param period={1/f0}
.param lead=4   $ periods at word 0 before word 1, 3 in the low-VDD runs
.param early=120p   $ a word changes this long before its carrier period starts

* SUPPLIES
* Ideal at the die, so the figures are those of the chain and its load, not
* of the package ripple that the pa bench carries. The drains sit at VDDPA.
VVDD VDD 0 {vdd}
VDRAINP DRAINP 0 {vddpa}
VDRAINN DRAINN 0 {vddpa}

* CARRIER
* 0 to VDD from a 50 ohm source on each side, 30 ps edges.
VRFP RFPSRC 0 PULSE(0 {vdd} 0 30p 30p {0.5*period-30p} {period})
VRFN RFNSRC 0 PULSE({vdd} 0 0 30p 30p {0.5*period-30p} {period})
RRFP RFPSRC RFP 50
RRFN RFNSRC RFN 50

* PHASE WORD
* Word 0 for the first lead periods, then one word more each carrier period,
* so PH[k] rises early before period lead+k. Each word's two carrier edges
* pass the bank inside its own period, and the last word is held on.
VPH0 PH0 0 PWL(0 0 {(lead+0)*period-early} 0 {(lead+0)*period-early+20p} {vdd})
VPH1 PH1 0 PWL(0 0 {(lead+1)*period-early} 0 {(lead+1)*period-early+20p} {vdd})
VPH2 PH2 0 PWL(0 0 {(lead+2)*period-early} 0 {(lead+2)*period-early+20p} {vdd})
VPH3 PH3 0 PWL(0 0 {(lead+3)*period-early} 0 {(lead+3)*period-early+20p} {vdd})
VPH4 PH4 0 PWL(0 0 {(lead+4)*period-early} 0 {(lead+4)*period-early+20p} {vdd})
VPH5 PH5 0 PWL(0 0 {(lead+5)*period-early} 0 {(lead+5)*period-early+20p} {vdd})
VPH6 PH6 0 PWL(0 0 {(lead+6)*period-early} 0 {(lead+6)*period-early+20p} {vdd})
VPH7 PH7 0 PWL(0 0 {(lead+7)*period-early} 0 {(lead+7)*period-early+20p} {vdd})
VPH8 PH8 0 PWL(0 0 {(lead+8)*period-early} 0 {(lead+8)*period-early+20p} {vdd})
VPH9 PH9 0 PWL(0 0 {(lead+9)*period-early} 0 {(lead+9)*period-early+20p} {vdd})
VPH10 PH10 0 PWL(0 0 {(lead+10)*period-early} 0 {(lead+10)*period-early+20p} {vdd})
VPH11 PH11 0 PWL(0 0 {(lead+11)*period-early} 0 {(lead+11)*period-early+20p} {vdd})
VPH12 PH12 0 PWL(0 0 {(lead+12)*period-early} 0 {(lead+12)*period-early+20p} {vdd})
VPH13 PH13 0 PWL(0 0 {(lead+13)*period-early} 0 {(lead+13)*period-early+20p} {vdd})
VPH14 PH14 0 PWL(0 0 {(lead+14)*period-early} 0 {(lead+14)*period-early+20p} {vdd})

* CODE 127, AWAKE
* Every pre-driver switches and every cell conducts in its half period, the
* heaviest load that the chain sees.
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
XCORE RFP RFN
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ HIGH LOW LOW HIGH DRAINP DRAINN VDD 0 coira_core

* ONE BANK UNIT IN EACH STATE
* Driven by the ideal carrier source; the charge of one rising edge over VDD
* is the unit's capacitance for a full swing.
VUNITHIGH RFPSRC UNITHIGH 0
XUNITHIGH UNITHIGH 0 0 sky130_fd_pr__cap_var_hvt w=1 l=0.48
VUNITLOW RFPSRC UNITLOW 0
XUNITLOW UNITLOW VDD 0 sky130_fd_pr__cap_var_hvt w=1 l=0.48

.control
save v(vdd) v(rfpsrc) v(rfnsrc) v(xcore.carp) v(xcore.carn) i(vvdd) i(vunithigh) i(vunitlow)
let period = 1/2.44e9

* EVERY WORD AT THE CORNER'S VDD
* Word 0 is read in period 3, word w in period 3+w, and word 15 again in
* period 20, two periods later, where it has settled.
let stop = 21.4*period
tran 2p $&stop
let nominal = mean(v(vdd))
set lowest_vdd = "$&nominal"
let half = nominal/2
let carp_delay = vector(17)
let carn_delay = vector(17)
let carp_duty = vector(17)
let carn_duty = vector(17)
let vdd_mw = vector(17)
let missing = 0
let index = 0
while index < 17
  let start = (index + 3)*period
  if index = 16
    let start = 20*period
  end
  let stop = start + period
  let ps_rise = -1
  let ps_fall = -1
  let cp_rise = -1
  let cp_fall = -1
  let ns_fall = -1
  let ns_rise = -1
  let cn_fall = -1
  let cn_rise = -1
  meas tran ps_rise when v(rfpsrc)=$&half rise=1 td=$&start > /dev/null
  meas tran ps_fall when v(rfpsrc)=$&half fall=1 td=$&ps_rise > /dev/null
  meas tran cp_rise when v(xcore.carp)=$&half rise=1 td=$&start > /dev/null
  meas tran cp_fall when v(xcore.carp)=$&half fall=1 td=$&cp_rise > /dev/null
  meas tran ns_fall when v(rfnsrc)=$&half fall=1 td=$&start > /dev/null
  meas tran ns_rise when v(rfnsrc)=$&half rise=1 td=$&ns_fall > /dev/null
  meas tran cn_fall when v(xcore.carn)=$&half fall=1 td=$&start > /dev/null
  meas tran cn_rise when v(xcore.carn)=$&half rise=1 td=$&cn_fall > /dev/null
  meas tran supply avg i(vvdd) from=$&start to=$&stop > /dev/null
  if cp_rise < start
    let missing = missing + 1
  end
  if cp_fall < cp_rise
    let missing = missing + 1
  end
  if cn_fall < start
    let missing = missing + 1
  end
  if cn_rise < cn_fall
    let missing = missing + 1
  end
  let carp_delay[index] = 1e12*(cp_rise - ps_rise + cp_fall - ps_fall)/2
  let carn_delay[index] = 1e12*(cn_rise - ns_rise + cn_fall - ns_fall)/2
  let carp_duty[index] = 100*(cp_fall - cp_rise)/period
  let carn_duty[index] = 100*(1 - (cn_rise - cn_fall)/period)
  let vdd_mw[index] = -1e3*supply*nominal
  let index = index + 1
end

let carp_delay_w0_ps = carp_delay[0]
let carn_delay_w0_ps = carn_delay[0]
let carp_delay_w8_ps = carp_delay[8]
let carn_delay_w8_ps = carn_delay[8]
let carp_delay_w15_ps = carp_delay[16]
let carn_delay_w15_ps = carn_delay[16]
let carp_duty_w0_pct = carp_duty[0]
let carn_duty_w0_pct = carn_duty[0]
let carp_duty_w8_pct = carp_duty[8]
let carn_duty_w8_pct = carn_duty[8]
let carp_duty_w15_pct = carp_duty[16]
let carn_duty_w15_pct = carn_duty[16]
let vdd_w0_mw = vdd_mw[0]
let vdd_w8_mw = vdd_mw[8]
let vdd_w15_mw = vdd_mw[16]
let ends = vector(4)
let ends[0] = carp_duty_w0_pct
let ends[1] = carn_duty_w0_pct
let ends[2] = carp_duty_w15_pct
let ends[3] = carn_duty_w15_pct
let duty_min_pct = vecmin(ends)
let duty_max_pct = vecmax(ends)
let ends[0] = carp_delay_w15_ps - carp_delay_w0_ps
let ends[1] = carn_delay_w15_ps - carn_delay_w0_ps
let ends[2] = ends[0]
let ends[3] = ends[1]
let range_ps = vecmin(ends)

* STEPS
* Between adjacent words of the sweep, on each line. Word 15 in its single
* period against word 15 settled shows what one period leaves unsettled.
let steps = vector(30)
let index = 1
while index < 16
  let steps[2*index - 2] = carp_delay[index] - carp_delay[index - 1]
  let steps[2*index - 1] = carn_delay[index] - carn_delay[index - 1]
  let index = index + 1
end
let step_max_ps = vecmax(steps)
let step_min_ps = vecmin(steps)
let ends[0] = abs(carp_delay[15] - carp_delay[16])
let ends[1] = abs(carn_delay[15] - carn_delay[16])
let ends[2] = ends[0]
let ends[3] = ends[1]
let settle_ps = vecmax(ends)

* BANK UNIT
let start = 3*period - 50p
let stop = start + period/2
meas tran charge_high integ i(vunithigh) from=$&start to=$&stop > /dev/null
meas tran charge_low integ i(vunitlow) from=$&start to=$&stop > /dev/null
let unit_high_ff = 1e15*charge_high/nominal
let unit_low_ff = 1e15*charge_low/nominal

print carp_delay_w0_ps carn_delay_w0_ps carp_delay_w8_ps carn_delay_w8_ps carp_delay_w15_ps carn_delay_w15_ps
print carp_duty_w0_pct carn_duty_w0_pct carp_duty_w8_pct carn_duty_w8_pct carp_duty_w15_pct carn_duty_w15_pct
print duty_min_pct duty_max_pct range_ps step_max_ps step_min_ps settle_ps
print vdd_w0_mw vdd_w8_mw vdd_w15_mw unit_high_ff unit_low_ff missing

* LOW VDD
* Every word again, one carrier period each after two at word 0, with the
* carrier and the PH lines scaled to the supply, and a coarser time step,
* since only the swing is judged. A word passes when CARP
* rises past 80% of VDD within one and a half periods of its period's start
* and falls past 20% within a period after that, and CARN does the same the
* other way round. The half period more is there because at 1.5 V and
* -40 C the chain's own delay from the source is about one period, and an
* edge that had switched came 9 ps past a window of one period.
set failing = 0
foreach supply_v 1.5 1.45
  if $failing = 0
    alterparam vdd = $supply_v
    alterparam lead = 3
    reset
    let stop = 18.6*period
    tran 4p $&stop
    let high = 0.8*$supply_v
    let low = 0.2*$supply_v
    let stuck = 0
    let word = 0
    while word < 16
      let start = (word + 2)*period
      let lv_p_rise = -1
      let lv_p_fall = -1
      let lv_n_fall = -1
      let lv_n_rise = -1
      meas tran lv_p_rise when v(xcore.carp)=$&high rise=1 td=$&start > /dev/null
      meas tran lv_p_fall when v(xcore.carp)=$&low fall=1 td=$&lv_p_rise > /dev/null
      meas tran lv_n_fall when v(xcore.carn)=$&low fall=1 td=$&start > /dev/null
      meas tran lv_n_rise when v(xcore.carn)=$&high rise=1 td=$&lv_n_fall > /dev/null
      if lv_p_rise < start
        let stuck = stuck + 1
      end
      if lv_p_rise > start + 1.5*period
        let stuck = stuck + 1
      end
      if lv_p_fall < lv_p_rise
        let stuck = stuck + 1
      end
      if lv_p_fall > lv_p_rise + period
        let stuck = stuck + 1
      end
      if lv_n_fall < start
        let stuck = stuck + 1
      end
      if lv_n_fall > start + 1.5*period
        let stuck = stuck + 1
      end
      if lv_n_rise < lv_n_fall
        let stuck = stuck + 1
      end
      if lv_n_rise > lv_n_fall + period
        let stuck = stuck + 1
      end
      let word = word + 1
    end
    echo low VDD $supply_v V: $&stuck failed checks
    if stuck = 0
      set lowest_vdd = $supply_v
    else
      set failing = 1
    end
  end
end
let chain_min_vdd_v = $lowest_vdd
print chain_min_vdd_v
.endc
.end
