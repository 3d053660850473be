busnip phase generator testbench: PH and LO widths and gaps into four LO drivers
*******************************************************************************
* phasegen.spice : phase generator alone into four LO drivers
*******************************************************************************
.include ../ip/phasegen.spice
.include ../ip/lodrv.spice
.include ../ip/switch.spice

.param fclk   = 2e9
.param tclk   = {1/fclk}
.param tedge  = {30p/0.8}

*==============================================================================
* surroundings
*==============================================================================
vsup   vdd     0  {vdd}

* clock legs, 30 ps 10-90 % edges behind 50 ohm
vckp   ckpsrc  0  pulse(0 {vdd} {tclk/4}          {tedge} {tedge} {tclk/2-tedge} {tclk})
vckn   cknsrc  0  pulse(0 {vdd} {tclk/4+tclk/2}   {tedge} {tedge} {tclk/2-tedge} {tclk})
rckp   ckpsrc  clk2p  50
rckn   cknsrc  clk2n  50

xphase clk2p clk2n ph1 ph2 ph3 ph4 vdd 0 busnip_phasegen

* PH loads
* Each PH drives one schematic LO driver into its switch gate, so the PH load
* is the first stage's gate with its own Miller charge. The switches sit at
* VX_DC, the bias divider's eighth of the supply.
vvx    vx   0  {vdd/8}
xdrv1  ph1  lo1  vdd  0  busnip_lodrv
xdrv2  ph2  lo2  vdd  0  busnip_lodrv
xdrv3  ph3  lo3  vdd  0  busnip_lodrv
xdrv4  ph4  lo4  vdd  0  busnip_lodrv
xsw1   vx   vx   lo1  0  busnip_switch
xsw2   vx   vx   lo2  0  busnip_switch
xsw3   vx   vx   lo3  0  busnip_switch
xsw4   vx   vx   lo4  0  busnip_switch

* The divider must not start metastable.
.ic v(xphase.i)=0 v(xphase.ib)={vdd} v(xphase.q)=0 v(xphase.qb)={vdd}

*==============================================================================
* run and measures
*==============================================================================
.control
set num_threads=1
save v(vdd) v(ph1) v(ph2) v(ph3) v(ph4) v(lo1) v(lo2) v(lo3) v(lo4)
tran 1p 6n 0 2p

let vhalf  = v(vdd)[0]/2
let tstart = 3e-9

* falling edge that starts each phase
meas tran fall1 when v(ph1)=$&vhalf fall=1 td=$&tstart
meas tran fall2 when v(ph2)=$&vhalf fall=1 td=$&tstart
meas tran fall3 when v(ph3)=$&vhalf fall=1 td=$&tstart
meas tran fall4 when v(ph4)=$&vhalf fall=1 td=$&tstart

* rising edge that ends it
meas tran rise1 when v(ph1)=$&vhalf rise=1 td=$&fall1
meas tran rise2 when v(ph2)=$&vhalf rise=1 td=$&fall2
meas tran rise3 when v(ph3)=$&vhalf rise=1 td=$&fall3
meas tran rise4 when v(ph4)=$&vhalf rise=1 td=$&fall4

let width1 = (rise1-fall1)*1e12
let width2 = (rise2-fall2)*1e12
let width3 = (rise3-fall3)*1e12
let width4 = (rise4-fall4)*1e12
echo "width_ps = $&width1"
echo "width_ps = $&width2"
echo "width_ps = $&width3"
echo "width_ps = $&width4"

* The next phase is searched from an eighth of a period before the current
* fall, so that an overlap reads negative.
meas tran again1 when v(ph1)=$&vhalf fall=2 td=$&tstart
let tlo     = again1-fall1
let search1 = fall1-tlo/8
let search2 = fall2-tlo/8
let search3 = fall3-tlo/8
let search4 = fall4-tlo/8
meas tran next2 when v(ph2)=$&vhalf fall=1 td=$&search1
meas tran next3 when v(ph3)=$&vhalf fall=1 td=$&search2
meas tran next4 when v(ph4)=$&vhalf fall=1 td=$&search3
meas tran next1 when v(ph1)=$&vhalf fall=1 td=$&search4

let gap12 = (next2-rise1)*1e12
let gap23 = (next3-rise2)*1e12
let gap34 = (next4-rise3)*1e12
let gap41 = (next1-rise4)*1e12
echo "gap_ps = $&gap12"
echo "gap_ps = $&gap23"
echo "gap_ps = $&gap34"
echo "gap_ps = $&gap41"
* LO at the switch gates, high while its phase is on
meas tran lorise1 when v(lo1)=$&vhalf rise=1 td=$&tstart
meas tran lorise2 when v(lo2)=$&vhalf rise=1 td=$&tstart
meas tran lorise3 when v(lo3)=$&vhalf rise=1 td=$&tstart
meas tran lorise4 when v(lo4)=$&vhalf rise=1 td=$&tstart
meas tran lofall1 when v(lo1)=$&vhalf fall=1 td=$&lorise1
meas tran lofall2 when v(lo2)=$&vhalf fall=1 td=$&lorise2
meas tran lofall3 when v(lo3)=$&vhalf fall=1 td=$&lorise3
meas tran lofall4 when v(lo4)=$&vhalf fall=1 td=$&lorise4
let lowidth1 = (lofall1-lorise1)*1e12
let lowidth2 = (lofall2-lorise2)*1e12
let lowidth3 = (lofall3-lorise3)*1e12
let lowidth4 = (lofall4-lorise4)*1e12
echo "lo_width_ps = $&lowidth1"
echo "lo_width_ps = $&lowidth2"
echo "lo_width_ps = $&lowidth3"
echo "lo_width_ps = $&lowidth4"

let losearch1 = lorise1-tlo/8
let losearch2 = lorise2-tlo/8
let losearch3 = lorise3-tlo/8
let losearch4 = lorise4-tlo/8
meas tran lonext2 when v(lo2)=$&vhalf rise=1 td=$&losearch1
meas tran lonext3 when v(lo3)=$&vhalf rise=1 td=$&losearch2
meas tran lonext4 when v(lo4)=$&vhalf rise=1 td=$&losearch3
meas tran lonext1 when v(lo1)=$&vhalf rise=1 td=$&losearch4
let logap12 = (lonext2-lofall1)*1e12
let logap23 = (lonext3-lofall2)*1e12
let logap34 = (lonext4-lofall3)*1e12
let logap41 = (lonext1-lofall4)*1e12
echo "lo_gap_ps = $&logap12"
echo "lo_gap_ps = $&logap23"
echo "lo_gap_ps = $&logap34"
echo "lo_gap_ps = $&logap41"
.endc

.end
