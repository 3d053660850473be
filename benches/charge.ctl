* -----------------------------------------------------------------------------
* charge.ctl : clock-charge start of a filter bench at the present fs
* -----------------------------------------------------------------------------
* Needs vxdc from calibrate.ctl.

delete all
save v(vx) v(vref)

* clock charge
* VX and the banks form an island whose charge decays only through the bias
* in microseconds, so the channel and overlap charge that the running clock
* adds would offset VX for the whole run. A short quiet run at the present fs
* measures that offset and every later run starts that much lower.
alterparam a1 = 0
alterparam a2 = 0
alterparam a3 = 0
alterparam warm1 = 0
alterparam warm2 = 0
alterparam warm3 = 0
alterparam warm4 = 0
alterparam vxic = $vxdc
reset
tran 5p 5n 0 5p
linearize v(vx)
let vxrun = mean(v(vx)[500,1000])
let vxic = 2 * $vxdc - vxrun
alterparam vxic = $&vxic
destroy all
