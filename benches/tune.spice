BUSNIP tune testbench: selectivity at fs = 0.3, 0.65 and 1 GHz
* -----------------------------------------------------------------------------
* tune.spice : centre and fs + 200 MHz tones across the clock range
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

* tones, amplitudes in volts open-circuit, phases in degrees
.param fs    = 1e9
.param tr    = 37.5p
.param vxic  = 0.15
.param f1 = 1e9  a1 = 0  p1 = 0
.param f2 = 1e9  a2 = 0  p2 = 0

* supply
VDD      vdd 0  {vdd}

* RF source behind 50 ohm
VT1      src  n1  sin(0 {a1} {f1} 0 0 {p1})
VT2      n1   0   sin(0 {a2} {f2} 0 0 {p2})
RS       src  rfin  50

* clock at 2 fs behind 50 ohm
* 37.5 ps of linear ramp is 30 ps from 10 to 90 %
VCKP     ckp  0  pulse(0 {vdd} 0 {tr} {tr} {0.25/fs-tr} {0.5/fs})
VCKN     ckn  0  pulse({vdd} 0 0 {tr} {tr} {0.25/fs-tr} {0.5/fs})
RCKP     ckp  clk2p  50
RCKN     ckn  clk2n  50

* trim code 8
VTHI     thi  0  {vdd}
RT0      trim0  0    1k
RT1      trim1  0    1k
RT2      trim2  0    1k
RT3      trim3  thi  1k

* device and load
XBUSNIP  rfin vx clk2p clk2n trim0 trim1 trim2 trim3 vdd 0  busnip
CL       vx  0  100f

* unloaded divider gives VX_DC at the corner
XREF     vref vdd 0  busnip_bias

* start state
* The operating point leaves the banks of the off paths floating, so VX and
* every bank start at vxic. RFIN starts at the source's mean, not at its
* value at t = 0, so that the coupling cap holds the DC of the steady state.
.ic v(vx)={vxic} v(rfin)=0
+   v(xbusnip.xcore.bank1)={vxic} v(xbusnip.xcore.bank2)={vxic}
+   v(xbusnip.xcore.bank3)={vxic} v(xbusnip.xcore.bank4)={vxic}
* divider state, consistent with CLK2N high at t = 0
.ic v(xbusnip.xphase.i)=0 v(xbusnip.xphase.ib)={vdd}
+   v(xbusnip.xphase.q)=0 v(xbusnip.xphase.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias level
* A plain operating point fails at ss_cold with the latches free, so VX_DC
* is read from the unloaded divider at the start of a short transient.
tran 5p 10p
let vref0 = v(vref)[0]
set vxdc = "$&vref0"
destroy all
save v(vx) v(vref)
echo "" > manifest

* 27 ns of settling, then the shortest window of whole periods of fs and
* fs + 200 MHz
compose centres values 0.3e9 0.65e9 1e9
compose windows values 10e-9 20e-9 5e-9

let index = 0
while index < 3
  let centre = centres[index]
  let upper = centre + 200e6
  let stop = 27e-9 + windows[index]
  let number = index + 1
  alterparam fs = $&centre

  * clock charge
  * VX and the banks form an island whose charge decays only through the
  * bias in microseconds, so the channel and overlap charge that the running
  * clock adds would offset VX for the whole run. A short quiet run
  * measures that offset and every later run starts that much lower.
  alterparam a1 = 0
  alterparam a2 = 0
  alterparam vxic = $vxdc
  reset
  tran 5p 5n 0 5p
  linearize v(vx)
  let vxrun = mean(v(vx)[500,1000])
  let vxic = 2 * $vxdc - vxrun
  alterparam vxic = $&vxic
  destroy all

  echo "fs $&centre" >> manifest
  echo "window 27e-9 $&stop" >> manifest

  * quiet run
  reset
  tran 5p $&stop 25n 5p
  wrdata quiet{$&number}.dat v(vx) v(vref)
  echo "run quiet{$&number}.dat -" >> manifest
  destroy all

  * fs at 0 deg with fs + 200 MHz
  alterparam f1 = $&centre
  alterparam a1 = 0.02
  alterparam p1 = 0
  alterparam f2 = $&upper
  alterparam a2 = 0.02
  reset
  tran 5p $&stop 25n 5p
  wrdata first{$&number}.dat v(vx) v(vref)
  echo "run first{$&number}.dat quiet{$&number}.dat $&centre 0.02 0 $&upper 0.02 0" >> manifest
  destroy all

  * fs at 120 and 240 deg
  alterparam a2 = 0
  alterparam p1 = 120
  reset
  tran 5p $&stop 25n 5p
  wrdata second{$&number}.dat v(vx) v(vref)
  echo "run second{$&number}.dat quiet{$&number}.dat $&centre 0.02 120" >> manifest
  destroy all

  alterparam p1 = 240
  reset
  tran 5p $&stop 25n 5p
  wrdata third{$&number}.dat v(vx) v(vref)
  echo "run third{$&number}.dat quiet{$&number}.dat $&centre 0.02 240" >> manifest
  destroy all

  let index = index + 1
end
.endc

.end
