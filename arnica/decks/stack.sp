* node x of the off stack against the cascode gate
* An sg13_lv_nmos switch with its gate at 0 V sits under an sg13_hv_nmos cascode of the same
* 20 um width, each in the finger width that the core uses (5 um and 10 um).
xsw x 0 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcas d cg x 0 sg13_hv_nmos w=20u l=0.6u ng=2
vd d 0 2.5
vcg cg 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hv_x_off
dc vcg 1.0 3.0 0.1
let vcg = v(cg)
let x = v(x)
wrdata hv_x_off.txt vcg x
.endc
.end
