* sg13_lv_nmos capacitances at 1 MHz and gate charge, per um of gate width
* The reference device is 10 um wide as two 5 um fingers, the finger width of the switch.
* Each capacitance is the imaginary part of a terminal current over omega for 1 V of AC drive,
* with every other terminal held at AC ground.
.param wref_um=10
.csparam wref_um={wref_um}

xm d g s b sg13_lv_nmos w={wref_um*1u} l=0.13u ng=2
vd d 0 dc 0 ac 0
vg g 0 dc 0 ac 0 pwl(0 0 1n 1.2 1.2n 1.2)
vs s 0 dc 0 ac 0
vb b 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* lv_qg_w, the gate current of a 1 ns ramp to 1.2 V integrated
tran 5p 1.2n 0 5p
let charge = integ(-i(vg))

* The charge is read back by the plot's name, tran1, which holds while the ramp stays the first analysis.
setplot const
let qg_w = tran1.charge[length(tran1.charge) - 1]/wref_um
wrdata lv_qg.txt qg_w

let omega = 2*pi*1e6

* lv_cout_w, drain driven with the gate at 0 V
alter vd acmag = 1
let k = 0
while k < 23
  let bias = 0.075*k
  alter vd dc = bias
  ac lin 1 1meg 1meg
  let vds = const.bias
  let cout_w = -imag(i(vd))/const.omega/const.wref_um
  wrdata lv_cout.txt vds cout_w
  setplot const
  let k = k + 1
end
alter vd dc = 0
alter vd acmag = 0

* lv_cgg_w, gate driven with the drain at 0 V
alter vg acmag = 1
let k = 0
while k < 23
  let bias = 0.06*k
  alter vg dc = bias
  ac lin 1 1meg 1meg
  let vgs = const.bias
  let cgg_w = -imag(i(vg))/const.omega/const.wref_um
  wrdata lv_cgg.txt vgs cgg_w
  setplot const
  let k = k + 1
end
.endc
.end
