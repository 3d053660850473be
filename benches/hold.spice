busnip hold testbench: clock held with both legs low or high, then restarted
*******************************************************************************
* hold.spice : clock holds and restarts, either leg first
*******************************************************************************
.include ../ip/busnip.spice

.param fclk   = 2e9
.param tclk   = {1/fclk}
.param thalf  = {tclk/2}
.param tedge  = {30p/0.8}
.param tstop  = 3.125n
.param trun   = 13.125n
.param holdhigh = 0
.param pfirst   = 1

*==============================================================================
* surroundings
*==============================================================================
vsup   vdd     0  {vdd}

* RF source at zero amplitude
vrf    rfsrc   0  dc 0 sin(0 0 1e9)
rrf    rfsrc   rfin  50
cvx    vx      0  100f

* clock legs, 30 ps 10-90 % edges behind 50 ohm
* Each leg is a sum of three sources: six clock cycles up to tstop, a hold
* pulse that keeps both legs at VDD until the restart when holdhigh = 1, and the
* running clock again. The leg named by pfirst moves first at trun, so that
* after a low hold it rises first and after a high hold it falls first. The
* other leg follows half a clock period later, and the clock then runs on
* with its normal timing.
vckp1  ckpsrc  ckp1  pulse(0 {vdd}          {tclk/4}                              {tedge} {tedge} {thalf-tedge} {tclk} 6)
vckp2  ckp1    ckp2  pulse(0 {holdhigh*vdd} {tstop}                               {tedge} {tedge} {trun+(1-pfirst)*thalf-tstop-tedge} {2*trun} 1)
vckp3  ckp2    0     pulse(0 {vdd}          {trun+(holdhigh+1-pfirst)*thalf}      {tedge} {tedge} {thalf-tedge} {tclk})
vckn1  cknsrc  ckn1  pulse(0 {vdd}          {tclk/4+thalf}                        {tedge} {tedge} {thalf-tedge} {tclk} 6)
vckn2  ckn1    ckn2  pulse(0 {holdhigh*vdd} {tstop}                               {tedge} {tedge} {trun+pfirst*thalf-tstop-tedge} {2*trun} 1)
vckn3  ckn2    0     pulse(0 {vdd}          {trun+(holdhigh+pfirst)*thalf}        {tedge} {tedge} {thalf-tedge} {tclk})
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
* runs and measures
*==============================================================================
* Four runs: a low hold with CLK2P rising first, a high hold with CLK2N
* falling first, a low hold with CLK2N rising first and a high hold with
* CLK2P falling first.
.control
set num_threads=1
compose highs  values 0 1 0 1
compose firsts values 1 0 0 1

let case = 0
while case < 4
  let level = highs[case]
  let first = firsts[case]
  alterparam holdhigh = $&level
  alterparam pfirst = $&first
  reset
  save v(vdd) v(clk2p) v(clk2n)
  +    v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)
  * A 5 ps step limit reads the gaps within 0.2 ps of a 2 ps limit in half the time.
  tran 1p 15.625n 0 5p

  let vhalf    = v(vdd)[0]/2
  let tquiet   = 3.5e-9
  let trestart = 13.125e-9
  let tend     = trestart+2.5e-9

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

  * first whole pulse of each LO after the restart
  meas tran up1 when v(xbusnip.xcore.lo1)=$&vhalf rise=1 td=$&trestart
  meas tran up2 when v(xbusnip.xcore.lo2)=$&vhalf rise=1 td=$&trestart
  meas tran up3 when v(xbusnip.xcore.lo3)=$&vhalf rise=1 td=$&trestart
  meas tran up4 when v(xbusnip.xcore.lo4)=$&vhalf rise=1 td=$&trestart
  meas tran down1 when v(xbusnip.xcore.lo1)=$&vhalf fall=1 td=$&up1
  meas tran down2 when v(xbusnip.xcore.lo2)=$&vhalf fall=1 td=$&up2
  meas tran down3 when v(xbusnip.xcore.lo3)=$&vhalf fall=1 td=$&up3
  meas tran down4 when v(xbusnip.xcore.lo4)=$&vhalf fall=1 td=$&up4
  let pulses = vector(4)
  let pulses[0] = down1-up1
  let pulses[1] = down2-up2
  let pulses[2] = down3-up3
  let pulses[3] = down4-up4
  let shortest = vecmin(pulses)*1e12
  echo "first_pulse_ps = $&shortest"

  * time both above half supply after the restart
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

  destroy all
  let case = case + 1
end
.endc

.end
