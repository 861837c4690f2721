* pa_core at full power: VDD = 1.2 V through the load network, auto mode
.include include/load_network.spice
.param vdd=1.2 vcas=2.5
.param period={1/1.9e9} edge=20p

* supplies
vstage ct 0 {vdd}
vdrive vdrv 0 {vdd}
vlogic vddl 0 1.2
* the driver chain's own pin, tied to VDDL in operation and fed here by its own source
vlogicd vddl_drv 0 1.2
* drv_hold low: the driver runs, as in operation
vhold drv_hold 0 0
vgate vcas 0 {vcas}

* phase inputs in antiphase, both low at the operating point
vinp in_p 0 pulse(0 1.2 0 {edge} {edge} {period/2-edge} {period})
vinn in_n 0 pulse(0 1.2 {period/2} {edge} {edge} {period/2-edge} {period})

xdut in_p in_n pwr_p pwr_n drv_p drv_n vdrv vddl vddl_drv drv_hold vcas 0 pa_core
xload pwr_p pwr_n drv_p drv_n ct out load_network

* The cascode gates settle over about 100 cycles, so they start near their periodic level. The
* first transient starts at this netlist's operating point with no initial condition, and the
* control section then sets these placeholders and the flag that brings in the .ic line.
.param cg_start=0 cg_p_init=0 cg_n_init=0
.if (cg_start == 1)
.ic v(xdut.xp.cg)={cg_p_init} v(xdut.xn.cg)={cg_n_init}
.endif

* three cycles to settle, then one kept, with a step of 1/256 cycle for the resampling. After the
* start correction every cycle from the fourth on gave pout within 0.01 dB and drain_eff within 0.01
* points of the sixth, on the RC-extracted core at tt 27 C and ff 125 C; the third read 0.14 points
* low and moved the imbalance by up to 0.035 dB. A 10 ps ceiling on the time step reads drain_eff
* 0.13 to 0.16 points under a 1 ps ceiling on the schematic, and 20 ps reads 0.25 to 0.28 under it.
* The run goes on 5 ps past the kept cycle's end, which is also the fifth rising edge of in_p: a stop
* at 2105.2632 ps left a last step of about 4e-17 s after that edge's breakpoint, where the extracted
* core's matrix could go singular and end the run in "Timestep too small" (two mismatch samples of
* the clean-clone run at 79196ec). The figures read only the kept cycle and its end point.
.tran 2.0559211p 2.1102632n 1.5789474n 10p

* KLU factors the RC-extracted core about five times faster than Sparse 1.3 with the same figures
* (tt, 27 C: pout and drain_eff the same to five digits), and needs a 1e12 ohm shunt at every node,
* because some nodes float at the operating point. Its pivots must be at least a tenth of their
* column's largest entry (pivrel 0.1 against the default 0.001): the extraction's wiring runs from
* 1e-3 ohm to 1e15 ohm, and on some of Magic's extractions of one layout the default pivots left
* the solution so noisy that each accepted time point took about 25 Newton iterations. On such an
* extraction of the halved_switch fault (clean-clone run at c20b7d4, tt 27 C) pivrel 0.1 took the
* start correction from 7909 iterations to 865 and the run from about 370 s to 63 s, with drain_eff
* 0.002 points from the default's; on that run's extraction of the design it gave the same figures
* to five digits at tt 27 C, ss 125 C and ff -40 C.
.options klu rshunt=1e12 pivrel=0.1

* only the vectors that the control section reads
.save v(out) i(vstage) v(ct) v(pwr_p) v(pwr_n) v(xdut.xp.x) v(xdut.xn.x) v(xdut.xp.cg) v(xdut.xn.cg) v(xdut.xp.g) v(xdut.xn.g)

.control
set num_threads=1

* The first cycle of switching pulls each gate off its operating point by the charge that the
* cascode's channel then takes. A two-cycle run from the operating point measures that step, and
* the measured run starts each gate raised by it. The step needs no fine time grid: a 40 ps
* ceiling moved drain_eff by 0.02 points against 10 ps. The run stops at 1051.1 ps, 1.5 ps before
* the third rising edge of in_p at 1052.63158 ps: a stop at 1052.6316 ps left a last step of about
* 2e-17 s after that edge's breakpoint, where the RC-extracted core's matrix went singular and ngspice
* ended the run with "Timestep too small" (clean-clone run at 7526549). The grid below still has its
* 512 points; on one of that run's extractions (tt, sample 5) the early stop gave the same pout and
* drain_eff to 0.0002 dB and 0.002 points, without the error.
tran 2.0559211p 1.0511n 0 40p
linearize v(xdut.xp.cg) v(xdut.xn.cg)
let cg_p_next = 2*v(xdut.xp.cg)[0] - mean(v(xdut.xp.cg)[256,511])
let cg_n_next = 2*v(xdut.xn.cg)[0] - mean(v(xdut.xn.cg)[256,511])
alterparam cg_p_init = $&cg_p_next
alterparam cg_n_init = $&cg_n_next
alterparam cg_start = 1
reset
run

* waveforms for a second computation of the figures outside ngspice
set wr_singlescale
set wr_vecnames
wrdata full_waves.txt v(out) i(vstage) v(ct) v(pwr_p) v(pwr_n) v(xdut.xp.x) v(xdut.xn.x) v(xdut.xp.cg) v(xdut.xn.cg) v(xdut.xp.g) v(xdut.xn.g)

* the kept cycle on an even grid, 256 points and the cycle's end
linearize v(out) i(vstage) v(ct) v(pwr_p) v(pwr_n) v(xdut.xp.x) v(xdut.xn.x) v(xdut.xp.cg) v(xdut.xn.cg)
let last = 255
let phase = 2*pi*1.9e9*time[0,last]

* fundamentals
let out_amp = 2*sqrt(mean(v(out)[0,last]*cos(phase))^2 + mean(v(out)[0,last]*sin(phase))^2)
let p_amp = 2*sqrt(mean(v(pwr_p)[0,last]*cos(phase))^2 + mean(v(pwr_p)[0,last]*sin(phase))^2)
let n_amp = 2*sqrt(mean(v(pwr_n)[0,last]*cos(phase))^2 + mean(v(pwr_n)[0,last]*sin(phase))^2)

* drain DC power through the centre taps
let taps_w = mean(-v(ct)[0,last]*i(vstage)[0,last])
let supply_v = mean(v(ct)[0,last])

* cascode gates over the kept cycle, and their drift from its start to its end at the same phase
let cg_p_v = mean(v(xdut.xp.cg)[0,last])
let cg_n_v = mean(v(xdut.xn.cg)[0,last])
let drift_p = abs(v(xdut.xp.cg)[last+1] - v(xdut.xp.cg)[0])
let drift_n = abs(v(xdut.xn.cg)[last+1] - v(xdut.xn.cg)[0])
let cg_drift_mv = 1000*(drift_p + drift_n + abs(drift_p - drift_n))/2

let pout_w = out_amp^2/(2*50)
let pout_dbm = 10*log10(pout_w/1e-3)
let drain_eff_pct = 100*pout_w/taps_w
let imbalance_db = abs(20*log10(p_amp/n_amp))
let peak_p = vecmax(v(pwr_p)[0,last+1])
let peak_n = vecmax(v(pwr_n)[0,last+1])
let x_p = vecmax(v(xdut.xp.x)[0,last+1])
let x_n = vecmax(v(xdut.xn.x)[0,last+1])
let peak_factor = (peak_p + peak_n + abs(peak_p - peak_n))/2/supply_v
let x_peak_v = (x_p + x_n + abs(x_p - x_n))/2
* A gate that still drifts by 6 mV over the kept cycle moves drain_eff by 0.1 point at ff and
* -40 C (0.0166 points a millivolt on the schematic, the steepest of the nine points), so such a
* run is voided with an ngspice error and prints no figure.
if cg_drift_mv > 6
  echo "Error: the cascode gate drifts by $&cg_drift_mv mV over the kept cycle, more than 6 mV"
  let void = cascode_gate_not_settled
else
  print pout_dbm drain_eff_pct imbalance_db
  print peak_factor x_peak_v cg_p_v cg_n_v cg_drift_mv
end
.endc
.end
