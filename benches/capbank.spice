BUSNIP capbank testbench: bank capacitance at TRIM codes 0, 8 and 15
* -----------------------------------------------------------------------------
* capbank.spice : capacitance of one bank of the core against code
* -----------------------------------------------------------------------------

.param code  = 8
.param vbank = 0.15
.param phoff = 0

* supply
VDD      vdd  0  {vdd}

* phases at the level that holds every switch off
VPH      ph   0  {phoff}
RPH1     ph   ph1  50
RPH2     ph   ph2  50
RPH3     ph   ph3  50
RPH4     ph   ph4  50

* trim code through 1 kohm
VTB0     tb0  0  {vdd * (floor(code / 1) - 2 * floor(code / 2))}
VTB1     tb1  0  {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VTB2     tb2  0  {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VTB3     tb3  0  {vdd * (floor(code / 8) - 2 * floor(code / 16))}
RT0      tb0  trim0  1k
RT1      tb1  trim1  1k
RT2      tb2  trim2  1k
RT3      tb3  trim3  1k

* core, VX held at the bias level behind the source resistance
XCORE    vx ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 vdd 0  busnip_core
VVX      vxs  0  {vbank}
RVX      vxs  vx  50

* divider gives VX_DC at the corner
VREFS    vddref  0  {vdd}
XREF     vref vddref 0  busnip_bias

* probe on the bank node of path 1
* The source sits on the flattened net name, which the extracted core keeps
* as a label, so the bank is measured with its drawn parasitics.
VBANK    xcore.bank1  0  dc {vbank} ac 1

.control
set num_threads=1

* switches off
* The driver's polarity is read from the operating point, so that the bench
* holds LO low whether the driver inverts or not.
op
if v(xcore.lo1) > v(vdd) / 2
  let level = v(vdd)
  alterparam phoff = $&level
end
destroy all
reset

* bias level
op
let vxdc0 = v(vref)
set vxdc = "$&vxdc0"
destroy all
alterparam vbank = $vxdc

* bank capacitance at the band edge, where the hold resistors are open
* ngspice 45 returns one row for a two-point sweep, so each code is its own
* single-frequency run.
alterparam code = 0
reset
ac lin 1 30meg 30meg
let farads = -imag(i(vbank)) / (2 * pi * 30e6)
set c0 = "$&farads"
destroy all

alterparam code = 8
reset
ac lin 1 30meg 30meg
let farads = -imag(i(vbank)) / (2 * pi * 30e6)
set c8 = "$&farads"
destroy all

alterparam code = 15
reset
ac lin 1 30meg 30meg
let farads = -imag(i(vbank)) / (2 * pi * 30e6)
set c15 = "$&farads"
destroy all

let c0_pf  = $c0 * 1e12
let c8_pf  = $c8 * 1e12
let c15_pf = $c15 * 1e12
let low    = $c0 / $c8
let high   = $c15 / $c8
echo "c0_pf = $&c0_pf"
echo "c8_pf = $&c8_pf"
echo "c15_pf = $&c15_pf"
echo "cratio_low = $&low"
echo "cratio_high = $&high"
.endc

.end
