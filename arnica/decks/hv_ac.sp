* sg13_hv_nmos drain and junction capacitances at 1 MHz, per um of gate width
* The reference device is 20 um wide as two 10 um fingers, the finger width of the cascode.
* Each capacitance is the imaginary part of a terminal current over omega for 1 V of AC drive,
* with every other terminal held at AC ground.
.param wref_um=20
.csparam wref_um={wref_um}

xm d g s b sg13_hv_nmos w={wref_um*1u} l=0.6u ng=2
vd d 0 dc 0 ac 0
vg g 0 dc 0 ac 0
vs s 0 dc 0 ac 0
vb b 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let omega = 2*pi*1e6

* hv_cdd_w and hv_cdb_w, drain driven with gate and source at 0 V
alter vd acmag = 1
let k = 0
while k < 19
  let bias = 0.25*k
  alter vd dc = bias
  ac lin 1 1meg 1meg
  let vds = const.bias
  let vdb = const.bias
  let cdd_w = -imag(i(vd))/const.omega/const.wref_um
  let cdb_w = imag(i(vb))/const.omega/const.wref_um
  wrdata hv_cdd.txt vds vdb cdd_w cdb_w
  setplot const
  let k = k + 1
end
alter vd acmag = 0

* hv_csb_w, source driven with the gate at 0 V and the drain 1 V above the source
alter vs acmag = 1
let k = 0
while k < 21
  let bias = 0.1*k
  alter vs dc = bias
  alter vd dc = bias + 1
  ac lin 1 1meg 1meg
  let vsb = const.bias
  let csb_w = imag(i(vb))/const.omega/const.wref_um
  wrdata hv_csb.txt vsb csb_w
  setplot const
  let k = k + 1
end
.endc
.end
