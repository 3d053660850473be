BUSNIP core testbench: switch resistance of each path in its conduction window
* -----------------------------------------------------------------------------
* core.spice : switch resistance of the core alone at VX_DC
* -----------------------------------------------------------------------------

.include ../ip/bias.spice

.param fs    = 1e9
.param tr    = 37.5p
.param vxdc  = 0.15
.param itest = 1m

* supply
VDD      vdd 0  {vdd}

* phases at fs behind 100 ohm
* PH is low while its phase is on, as the phase generator's NAND decoder
* gives it, and the driver's odd chain restores the sense at LO. 37.5 ps of
* linear ramp is 30 ps from 10 to 90 %. Each phase is 250 ps wide at half
* supply, so adjacent phases meet there and the drivers make the gap.
VPH1     ph1s  0  pulse({vdd} 0 {0.00/fs} {tr} {tr} {0.25/fs-tr} {1/fs})
VPH2     ph2s  0  pulse({vdd} 0 {0.25/fs} {tr} {tr} {0.25/fs-tr} {1/fs})
VPH3     ph3s  0  pulse({vdd} 0 {0.50/fs} {tr} {tr} {0.25/fs-tr} {1/fs})
VPH4     ph4s  0  pulse({vdd} 0 {0.75/fs} {tr} {tr} {0.25/fs-tr} {1/fs})
RPH1     ph1s  ph1  100
RPH2     ph2s  ph2  100
RPH3     ph3s  ph3  100
RPH4     ph4s  ph4  100

* TRIM = 8 through 1 kohm
RT0      trim0  0    1k
RT1      trim1  0    1k
RT2      trim2  0    1k
RT3      trim3  vdd  1k

* VX held at VX_DC behind 1 ohm
* The level is read from an unloaded divider at the corner, because Ron
* follows the switch's source voltage.
VVX      vxs  0  {vxdc}
RVX      vxs  vx  1
XREF     vref vdd 0  busnip_bias

* test current out of every bank
* The bank is a capacitor, so a DC current drawn from it flows through its
* switch in the conduction window. Two runs of opposite sign cancel the
* channel and overlap charge that the LO edges inject.
ITB1     xdut.bank1  0  {itest}
ITB2     xdut.bank2  0  {itest}
ITB3     xdut.bank3  0  {itest}
ITB4     xdut.bank4  0  {itest}

* device
XDUT     vx ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 vdd 0  busnip_core

* banks start at VX_DC
.ic v(vx)={vxdc} v(xdut.bank1)={vxdc} v(xdut.bank2)={vxdc}
+   v(xdut.bank3)={vxdc} v(xdut.bank4)={vxdc}

.control
set num_threads=1

* bias level
tran 5p 10p
let vref0 = v(vref)[0]
set vxdc = "$&vref0"
destroy all
alterparam vxdc = $vxdc

* The banks start at VX_DC and settle within 2 ns, since the test current
* moves them by only 20 mV. The first window of each path after 3 ns is
* measured in its middle half, where the gate is fully on, and the run ends
* late enough for a driver delay of up to 0.7 ns.
save v(vdd) v(vx) v(xdut.bank1) v(xdut.bank2) v(xdut.bank3) v(xdut.bank4) i(vvx)
+    v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4)
set tstart = 3e-9

* positive test current
alterparam itest = 1m
reset
tran 1p 5n 2.5n 1p
let vhalf0 = v(vdd)[0]/2
set vhalf = "$&vhalf0"
let vsw1 = v(vx)-v(xdut.bank1)
let vsw2 = v(vx)-v(xdut.bank2)
let vsw3 = v(vx)-v(xdut.bank3)
let vsw4 = v(vx)-v(xdut.bank4)
meas tran on1  when v(xdut.lo1)=$vhalf rise=1 td=$tstart
meas tran on2  when v(xdut.lo2)=$vhalf rise=1 td=$tstart
meas tran on3  when v(xdut.lo3)=$vhalf rise=1 td=$tstart
meas tran on4  when v(xdut.lo4)=$vhalf rise=1 td=$tstart
meas tran off1 when v(xdut.lo1)=$vhalf fall=1 td=$&on1
meas tran off2 when v(xdut.lo2)=$vhalf fall=1 td=$&on2
meas tran off3 when v(xdut.lo3)=$vhalf fall=1 td=$&on3
meas tran off4 when v(xdut.lo4)=$vhalf fall=1 td=$&on4
let from1 = on1 + (off1-on1)/4
let to1   = off1 - (off1-on1)/4
let from2 = on2 + (off2-on2)/4
let to2   = off2 - (off2-on2)/4
let from3 = on3 + (off3-on3)/4
let to3   = off3 - (off3-on3)/4
let from4 = on4 + (off4-on4)/4
let to4   = off4 - (off4-on4)/4
meas tran vp1 avg vsw1   from=$&from1 to=$&to1
meas tran vp2 avg vsw2   from=$&from2 to=$&to2
meas tran vp3 avg vsw3   from=$&from3 to=$&to3
meas tran vp4 avg vsw4   from=$&from4 to=$&to4
meas tran ip1 avg i(vvx) from=$&from1 to=$&to1
meas tran ip2 avg i(vvx) from=$&from2 to=$&to2
meas tran ip3 avg i(vvx) from=$&from3 to=$&to3
meas tran ip4 avg i(vvx) from=$&from4 to=$&to4
set vp1 = "$&vp1"
set vp2 = "$&vp2"
set vp3 = "$&vp3"
set vp4 = "$&vp4"
set ip1 = "$&ip1"
set ip2 = "$&ip2"
set ip3 = "$&ip3"
set ip4 = "$&ip4"

* negative test current
alterparam itest = -1m
reset
tran 1p 5n 2.5n 1p
let vsw1 = v(vx)-v(xdut.bank1)
let vsw2 = v(vx)-v(xdut.bank2)
let vsw3 = v(vx)-v(xdut.bank3)
let vsw4 = v(vx)-v(xdut.bank4)
meas tran on1  when v(xdut.lo1)=$vhalf rise=1 td=$tstart
meas tran on2  when v(xdut.lo2)=$vhalf rise=1 td=$tstart
meas tran on3  when v(xdut.lo3)=$vhalf rise=1 td=$tstart
meas tran on4  when v(xdut.lo4)=$vhalf rise=1 td=$tstart
meas tran off1 when v(xdut.lo1)=$vhalf fall=1 td=$&on1
meas tran off2 when v(xdut.lo2)=$vhalf fall=1 td=$&on2
meas tran off3 when v(xdut.lo3)=$vhalf fall=1 td=$&on3
meas tran off4 when v(xdut.lo4)=$vhalf fall=1 td=$&on4
let from1 = on1 + (off1-on1)/4
let to1   = off1 - (off1-on1)/4
let from2 = on2 + (off2-on2)/4
let to2   = off2 - (off2-on2)/4
let from3 = on3 + (off3-on3)/4
let to3   = off3 - (off3-on3)/4
let from4 = on4 + (off4-on4)/4
let to4   = off4 - (off4-on4)/4
meas tran vn1 avg vsw1   from=$&from1 to=$&to1
meas tran vn2 avg vsw2   from=$&from2 to=$&to2
meas tran vn3 avg vsw3   from=$&from3 to=$&to3
meas tran vn4 avg vsw4   from=$&from4 to=$&to4
meas tran in1 avg i(vvx) from=$&from1 to=$&to1
meas tran in2 avg i(vvx) from=$&from2 to=$&to2
meas tran in3 avg i(vvx) from=$&from3 to=$&to3
meas tran in4 avg i(vvx) from=$&from4 to=$&to4

* i(VVX) is negative while VVX feeds the switch
let ron1 = ($vp1 - vn1) / (in1 - ($ip1))
let ron2 = ($vp2 - vn2) / (in2 - ($ip2))
let ron3 = ($vp3 - vn3) / (in3 - ($ip3))
let ron4 = ($vp4 - vn4) / (in4 - ($ip4))
echo "ron_ohm = $&ron1"
echo "ron_ohm = $&ron2"
echo "ron_ohm = $&ron3"
echo "ron_ohm = $&ron4"
echo "vx_dc_v = $vxdc"
.endc

.end
