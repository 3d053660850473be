* -----------------------------------------------------------------------------
* admittance.spice : bank, coupling and VX admittances with the switches off
* -----------------------------------------------------------------------------

.param vforce = 0.15
.param code   = 8
.param acvx   = 0
.param acrf   = 0
.param acbank = 0

* supply
VDD      vdd  0  {vdd}

* clock stopped with CLK2P low
VCKP     ckp  0  0
VCKN     ckn  0  {vdd}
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

* device, with no source resistance and no LNA load on its ports
XBUSNIP  rfin vx clk2p clk2n trim0 trim1 trim2 trim3 vdd 0  busnip

* unloaded divider gives VX_DC at the corner
VREFS    vddref  0  {vdd}
XREF     vref vddref 0  busnip_bias

* forced nodes
* Every LO is held at 0 V over its driver, so that no switch conducts
* whichever phase the stopped divider leaves on. The banks sit at VX_DC as
* they do in a running filter.
VFVX     vx                   0  dc {vforce} ac {acvx}
VFRF     rfin                 0  dc 0        ac {acrf}
VFB1     xbusnip.xcore.bank1  0  dc {vforce} ac {acbank}
VFB2     xbusnip.xcore.bank2  0  dc {vforce}
VFB3     xbusnip.xcore.bank3  0  dc {vforce}
VFB4     xbusnip.xcore.bank4  0  dc {vforce}
VLO1     xbusnip.xcore.lo1    0  0
VLO2     xbusnip.xcore.lo2    0  0
VLO3     xbusnip.xcore.lo3    0  0
VLO4     xbusnip.xcore.lo4    0  0

* divider state, as in the clocked benches
.nodeset v(xbusnip.xphase.i)=0 v(xbusnip.xphase.ib)={vdd}
+        v(xbusnip.xphase.q)=0 v(xbusnip.xphase.qb)={vdd}

.control
set num_threads=1

* bias level
op
let level = v(vref)
echo "vx_dc_v = $&level"
alterparam vforce = $&level
destroy all

* bank 1 at every code
* ngspice 45 returns one row for a two-point sweep, so each frequency is its
* own single-point run. The deck that includes this bench gives the centres.
alterparam acbank = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 30meg 30meg
  let yre = real(-i(vfb1))
  let yim = imag(-i(vfb1))
  echo "admittance bank $code 30e6 $&yre $&yim"
  destroy all
  foreach centre $centres
    ac lin 1 $centre $centre
    let yre = real(-i(vfb1))
    let yim = imag(-i(vfb1))
    echo "admittance bank $code $centre $&yre $&yim"
    destroy all
  end
end
alterparam acbank = 0
alterparam code = 8

* VX to ground, RFIN held
alterparam acvx = 1
reset
ac lin 1 1meg 1meg
let yre = real(-i(vfvx))
let yim = imag(-i(vfvx))
echo "admittance vx 8 1e6 $&yre $&yim"
destroy all
foreach centre $centres
  ac lin 1 $centre $centre
  let yre = real(-i(vfvx))
  let yim = imag(-i(vfvx))
  echo "admittance vx 8 $centre $&yre $&yim"
  destroy all
end
alterparam acvx = 0

* RFIN to VX through the coupling capacitor
alterparam acrf = 1
reset
ac lin 1 1meg 1meg
let yre = real(i(vfvx))
let yim = imag(i(vfvx))
echo "admittance coupling 8 1e6 $&yre $&yim"
destroy all
foreach centre $centres
  ac lin 1 $centre $centre
  let yre = real(i(vfvx))
  let yim = imag(i(vfvx))
  echo "admittance coupling 8 $centre $&yre $&yim"
  destroy all
end
.endc
