* differential stage with an ideal switch in place of each stack, through the fixed load network
$network

* supply on the centre tap, through a zero-volt source that senses the feed current
vsupply supply 0 $vdd
vfeed supply ct 0

* switch states, 1 while on; the n half runs half a period later
vstate_p s_p 0 pulse(0 1 0 $rise $fall $width $period)
vstate_n s_n 0 pulse(0 1 $half_period $rise $fall $width $period)

* each half: the shunt capacitance and the switch conductance at the drain
cshunt_p d_p 0 $c_shunt
cshunt_n d_n 0 $c_shunt
bswitch_p d_p 0 i=v(d_p)*($g_off+$g_step*v(s_p))
bswitch_n d_n 0 i=v(d_n)*($g_off+$g_step*v(s_n))

xload d_p d_n ct out load_network_fixed

* cycles for the feed to settle, then the kept ones
.tran $step $stop $start $step

.control
set num_threads=1
run

let peak_p = vecmax(v(d_p))
let peak_n = vecmax(v(d_n))
let drain_peak_v = (peak_p + peak_n + abs(peak_p - peak_n))/2
print drain_peak_v

* waveforms for a second computation of the figures outside ngspice
set wr_singlescale
set wr_vecnames
wrdata ideal_waves.txt v(d_p) v(d_n) v(out) i(vfeed)

* the kept cycles on an even grid of $points points
linearize v(out) i(vfeed)
let last = $last
let phase = 2*pi*$frequency*time[0,last]
let out_amp = 2*sqrt(mean(v(out)[0,last]*cos(phase))^2 + mean(v(out)[0,last]*sin(phase))^2)
let pout_w = out_amp^2/(2*$r_load)
let taps_w = $vdd*mean(i(vfeed)[0,last])

* change of the feed current over the last two kept cycles
let feed_step_pct = 100*abs(mean(i(vfeed)[$last_cycle,last]) - mean(i(vfeed)[$cycle_before,$cycle_before_end]))/abs(mean(i(vfeed)[0,last]))

print pout_w taps_w feed_step_pct
.endc
.end
