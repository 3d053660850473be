busnip power testbench: supply power with CLK2 at 2 GHz
*******************************************************************************
* power.spice : mean supply power of the whole filter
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
vckp   ckpsrc  0  pulse(0 {vdd} {tclk/4}          {tedge} {tedge} {tclk/2-tedge} {tclk})
vckn   cknsrc  0  pulse(0 {vdd} {tclk/4+tclk/2}   {tedge} {tedge} {tclk/2-tedge} {tclk})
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
* The clock sources are not counted, because the bench supplies them. The
* TRIM3 pull-up is counted, as it hangs on the supply.
.control
set num_threads=1
save v(vdd) i(vsup)
tran 2p 24n 0 4p
let vsupply = v(vdd)[0]
meas tran isupply avg i(vsup) from=4n to=24n
let power = -isupply*vsupply*1e3
echo "power_mw = $&power"
.endc

.end
