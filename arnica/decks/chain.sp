* gate drive chain into a switch of fanout times 10 um
* Four sg13_lv_nmos/sg13_lv_pmos inverters (l = 0.13 um, wp = 2 wn, fingers of 4 um at most) with
* wn = 10/27, 10/9, 10/3 and 10 um, the first three on vddl and the last on vdrv, drive the gate
* of an sg13_lv_nmos switch in 5 um fingers with its drain, source and bulk at 0 V.
.param frequency=1.9e9
.param vddl=1.2
.param fanout=6
.param vdrv_first=0.25
.param vdrv_step=0.05
.param vdrv_count=20
.param period={1/frequency} edge=20p
.csparam period={period}
.csparam fanout={fanout}
.csparam vdrv_first={vdrv_first}
.csparam vdrv_step={vdrv_step}
.csparam vdrv_count={vdrv_count}

vin in 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
vvddl vddl 0 {vddl}
vvdrv vdrv 0 {vdrv_first}

xn1 c1 in 0 0 sg13_lv_nmos w=0.37037u l=0.13u ng=1
xp1 c1 in vddl vddl sg13_lv_pmos w=0.740741u l=0.13u ng=1
xn2 c2 c1 0 0 sg13_lv_nmos w=1.11111u l=0.13u ng=1
xp2 c2 c1 vddl vddl sg13_lv_pmos w=2.22222u l=0.13u ng=1
xn3 c3 c2 0 0 sg13_lv_nmos w=3.33333u l=0.13u ng=1
xp3 c3 c2 vddl vddl sg13_lv_pmos w=6.66667u l=0.13u ng=2
xn4 out c3 0 0 sg13_lv_nmos w=10u l=0.13u ng=3
xp4 out c3 vdrv vdrv sg13_lv_pmos w=20u l=0.13u ng=5
xsw 0 out 0 0 sg13_lv_nmos w={fanout*10u} l=0.13u ng={2*fanout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* five cycles for each vdrv, written whole and measured on the last
let tstop = 5*period
let k = 0
while k < vdrv_count
  let supply = vdrv_first + vdrv_step*k
  alter vvdrv dc = supply
  tran 2p $&tstop 0 2p
  let vdrv = v(vdrv)
  let vin = v(in)
  let vout = v(out)
  let idrv_w = -i(vvdrv)/(10*const.fanout)
  let iddl_w = -i(vvddl)/(10*const.fanout)
  wrdata chain.txt vdrv vin vout idrv_w iddl_w
  setplot const
  let k = k + 1
end
.endc
.end
