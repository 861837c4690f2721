* sg13_lv_nmos drain current per um of gate width
* The reference device is 10 um wide as two 5 um fingers, the finger width of the switch.
.param wref_um=10
.csparam wref_um={wref_um}

xm d g 0 0 sg13_lv_nmos w={wref_um*1u} l=0.13u ng=2
vd d 0 0
vg g 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* lv_id_w, vds inside vgs
dc vd 0 1.65 0.075 vg 0 1.32 0.06
let vgs = v(g)
let vds = v(d)
let id_w = -i(vd)/const.wref_um
wrdata lv_id.txt vgs vds id_w

* lv_ron_w at 25 mV
alter vd dc = 0.025
dc vg 0 1.32 0.06
let vgs = v(g)
let ron_w = v(d)/(-i(vd))*const.wref_um
wrdata lv_ron.txt vgs ron_w
.endc
.end
