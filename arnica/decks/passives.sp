* rppd sheet, end and bend resistance, and cap_cmim area and edge capacitance
* Three 1 um wide rppd resistors give the sheet and end resistance from the slope and intercept of
* R against l, and the bend resistance from the third. The kit's l is the length of each of the
* b + 1 straight segments, and its card widens the drawn w by 12 nm (6 nm in the subcircuit's weff,
* 6 nm in the r3_cmc model's xw), so a resistor is rsq (b + 1) l / (w + 0.012) + rend + b rbend.
xr10 r10 0 0 rppd w=1u l=10u b=0
xr100 r100 0 0 rppd w=1u l=100u b=0
xrbent rbent 0 0 rppd w=1u l=10u b=2
vr10 r10 0 0.1
vr100 r100 0 0.1
vrbent rbent 0 0.1

* Two square cap_cmim plates give the area and edge capacitance, C = ca s^2 + 4 cp s.
xc10 c10 0 cap_cmim w=10u l=10u
xc50 c50 0 cap_cmim w=50u l=50u
vc10 c10 0 dc 0 ac 1
vc50 c50 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rppd_rsq, rppd_rend, rppd_rbend
op
let r10 = v(r10)/(-i(vr10))
let r100 = v(r100)/(-i(vr100))
let rbent = v(rbent)/(-i(vrbent))
let rsq = (r100 - r10)/(100 - 10)*1.012
let rend = r10 - 10*rsq/1.012
let rbend = (rbent - 3*10*rsq/1.012 - rend)/2
wrdata rppd.txt rsq rend rbend

* cmim_ca, cmim_cp
ac lin 1 1meg 1meg
let c10 = -imag(i(vc10))/(2*pi*1e6)
let c50 = -imag(i(vc50))/(2*pi*1e6)
let ca = (c50/50 - c10/10)/(50 - 10)
let cp = (c10/10 - 10*ca)/4
wrdata cmim.txt ca cp
.endc
.end
