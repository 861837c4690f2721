* pa_core over the stage supply: output range and efficiency 10 dB below full power against the fixed-load reference
.include include/load_network.spice
.include include/load_network_fixed.spice
.include include/sweep_points.spice
.param vdd=1.2 vcas=2.5
.param period={1/1.9e9} edge=20p

* the point that the control section runs: stage supply, drive supply, drv_hold and load network
.param stage_v={vdd} drive_v={vdd} hold_v=0 reference=0
.csparam vcas_v={vcas}

* the corner's code in the kit's MOS library and the temperature, by which the control section finds
* its point's bracketing supplies in include/sweep_points.spice
.param corner_code={sg13g2_lv_nmos_ctl}
.csparam corner_code={corner_code}
btemp temp_sense 0 v=temper
rtemp temp_sense 0 1meg

* supplies, each its own source so that its current can be read
vstage ct 0 {stage_v}
vdrive vdrv 0 {drive_v}
vlogic vddl 0 1.2
vlogicd vddl_drv 0 1.2
vgate vcas 0 {vcas}
vhold drv_hold 0 {hold_v}

* phase inputs in antiphase, both low at the operating point
vinp in_p 0 pulse(0 1.2 0 {edge} {edge} {period/2-edge} {period})
vinn in_n 0 pulse(0 1.2 {period/2} {edge} {edge} {period/2-edge} {period})

xdut in_p in_n pwr_p pwr_n drv_p drv_n vdrv vddl vddl_drv drv_hold vcas 0 pa_core

* The reference is the power stage alone: the driver primary is removed and drv_p, drv_n float.
.if (reference == 1)
xload pwr_p pwr_n ct out load_network_fixed
.else
xload pwr_p pwr_n drv_p drv_n ct out load_network
.endif

* cascode gates: started at this netlist's operating point, then raised by the start correction
.param cg_start=0 cg_p_init=0 cg_n_init=0
.if (cg_start == 1)
.ic v(xdut.xp.cg)={cg_p_init} v(xdut.xn.cg)={cg_n_init}
.endif

* three cycles to settle and one kept, and 5 ps past it, as in the full bench
.tran 2.0559211p 2.1102632n 1.5789474n 10p
* KLU with its pivot tolerance and a shunt at every node, as in the full bench
.options klu rshunt=1e12 pivrel=0.1
.save v(out) v(ct) i(vstage) i(vdrive) i(vlogic) i(vlogicd) i(vgate) v(xdut.xp.cg) v(xdut.xn.cg) v(temp_sense)

.control
set num_threads=1

* this run's point among the nine of include/sweep_points.spice
op
let temp_sensed = v(temp_sense)
set temp_text = "$&temp_sensed"
setplot const
let temp_c = $temp_text
let found = 0
foreach k 1 2 3 4 5 6 7 8 9
  if abs(code$k - corner_code) < 1e-4 & abs(temp$k - temp_c) < 0.5
    let found = $k
    let auto_low = auto_low$k
    let auto_high = auto_high$k
    let reference_low = reference_low$k
    let reference_high = reference_high$k
  end
end
if found = 0
  echo "Error: no bracketing supplies for corner code $&corner_code at $&temp_c C in include/sweep_points.spice"
  let void = no_point_of_the_nine
end

* the six points: full supply and the sweep's low end in auto mode, then two supplies that bracket
* the back-off point in auto mode and two in the reference (vdrv at 1.2 V, drv_hold high); a seventh
* and an eighth extend a bracket that the point falls outside of, by the bracket's own ratio
let stage = vector(8)*0
let drive = vector(8)*0
let held = vector(8)*0
let ref = vector(8)*0
let stage[0] = 1.2
let stage[1] = 0.25
let stage[2] = auto_low
let stage[3] = auto_high
let stage[4] = reference_low
let stage[5] = reference_high
let drive[0] = 1.2
let drive[1] = 0.25
let drive[2] = auto_low
let drive[3] = auto_high
let drive[4] = 1.2
let drive[5] = 1.2
let held[4] = 1.2
let held[5] = 1.2
let ref[4] = 1
let ref[5] = 1
let pouts = vector(8)*0
let effs = vector(8)*0
let drifts = vector(8)*0
let currents = vector(8)*0

* the two points of each bracket that the interpolation takes
let auto_pair = vector(2)
let auto_pair[0] = 2
let auto_pair[1] = 3
let reference_pair = vector(2)
let reference_pair[0] = 4
let reference_pair[1] = 5
let count = 6
let k = 0
while k < count
  set point = "$&k"
  let stage_k = stage[k]
  let drive_k = drive[k]
  let held_k = held[k]
  let ref_k = ref[k]
  alterparam stage_v = $&stage_k
  alterparam drive_v = $&drive_k
  alterparam hold_v = $&held_k
  alterparam reference = $&ref_k
  alterparam cg_start = 0
  reset

  * start correction from the operating point, as in the full bench, stopping before the third
  * rising input edge as it does
  tran 2.0559211p 1.0511n 0 40p
  linearize v(xdut.xp.cg) v(xdut.xn.cg)
  let cg_p_next = 2*v(xdut.xp.cg)[0] - mean(v(xdut.xp.cg)[256,511])
  let cg_n_next = 2*v(xdut.xn.cg)[0] - mean(v(xdut.xn.cg)[256,511])
  alterparam cg_p_init = $&cg_p_next
  alterparam cg_n_init = $&cg_n_next
  alterparam cg_start = 1
  reset
  run

  * the kept cycle on an even grid
  linearize v(out) v(ct) i(vstage) i(vdrive) i(vlogic) i(vlogicd) i(vgate) v(xdut.xp.cg) v(xdut.xn.cg)
  let last = 255
  let phase = 2*pi*1.9e9*time[0,last]
  let out_amp = 2*sqrt(mean(v(out)[0,last]*cos(phase))^2 + mean(v(out)[0,last]*sin(phase))^2)
  let pout_w = out_amp^2/(2*50)

  * every supply's DC power: the stage supply at the centre taps, vdrv, VDDL, vddl_drv and VCAS
  let taps_w = mean(-v(ct)[0,last]*i(vstage)[0,last])
  let drive_w = -mean(i(vdrive)[0,last])*drive_k
  let logic_w = -(mean(i(vlogic)[0,last]) + mean(i(vlogicd)[0,last]))*1.2
  let vcas_w = -mean(i(vgate)[0,last])*const.vcas_v
  let pout_dbm = 10*log10(pout_w/1e-3)
  let eff_pct = 100*pout_w/(taps_w + drive_w + logic_w + vcas_w)
  let vddl_drv_ua = -1e6*mean(i(vlogicd)[0,last])
  let drift_p = abs(v(xdut.xp.cg)[last+1] - v(xdut.xp.cg)[0])
  let drift_n = abs(v(xdut.xn.cg)[last+1] - v(xdut.xn.cg)[0])
  let drift_mv = 1000*(drift_p + drift_n + abs(drift_p - drift_n))/2
  echo "point $point: stage $&stage_k V, pout $&pout_dbm dBm, eff $&eff_pct %, vddl_drv $&vddl_drv_ua uA, drift $&drift_mv mV"
  set pout_text = "$&pout_dbm"
  set eff_text = "$&eff_pct"
  set current_text = "$&vddl_drv_ua"
  set drift_text = "$&drift_mv"
  setplot const
  let pouts[k] = $pout_text
  let effs[k] = $eff_text
  let currents[k] = $current_text
  let drifts[k] = $drift_text

  * after the six, a bracket whose two points leave the back-off point outside gets a third point
  if k = 5
    let target = pouts[0] - 10
    let auto_at = (target - pouts[2])/(pouts[3] - pouts[2])
    let reference_at = (target - pouts[4])/(pouts[5] - pouts[4])
    if auto_at > 1 | auto_at < 0
      let step = auto_high/auto_low
      let stage[count] = auto_low/step
      let auto_pair[0] = count
      let auto_pair[1] = 2
      if auto_at > 1
        let stage[count] = auto_high*step
        let auto_pair[0] = 3
        let auto_pair[1] = count
      end
      let drive[count] = stage[count]
      let count = count + 1
    end
    if reference_at > 1 | reference_at < 0
      let step = reference_high/reference_low
      let stage[count] = reference_low/step
      let reference_pair[0] = count
      let reference_pair[1] = 4
      if reference_at > 1
        let stage[count] = reference_high*step
        let reference_pair[0] = 5
        let reference_pair[1] = count
      end
      let drive[count] = 1.2
      let held[count] = 1.2
      let ref[count] = 1
      let count = count + 1
    end
  end
  let k = k + 1
end

* figures of the points
let pout_full_dbm = pouts[0]
let pout_min_dbm = pouts[1]
let pout_auto_low_dbm = pouts[2]
let pout_auto_high_dbm = pouts[3]
let pout_reference_low_dbm = pouts[4]
let pout_reference_high_dbm = pouts[5]
let range_db = pout_full_dbm - pout_min_dbm
let target_dbm = pout_full_dbm - 10

* each back-off point by linear interpolation of efficiency, and of the supply's log, against dB of
* power, between the two points of its bracket
let a0 = auto_pair[0]
let a1 = auto_pair[1]
let r0 = reference_pair[0]
let r1 = reference_pair[1]
let auto_at = (target_dbm - pouts[a0])/(pouts[a1] - pouts[a0])
let reference_at = (target_dbm - pouts[r0])/(pouts[r1] - pouts[r0])
let eff_auto_pct = effs[a0] + auto_at*(effs[a1] - effs[a0])
let eff_reference_pct = effs[r0] + reference_at*(effs[r1] - effs[r0])
let auto_v = exp(ln(stage[a0]) + auto_at*(ln(stage[a1]) - ln(stage[a0])))
let reference_v = exp(ln(stage[r0]) + reference_at*(ln(stage[r1]) - ln(stage[r0])))
let backoff_gain = eff_auto_pct/eff_reference_pct
let reference_vddl_drv_ua = (currents[r0] + currents[r1])/2
let cg_drift_mv = vecmax(drifts)
let transients = count

* A back-off point outside even the extended bracket would be an extrapolation, and a gate still
* drifting by more than 6 mV over a kept cycle has not settled (as in the full bench): either voids
* the run.
if auto_at < 0 | auto_at > 1 | reference_at < 0 | reference_at > 1
  echo "Error: a back-off point lies outside its bracket: auto at $&auto_at, reference at $&reference_at of its two supplies"
  let void = backoff_point_outside_its_bracket
else
  if cg_drift_mv > 6
    echo "Error: a cascode gate drifts by $&cg_drift_mv mV over a kept cycle, more than 6 mV"
    let void = cascode_gate_not_settled
  else
    print range_db backoff_gain
    print pout_full_dbm pout_min_dbm pout_auto_low_dbm pout_auto_high_dbm pout_reference_low_dbm pout_reference_high_dbm
    print eff_auto_pct eff_reference_pct auto_v reference_v reference_vddl_drv_ua cg_drift_mv transients
  end
end
.endc
.end
