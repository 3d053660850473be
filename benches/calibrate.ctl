* -----------------------------------------------------------------------------
* calibrate.ctl : bias level and clock-charge start of a filter bench
* -----------------------------------------------------------------------------

* bias level
* A plain operating point fails at ss_cold with the latches free, so VX_DC
* is read from the unloaded divider at the start of a short transient. Any
* save of a run before is dropped, since these steps read other nets.
delete all
tran 5p 10p
let vref0 = v(vref)[0]
set vxdc = "$&vref0"

* half supply for the LO edges
let level = v(vdd)[0] / 2
set halfsupply = "$&level"

* plate hold level
* The off plates' start state loads VMID through the hold resistors, so
* VMID is read again until the two agree. Each pass cuts the error several
* times.
let level = v(xbusnip.xcore.xcap1_vmid)[0]
set platelevel = "$&level"
destroy all
repeat 3
  alterparam vmid = $platelevel
  reset
  tran 5p 10p
  let level = v(xbusnip.xcore.xcap1_vmid)[0]
  set platelevel = "$&level"
  destroy all
end
alterparam vmid = $platelevel
.include charge.ctl
