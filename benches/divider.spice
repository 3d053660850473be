BUSNIP divider testbench: VX_DC from the divider alone
* -----------------------------------------------------------------------------
* divider.spice : DC level of VX from the drawn divider
* -----------------------------------------------------------------------------

VBIAS    vdd  0  {vdd}
XBIAS    vx vdd 0  busnip_bias
CL       vx  0  100f

.control
set num_threads=1
op
let vxdc = v(vx)
echo "vx_dc = $&vxdc"
.endc

.end
