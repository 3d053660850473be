BUSNIP blocker testbench: desensitisation by a blocker at fs + 200 MHz
* -----------------------------------------------------------------------------
* blocker.spice : small tone at fs under a swept blocker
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

* clock charge
* VX and the banks form an island whose charge decays only through the bias
* in microseconds, so the channel and overlap charge that the running clock
* adds would offset VX for the whole run. A short quiet run measures that
* offset and every later run starts that much lower.
alterparam vxic = $vxdc
reset
tran 5p 5n 0 5p
linearize v(vx)
let vxrun = mean(v(vx)[500,1000])
let vxic = 2 * $vxdc - vxrun
alterparam vxic = $&vxic
destroy all

* 27 ns of settling, then 5 ns of whole periods of both tones
* The tone at fs always starts at 0 deg, so the image that path mismatch
* folds onto fs cancels in the gain ratio.
echo "fs 1e9" > manifest
echo "window 27e-9 32e-9" >> manifest

* quiet run
alterparam a1 = 0
alterparam a2 = 0
reset
tran 5p 32n 25n 5p
wrdata quiet.dat v(vx) v(vref)
echo "run quiet.dat -" >> manifest
destroy all

* unblocked gain
alterparam f1 = 1e9
alterparam a1 = 0.05
alterparam p1 = 0
reset
tran 5p 32n 25n 5p
wrdata tone.dat v(vx) v(vref)
echo "run tone.dat quiet.dat 1e9 0.05 0" >> manifest
destroy all

* blocker from 0 to +18 dBm of available power, alone and with the tone
alterparam f2 = 1.2e9
alterparam p2 = 0
let index = 0
foreach amp 0.632456 2 2.51785 3.16979 3.99052 5.02377
  let index = index + 1
  alterparam a2 = $amp

  alterparam a1 = 0
  reset
  tran 5p 32n 25n 5p
  wrdata blocker{$&index}.dat v(vx) v(vref)
  echo "run blocker{$&index}.dat quiet.dat 1.2e9 $amp 0" >> manifest
  destroy all

  alterparam a1 = 0.05
  reset
  tran 5p 32n 25n 5p
  wrdata both{$&index}.dat v(vx) v(vref)
  echo "run both{$&index}.dat blocker{$&index}.dat 1e9 0.05 0 1.2e9 $amp 0" >> manifest
  destroy all
end
.endc

.end
