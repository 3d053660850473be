* -----------------------------------------------------------------------------
* surroundings.spice : supply, sources and loads of the filter benches
* -----------------------------------------------------------------------------

* tones, amplitudes in volts open-circuit, phases in degrees
.param fs    = 1e9
.param tr    = 37.5p
.param vxic  = 0.15
.param code  = 8
.param warm1 = 0  warm2 = 0  warm3 = 0  warm4 = 0
.param f1 = 1e9  a1 = 0  p1 = 0
.param f2 = 1e9  a2 = 0  p2 = 0
.param f3 = 1e9  a3 = 0  p3 = 0

* supply
VDD      vdd  0  {vdd}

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

* trim code through 1 kohm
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
* It has a supply source of its own so that the supply current of the filter
* leaves it out.
VREFS    vddref  0  {vdd}
XREF     vref vddref 0  busnip_bias

* start state
* The operating point leaves the banks of the off paths floating, so VX and
* every bank start at vxic, plus a warm start's deviation where a run has
* one. RFIN starts at the source's mean, not at its value at t = 0, so that
* the coupling cap holds the DC of the steady state.
.ic v(vx)={vxic} v(rfin)=0
+   v(xbusnip.xcore.bank1)={vxic + warm1} v(xbusnip.xcore.bank2)={vxic + warm2}
+   v(xbusnip.xcore.bank3)={vxic + warm3} v(xbusnip.xcore.bank4)={vxic + warm4}
* divider state, consistent with CLK2N high at t = 0
.ic v(xbusnip.xphase.i)=0 v(xbusnip.xphase.ib)={vdd}
+   v(xbusnip.xphase.q)=0 v(xbusnip.xphase.qb)={vdd}
