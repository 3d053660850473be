busnip hold testbench: no LO edge while both CLK2 legs are held equal
*******************************************************************************
* hold.spice : clock stopped with both legs low, then both high
*******************************************************************************
.include ../ip/busnip.spice

.param fclk   = 2e9
.param tclk   = {1/fclk}
.param tedge  = {30p/0.8}

*==============================================================================
* surroundings
*==============================================================================
vsup   vdd     0  {vdd}

* RF source at zero amplitude
vrf    rfsrc   0  dc 0 sin(0 0 1e9)
rrf    rfsrc   rfin  50
cvx    vx      0  100f

* clock legs, 30 ps 10-90 % edges behind 50 ohm
* Each leg is a sum of three sources: six clock cycles, both legs high from
* 13.125 ns to the restart, and the running clock again. The legs sit at 0 V
* from 3.125 ns, at VDD from 13.125 ns, and CLK2N falls first at 23.125 ns.
vckp1  ckpsrc  ckp1  pulse(0 {vdd} {tclk/4}         {tedge} {tedge} {tclk/2-tedge} {tclk} 6)
vckp2  ckp1    ckp2  pulse(0 {vdd} 13.125n          {tedge} {tedge} {10.25n-tedge} 1)
vckp3  ckp2    0     pulse(0 {vdd} 23.625n          {tedge} {tedge} {tclk/2-tedge} {tclk})
vckn1  cknsrc  ckn1  pulse(0 {vdd} {tclk/4+tclk/2}  {tedge} {tedge} {tclk/2-tedge} {tclk} 6)
vckn2  ckn1    ckn2  pulse(0 {vdd} 13.125n          {tedge} {tedge} {10n-tedge}    1)
vckn3  ckn2    0     pulse(0 {vdd} 23.375n          {tedge} {tedge} {tclk/2-tedge} {tclk})
rckp   ckpsrc  clk2p  50
rckn   cknsrc  clk2n  50

* TRIM = 8
rt0    trim0   0    1k
rt1    trim1   0    1k
rt2    trim2   0    1k
rt3    trim3   vdd  1k

xbusnip rfin vx clk2p clk2n trim0 trim1 trim2 trim3 vdd 0 busnip

.ic v(vx)=0.15 v(xbusnip.xcore.bank1)=0.15 v(xbusnip.xcore.bank2)=0.15
+   v(xbusnip.xcore.bank3)=0.15 v(xbusnip.xcore.bank4)=0.15
+   v(xbusnip.xphase.i)=0 v(xbusnip.xphase.ib)={vdd}
+   v(xbusnip.xphase.q)=0 v(xbusnip.xphase.qb)={vdd}

*==============================================================================
* run and measures
*==============================================================================
.control
set num_threads=1
save v(vdd) v(clk2p) v(clk2n)
+    v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)
tran 1p 27n 0 2p

let vhalf   = v(vdd)[0]/2
let tquiet  = 3.5e-9
let trestart = 23.125e-9

* LO edges while the legs are equal
* The window opens 375 ps after the last clock edge, by when the last phase
* change has reached every LO at every corner.
let window = (time gt tquiet) and (time lt trestart)
let high1  = v(xbusnip.xcore.lo1) gt vhalf
let high2  = v(xbusnip.xcore.lo2) gt vhalf
let high3  = v(xbusnip.xcore.lo3) gt vhalf
let high4  = v(xbusnip.xcore.lo4) gt vhalf
let last   = length(time)-1
let inside = window[1,last]*window[0,last-1]
let change = abs(high1[1,last]-high1[0,last-1]) + abs(high2[1,last]-high2[0,last-1])
+          + abs(high3[1,last]-high3[0,last-1]) + abs(high4[1,last]-high4[0,last-1])
let edges  = mean(change*inside)*length(inside)
echo "hold_edges = $&edges"

* first gaps after the restart
* Each next rise is searched from an eighth of a period before the fall, so
* that a short overlap reads negative. The overlap figure catches a longer one.
let tend    = trestart+3e-9
meas tran fall1 when v(xbusnip.xcore.lo1)=$&vhalf fall=1 td=$&trestart
meas tran fall2 when v(xbusnip.xcore.lo2)=$&vhalf fall=1 td=$&trestart
meas tran fall3 when v(xbusnip.xcore.lo3)=$&vhalf fall=1 td=$&trestart
meas tran fall4 when v(xbusnip.xcore.lo4)=$&vhalf fall=1 td=$&trestart
let from1 = fall1-125p
let from2 = fall2-125p
let from3 = fall3-125p
let from4 = fall4-125p
meas tran next2 when v(xbusnip.xcore.lo2)=$&vhalf rise=1 td=$&from1
meas tran next3 when v(xbusnip.xcore.lo3)=$&vhalf rise=1 td=$&from2
meas tran next4 when v(xbusnip.xcore.lo4)=$&vhalf rise=1 td=$&from3
meas tran next1 when v(xbusnip.xcore.lo1)=$&vhalf rise=1 td=$&from4
let gap12 = (next2-fall1)*1e12
let gap23 = (next3-fall2)*1e12
let gap34 = (next4-fall3)*1e12
let gap41 = (next1-fall4)*1e12
echo "gap_ps = $&gap12"
echo "gap_ps = $&gap23"
echo "gap_ps = $&gap34"
echo "gap_ps = $&gap41"

* time both above half supply in the first 3 ns after the restart
let both12 = high1*high2
let both23 = high2*high3
let both34 = high3*high4
let both41 = high4*high1
meas tran over12 integ both12 from=$&trestart to=$&tend
meas tran over23 integ both23 from=$&trestart to=$&tend
meas tran over34 integ both34 from=$&trestart to=$&tend
meas tran over41 integ both41 from=$&trestart to=$&tend
let overlap = (over12+over23+over34+over41)*1e12
echo "overlap_ps = $&overlap"
.endc

.end
