* A stand-in for pa_core whose cascode gates ramp by slope_p and slope_n volts a cycle, for the
* full bench's drift check; the drains carry a fixed tone so that the bench's figures exist.
.subckt pa_half in pwr drv vdrv vddl vddl_drv drv_hold vcas vss slope=0
rdrain pwr vss 20
idrain pwr vss sin(0 0.05 1.9g)
vgate g vss sin(0.6 0.6 1.9g)
vnode x vss sin(0.6 0.5 1.9g)
vcas_gate held vss pwl(0 1.86 10n {1.86 + 19*slope})
rcas_gate held cg 1m
.ends

.subckt pa_core in_p in_n pwr_p pwr_n drv_p drv_n vdrv vddl vddl_drv drv_hold vcas vss
xp in_p pwr_p drv_p vdrv vddl vddl_drv drv_hold vcas vss pa_half slope={slope_p}
xn in_n pwr_n drv_n vdrv vddl vddl_drv drv_hold vcas vss pa_half slope={slope_n}
.ends
