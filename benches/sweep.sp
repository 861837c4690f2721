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

* three cycles to settle and one kept, as in the full bench
.tran 2.0559211p 2.1052632n 1.5789474n 10p
.options klu rshunt=1e12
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
* the back-off point in auto mode and two in the reference (vdrv at 1.2 V, drv_hold high)
let stage = vector(6)*0
let drive = vector(6)*0
let held = vector(6)*0
let ref = vector(6)*0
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

foreach point 0 1 2 3 4 5
  let stage_k = const.stage[$point]
  let drive_k = const.drive[$point]
  let held_k = const.held[$point]
  let ref_k = const.ref[$point]
  alterparam stage_v = $&stage_k
  alterparam drive_v = $&drive_k
  alterparam hold_v = $&held_k
  alterparam reference = $&ref_k
  alterparam cg_start = 0
  reset

  * start correction from the operating point, as in the full bench
  tran 2.0559211p 1.0526316n 0 40p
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
  set pout_dbm_$point = "$&pout_dbm"
  set eff_pct_$point = "$&eff_pct"
  set vddl_drv_ua_$point = "$&vddl_drv_ua"
  set drift_mv_$point = "$&drift_mv"
end

* figures of the points
let pout_full_dbm = $pout_dbm_0
let pout_min_dbm = $pout_dbm_1
let pout_auto_low_dbm = $pout_dbm_2
let pout_auto_high_dbm = $pout_dbm_3
let pout_reference_low_dbm = $pout_dbm_4
let pout_reference_high_dbm = $pout_dbm_5
let range_db = pout_full_dbm - pout_min_dbm
let target_dbm = pout_full_dbm - 10

* each back-off point by linear interpolation of efficiency, and of the supply's log, against dB of power
let auto_at = (target_dbm - pout_auto_low_dbm)/(pout_auto_high_dbm - pout_auto_low_dbm)
let reference_at = (target_dbm - pout_reference_low_dbm)/(pout_reference_high_dbm - pout_reference_low_dbm)
let eff_auto_pct = $eff_pct_2 + auto_at*($eff_pct_3 - $eff_pct_2)
let eff_reference_pct = $eff_pct_4 + reference_at*($eff_pct_5 - $eff_pct_4)
let auto_v = exp(ln(const.auto_low) + auto_at*(ln(const.auto_high) - ln(const.auto_low)))
let reference_v = exp(ln(const.reference_low) + reference_at*(ln(const.reference_high) - ln(const.reference_low)))
let backoff_gain = eff_auto_pct/eff_reference_pct
let reference_vddl_drv_ua = ($vddl_drv_ua_4 + $vddl_drv_ua_5)/2
let drifts = vector(6)*0
let drifts[0] = $drift_mv_0
let drifts[1] = $drift_mv_1
let drifts[2] = $drift_mv_2
let drifts[3] = $drift_mv_3
let drifts[4] = $drift_mv_4
let drifts[5] = $drift_mv_5
let cg_drift_mv = vecmax(drifts)

* A back-off point outside its bracket would be an extrapolation, and a gate still drifting by more
* than 6 mV over a kept cycle has not settled (as in the full bench): either voids the run.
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
    print eff_auto_pct eff_reference_pct auto_v reference_v reference_vddl_drv_ua cg_drift_mv
  end
end
.endc
.end
