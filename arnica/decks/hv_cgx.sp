* sg13_hv_nmos gate-to-source and gate-to-drain capacitances at 1 MHz, per um of gate width
* The reference device is 20 um wide as two 10 um fingers, the finger width of the cascode.
* Each capacitance is the gate current over omega for 1 V of AC drive on the source or on the
* drain, with every other terminal held at AC ground.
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

* vds inside vgs
let j = 0
while j < 13
  let gate = 0.25*j
  alter vg dc = gate
  let k = 0
  while k < 10
    let drain = 0.5*k
    alter vd dc = drain

    * hv_cgs_w
    alter vs acmag = 1
    ac lin 1 1meg 1meg
    let vgs = const.gate
    let vds = const.drain
    let cgs_w = imag(i(vg))/const.omega/const.wref_um
    wrdata hv_cgs.txt vgs vds cgs_w
    setplot const
    alter vs acmag = 0

    * hv_cgd_w
    alter vd acmag = 1
    ac lin 1 1meg 1meg
    let vgs = const.gate
    let vds = const.drain
    let cgd_w = imag(i(vg))/const.omega/const.wref_um
    wrdata hv_cgd.txt vgs vds cgd_w
    setplot const
    alter vd acmag = 0

    let k = k + 1
  end
  let j = j + 1
end
.endc
.end
