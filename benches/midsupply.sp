* pa_core at mid supply: VDD = vdrv through the load network, auto mode, one point
.include include/load_network.spice
.include ../cells/pa_core.spice
* vdd comes from the runner (python -m arnica midsupply)
.param vdd=0.6 vcas=2.5
.param period={1/1.9e9} edge=20p

* supplies: the stage supply feeds the taps and the last chain stage alike
vstage ct 0 {vdd}
vdrive vdrv 0 {vdd}
vlogic vddl 0 1.2
vlogicd vddl_drv 0 1.2
vhold drv_hold 0 0
vgate vcas 0 {vcas}

* phase inputs in antiphase, both low at the operating point
vinp in_p 0 pulse(0 1.2 0 {edge} {edge} {period/2-edge} {period})
vinn in_n 0 pulse(0 1.2 {period/2} {edge} {edge} {period/2-edge} {period})

xdut in_p in_n pwr_p pwr_n drv_p drv_n vdrv vddl vddl_drv drv_hold vcas 0 pa_core
xload pwr_p pwr_n drv_p drv_n ct out load_network

* placeholders that the op of the same run replaces, as in the full bench
.param cg_p_init=0 cg_n_init=0
.ic v(xdut.xp.cg)={cg_p_init} v(xdut.xn.cg)={cg_n_init}

* four cycles to settle, then five kept, and 5 ps past them, as in the full bench
.tran 2.0559211p 4.7418421n 2.1052632n 10p

.control
set num_threads=1

* the cascode gates start from this netlist's op, as in the full bench
op
let cg_p_op = v(xdut.xp.cg)
let cg_n_op = v(xdut.xn.cg)
alterparam cg_p_init = $&cg_p_op
alterparam cg_n_init = $&cg_n_op
reset

* the same two-cycle correction of the cascode gates' start as in the full bench, stopping before
* the third rising input edge as it does
tran 2.0559211p 1.0511n 0 10p
linearize v(xdut.xp.cg) v(xdut.xn.cg)
let cg_p_next = 2*v(xdut.xp.cg)[0] - mean(v(xdut.xp.cg)[256,511])
let cg_n_next = 2*v(xdut.xn.cg)[0] - mean(v(xdut.xn.cg)[256,511])
alterparam cg_p_init = $&cg_p_next
alterparam cg_n_init = $&cg_n_next
reset
run

* waveforms for a second computation of the figures outside ngspice
set wr_singlescale
set wr_vecnames
wrdata midsupply_waves.txt v(out) v(ct) i(vstage) i(v.xload.vpla) i(v.xload.vplb) i(v.xload.vpha) i(v.xload.vphb) v(vdrv) i(vdrive)

* the five kept cycles on an even grid, 1280 points
linearize v(out) v(ct) i(vstage) i(v.xload.vpla) i(v.xload.vplb) i(v.xload.vpha) i(v.xload.vphb) v(vdrv) i(vdrive) i(vlogic) v(xdut.xp.g) v(xdut.xn.g) v(xdut.xp.cg) v(xdut.xn.cg)
let last = 1279
let phase = 2*pi*1.9e9*time[0,last]
let out_amp = 2*sqrt(mean(v(out)[0,last]*cos(phase))^2 + mean(v(out)[0,last]*sin(phase))^2)
let pout_w = out_amp^2/(2*50)

* DC power of each half's tap (its current flows from the tap to the drain, against the
* sense of the primary's zero-volt source), and of vdrv, which both halves share
let tap_p_w = mean(-v(ct)[0,last]*(i(v.xload.vpla)[0,last] + i(v.xload.vpha)[0,last]))
let tap_n_w = mean(-v(ct)[0,last]*(i(v.xload.vplb)[0,last] + i(v.xload.vphb)[0,last]))
let taps_w = mean(-v(ct)[0,last]*i(vstage)[0,last])
let vdrv_w = mean(-v(vdrv)[0,last]*i(vdrive)[0,last])
let vddl_w = mean(-1.2*i(vlogic)[0,last])

let pout_dbm = 10*log10(pout_w/1e-3)
let pout_mw = 1000*pout_w
let tap_p_mw = 1000*tap_p_w
let tap_n_mw = 1000*tap_n_w
let taps_mw = 1000*taps_w
let vdrv_mw = 1000*vdrv_w
let vddl_mw = 1000*vddl_w
let drain_eff_pct = 100*pout_w/taps_w
let gate_p_min_v = vecmin(v(xdut.xp.g)[0,last])
let gate_p_max_v = vecmax(v(xdut.xp.g)[0,last])
let gate_n_min_v = vecmin(v(xdut.xn.g)[0,last])
let gate_n_max_v = vecmax(v(xdut.xn.g)[0,last])
let cg_p_v = mean(v(xdut.xp.cg)[0,last])
let cg_n_v = mean(v(xdut.xn.cg)[0,last])
let drift_p = abs(mean(v(xdut.xp.cg)[1024,last]) - mean(v(xdut.xp.cg)[0,255]))
let drift_n = abs(mean(v(xdut.xn.cg)[1024,last]) - mean(v(xdut.xn.cg)[0,255]))
let cg_drift_mv = 1000*(drift_p + drift_n + abs(drift_p - drift_n))/2
print pout_dbm pout_mw drain_eff_pct tap_p_mw tap_n_mw taps_mw vdrv_mw vddl_mw
print gate_p_min_v gate_p_max_v gate_n_min_v gate_n_max_v cg_p_v cg_n_v cg_drift_mv
.endc
.end
