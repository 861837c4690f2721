* sg13_hv_nmos drain current per um of gate width, source raised above the bulk
* The reference device is 20 um wide as two 10 um fingers, the finger width of the cascode.
.param wref_um=20
.csparam wref_um={wref_um}

xm d g s 0 sg13_hv_nmos w={wref_um*1u} l=0.6u ng=2
vs s 0 0
vd d s 0
vg g s 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* hv_id_w, vds inside vgs, one sweep for each vsb
let k = 0
while k < 6
  let bias = 0.4*k
  alter vs dc = bias
  dc vd 0 4.5 0.25 vg 0 3.0 0.125
  let vgs = v(g) - v(s)
  let vds = v(d) - v(s)
  let vsb = v(s)
  let id_w = -i(vd)/const.wref_um
  wrdata hv_id.txt vgs vds vsb id_w
  setplot const
  let k = k + 1
end

* hv_ron_w at 25 mV and vsb = 0
alter vs dc = 0
alter vd dc = 0.025
dc vg 0 3.0 0.125
let vgs = v(g) - v(s)
let ron_w = (v(d) - v(s))/(-i(vd))*const.wref_um
wrdata hv_ron.txt vgs ron_w
.endc
.end
