BUSNIP filter testbench: tone gains at fs = 1 GHz, TRIM code 8 by default
* -----------------------------------------------------------------------------
* filter.spice : passband and rejection tones at fs = 1 GHz
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

* tones, amplitudes in volts open-circuit, phases in degrees
.param fs    = 1e9
.param tr    = 37.5p
.param vxic  = 0.15
.param f1 = 1e9  a1 = 0  p1 = 0
.param f2 = 1e9  a2 = 0  p2 = 0
.param f3 = 1e9  a3 = 0  p3 = 0

* supply
VDD      vdd 0  {vdd}

* RF source behind 50 ohm
VT1      src  n1  sin(0 {a1} {f1} 0 0 {p1})
VT2      n1   n2  sin(0 {a2} {f2} 0 0 {p2})
VT3      n2   0   sin(0 {a3} {f3} 0 0 {p3})
RS       src  rfin  50

* clock at 2 fs behind 50 ohm
* 37.5 ps of linear ramp is 30 ps from 10 to 90 %
VCKP     ckp  0  pulse(0 {vdd} 0 {tr} {tr} {0.25/fs-tr} {0.5/fs})
VCKN     ckn  0  pulse({vdd} 0 0 {tr} {tr} {0.25/fs-tr} {0.5/fs})
RCKP     ckp  clk2p  50
RCKN     ckn  clk2n  50

* trim code, 8 unless a run sets another
.param code = 8
VTB0     tb0  0  {vdd * (floor(code / 1) - 2 * floor(code / 2))}
VTB1     tb1  0  {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VTB2     tb2  0  {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VTB3     tb3  0  {vdd * (floor(code / 8) - 2 * floor(code / 16))}
RT0      tb0  trim0  1k
RT1      tb1  trim1  1k
RT2      tb2  trim2  1k
RT3      tb3  trim3  1k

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

* 27 ns of settling, then 100 ns holds whole periods of every tone
echo "fs 1e9" > manifest
echo "window 27e-9 127e-9" >> manifest

* quiet run
alterparam a1 = 0
alterparam a2 = 0
alterparam a3 = 0
reset
tran 5p 127n 25n 5p
wrdata quiet.dat v(vx) v(vref)
echo "run quiet.dat -" >> manifest
destroy all

* fs at 0 deg with the upper offsets
alterparam f1 = 1e9
alterparam a1 = 0.02
alterparam p1 = 0
alterparam f2 = 1.01e9
alterparam a2 = 0.02
alterparam f3 = 1.2e9
alterparam a3 = 0.02
reset
tran 5p 127n 25n 5p
wrdata upper.dat v(vx) v(vref)
echo "run upper.dat quiet.dat 1e9 0.02 0 1.01e9 0.02 0 1.2e9 0.02 0" >> manifest
destroy all

* fs at 120 deg with the lower offsets
alterparam p1 = 120
alterparam f2 = 0.99e9
alterparam f3 = 0.97e9
reset
tran 5p 127n 25n 5p
wrdata lower.dat v(vx) v(vref)
echo "run lower.dat quiet.dat 1e9 0.02 120 0.99e9 0.02 0 0.97e9 0.02 0" >> manifest
destroy all

* fs at 240 deg with fs + 30 MHz
alterparam p1 = 240
alterparam f2 = 1.03e9
alterparam a3 = 0
reset
tran 5p 127n 25n 5p
wrdata third.dat v(vx) v(vref)
echo "run third.dat quiet.dat 1e9 0.02 240 1.03e9 0.02 0" >> manifest
destroy all
.endc

.end
