BUSNIP bias testbench: VX_DC and the divider's supply current
* -----------------------------------------------------------------------------
* bias.spice : DC level of VX with the core on the node
* -----------------------------------------------------------------------------

* supplies
* The divider has a supply source of its own, so that its current is read
* apart from the core's static current.
VDD      vdd   0  {vdd}
VBIAS    vddb  0  {vdd}

* stopped clock, path 1 on
.param phon  = {vdd}
.param phoff = 0
VPHH     phh  0  {phon}
VPHL     phl  0  {phoff}
RPH1     phh  ph1  50
RPH2     phl  ph2  50
RPH3     phl  ph3  50
RPH4     phl  ph4  50

* trim code 8 through 1 kohm
VTHI     thi  0  {vdd}
RT0      trim0  0    1k
RT1      trim1  0    1k
RT2      trim2  0    1k
RT3      trim3  thi  1k

* divider with the core, the LNA load and the source on VX
XBIAS    vx vddb 0  busnip_bias
XCORE    vx ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 vdd 0  busnip_core
CL       vx  0  100f

.control
set num_threads=1

* path 1 on
* The driver's polarity is read from the operating point, so that LO1 is
* high whether the driver inverts or not.
op
if v(xcore.lo1) < v(vdd) / 2
  alterparam phon = 0
  let level = v(vdd)
  alterparam phoff = $&level
end
destroy all
reset

op
let vxdc = v(vx)
let current = -i(vbias) * 1e6
echo "vx_dc = $&vxdc"
echo "bias_ua = $&current"
.endc

.end
