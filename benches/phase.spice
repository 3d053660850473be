busnip phase testbench: LO widths, gaps and latch skew at CLK2 = 2 GHz
*******************************************************************************
* phase.spice : four-phase widths and gaps at the switch gates
*******************************************************************************
.include ../ip/busnip.spice

.param fclk   = 2e9
.param tclk   = {1/fclk}
.param tedge  = {30p/0.8}
.param duty   = 0.5
.param skew   = 0

*==============================================================================
* surroundings
*==============================================================================
vsup   vdd     0  {vdd}

* RF source at zero amplitude
vrf    rfsrc   0  dc 0 sin(0 0 1e9)
rrf    rfsrc   rfin  50
cvx    vx      0  100f

* clock legs, 30 ps 10-90 % edges behind 50 ohm
* CLK2P is high for duty of the period and CLK2N is its complement, delayed
* by skew. A duty error then moves the Q latch against the I latch, which a
* common error of both legs would not.
vckp   ckpsrc  0  pulse(0 {vdd} {tclk/4}                 {tedge} {tedge} {duty*tclk-tedge}     {tclk})
vckn   cknsrc  0  pulse(0 {vdd} {tclk/4+duty*tclk+skew}  {tedge} {tedge} {(1-duty)*tclk-tedge} {tclk})
rckp   ckpsrc  clk2p  50
rckn   cknsrc  clk2n  50

* TRIM = 8
rt0    trim0   0    1k
rt1    trim1   0    1k
rt2    trim2   0    1k
rt3    trim3   vdd  1k

xbusnip rfin vx clk2p clk2n trim0 trim1 trim2 trim3 vdd 0 busnip

* Off banks float at the operating point, and the divider must not start
* metastable, so both are set here.
.ic v(vx)=0.15 v(xbusnip.xcore.bank1)=0.15 v(xbusnip.xcore.bank2)=0.15
+   v(xbusnip.xcore.bank3)=0.15 v(xbusnip.xcore.bank4)=0.15
+   v(xbusnip.xphase.i)=0 v(xbusnip.xphase.ib)={vdd}
+   v(xbusnip.xphase.q)=0 v(xbusnip.xphase.qb)={vdd}

*==============================================================================
* run and measures
*==============================================================================
.control
set num_threads=1
save v(vdd) v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)
+    v(xbusnip.xphase.i) v(xbusnip.xphase.ib) v(xbusnip.xphase.q) v(xbusnip.xphase.qb)
* The last measure ends at 5 ns.
tran 1p 5.5n 0 2p

let vhalf  = v(vdd)[0]/2
let tstart = 3e-9

* rising edges after settling
meas tran rise1 when v(xbusnip.xcore.lo1)=$&vhalf rise=1 td=$&tstart
meas tran rise2 when v(xbusnip.xcore.lo2)=$&vhalf rise=1 td=$&tstart
meas tran rise3 when v(xbusnip.xcore.lo3)=$&vhalf rise=1 td=$&tstart
meas tran rise4 when v(xbusnip.xcore.lo4)=$&vhalf rise=1 td=$&tstart

* falling edge that ends each phase
meas tran fall1 when v(xbusnip.xcore.lo1)=$&vhalf fall=1 td=$&rise1
meas tran fall2 when v(xbusnip.xcore.lo2)=$&vhalf fall=1 td=$&rise2
meas tran fall3 when v(xbusnip.xcore.lo3)=$&vhalf fall=1 td=$&rise3
meas tran fall4 when v(xbusnip.xcore.lo4)=$&vhalf fall=1 td=$&rise4

let width1 = (fall1-rise1)*1e12
let width2 = (fall2-rise2)*1e12
let width3 = (fall3-rise3)*1e12
let width4 = (fall4-rise4)*1e12
echo "width_ps = $&width1"
echo "width_ps = $&width2"
echo "width_ps = $&width3"
echo "width_ps = $&width4"

* The next phase is searched from an eighth of a period before the current
* rise, so that an overlap of any length reads negative, even one where both
* phases rise together.
meas tran again1 when v(xbusnip.xcore.lo1)=$&vhalf rise=2 td=$&tstart
let tlo     = again1-rise1
let search1 = rise1-tlo/8
let search2 = rise2-tlo/8
let search3 = rise3-tlo/8
let search4 = rise4-tlo/8
meas tran next2 when v(xbusnip.xcore.lo2)=$&vhalf rise=1 td=$&search1
meas tran next3 when v(xbusnip.xcore.lo3)=$&vhalf rise=1 td=$&search2
meas tran next4 when v(xbusnip.xcore.lo4)=$&vhalf rise=1 td=$&search3
meas tran next1 when v(xbusnip.xcore.lo1)=$&vhalf rise=1 td=$&search4

let gap12 = (next2-fall1)*1e12
let gap23 = (next3-fall2)*1e12
let gap34 = (next4-fall3)*1e12
let gap41 = (next1-fall4)*1e12
echo "gap_ps = $&gap12"
echo "gap_ps = $&gap23"
echo "gap_ps = $&gap34"
echo "gap_ps = $&gap41"

* gate edges, 10-90 %
let vlow   = 0.1*v(vdd)[0]
let vhigh  = 0.9*v(vdd)[0]
let early1 = rise1-100p
let early2 = rise2-100p
let early3 = rise3-100p
let early4 = rise4-100p
meas tran edger1 trig v(xbusnip.xcore.lo1) val=$&vlow rise=1 td=$&early1 targ v(xbusnip.xcore.lo1) val=$&vhigh rise=1 td=$&early1
meas tran edger2 trig v(xbusnip.xcore.lo2) val=$&vlow rise=1 td=$&early2 targ v(xbusnip.xcore.lo2) val=$&vhigh rise=1 td=$&early2
meas tran edger3 trig v(xbusnip.xcore.lo3) val=$&vlow rise=1 td=$&early3 targ v(xbusnip.xcore.lo3) val=$&vhigh rise=1 td=$&early3
meas tran edger4 trig v(xbusnip.xcore.lo4) val=$&vlow rise=1 td=$&early4 targ v(xbusnip.xcore.lo4) val=$&vhigh rise=1 td=$&early4
let late1 = fall1-100p
let late2 = fall2-100p
let late3 = fall3-100p
let late4 = fall4-100p
meas tran edgef1 trig v(xbusnip.xcore.lo1) val=$&vhigh fall=1 td=$&late1 targ v(xbusnip.xcore.lo1) val=$&vlow fall=1 td=$&late1
meas tran edgef2 trig v(xbusnip.xcore.lo2) val=$&vhigh fall=1 td=$&late2 targ v(xbusnip.xcore.lo2) val=$&vlow fall=1 td=$&late2
meas tran edgef3 trig v(xbusnip.xcore.lo3) val=$&vhigh fall=1 td=$&late3 targ v(xbusnip.xcore.lo3) val=$&vlow fall=1 td=$&late3
meas tran edgef4 trig v(xbusnip.xcore.lo4) val=$&vhigh fall=1 td=$&late4 targ v(xbusnip.xcore.lo4) val=$&vlow fall=1 td=$&late4
let edgerise = vector(4)
let edgefall = vector(4)
let edgerise[0] = edger1*1e12
let edgerise[1] = edger2*1e12
let edgerise[2] = edger3*1e12
let edgerise[3] = edger4*1e12
let edgefall[0] = edgef1*1e12
let edgefall[1] = edgef2*1e12
let edgefall[2] = edgef3*1e12
let edgefall[3] = edgef4*1e12
let edgeriseworst = vecmax(edgerise)
let edgefallworst = vecmax(edgefall)
echo "edge_rise_ps = $&edgeriseworst"
echo "edge_fall_ps = $&edgefallworst"

* latch true against complement
meas tran irise  when v(xbusnip.xphase.i)=$&vhalf rise=1 td=$&tstart
meas tran ifall  when v(xbusnip.xphase.i)=$&vhalf fall=1 td=$&tstart
meas tran qrise  when v(xbusnip.xphase.q)=$&vhalf rise=1 td=$&tstart
meas tran qfall  when v(xbusnip.xphase.q)=$&vhalf fall=1 td=$&tstart
let from1 = irise-50p
let from2 = ifall-50p
let from3 = qrise-50p
let from4 = qfall-50p
meas tran ibfall when v(xbusnip.xphase.ib)=$&vhalf fall=1 td=$&from1
meas tran ibrise when v(xbusnip.xphase.ib)=$&vhalf rise=1 td=$&from2
meas tran qbfall when v(xbusnip.xphase.qb)=$&vhalf fall=1 td=$&from3
meas tran qbrise when v(xbusnip.xphase.qb)=$&vhalf rise=1 td=$&from4
let skews = vector(4)
let skews[0] = abs(irise-ibfall)
let skews[1] = abs(ifall-ibrise)
let skews[2] = abs(qrise-qbfall)
let skews[3] = abs(qfall-qbrise)
let skew = vecmax(skews)*1e12
echo "skew_ps = $&skew"

* time both above half supply, over two whole LO periods
* The integral of the 0/1 product reads up to one time step long at each
* edge of an overlap, and exactly 0 where there is none.
let high1 = v(xbusnip.xcore.lo1) gt vhalf
let high2 = v(xbusnip.xcore.lo2) gt vhalf
let high3 = v(xbusnip.xcore.lo3) gt vhalf
let high4 = v(xbusnip.xcore.lo4) gt vhalf
let both12 = high1*high2
let both23 = high2*high3
let both34 = high3*high4
let both41 = high4*high1
let tend = tstart+2*tlo
meas tran over12 integ both12 from=$&tstart to=$&tend
meas tran over23 integ both23 from=$&tstart to=$&tend
meas tran over34 integ both34 from=$&tstart to=$&tend
meas tran over41 integ both41 from=$&tstart to=$&tend
let overlap12 = over12/2*1e12
let overlap23 = over23/2*1e12
let overlap34 = over34/2*1e12
let overlap41 = over41/2*1e12
echo "overlap_ps = $&overlap12"
echo "overlap_ps = $&overlap23"
echo "overlap_ps = $&overlap34"
echo "overlap_ps = $&overlap41"
.endc

.end
