*******************************************************************************
* busnip.spice : BUSNIP 4-path bandpass filter, top level
*******************************************************************************

.subckt busnip RFIN VX CLK2P CLK2N TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* coupling capacitor
* 45 pF keeps |Zc| under 4 ohm at 1 GHz even at cap bcs (40.5 pF, 3.9 ohm)
XCC      RFIN VX  cap_cmim  w=55u l=55u m=10

* blocks
XPHASE   CLK2P CLK2N PH1 PH2 PH3 PH4 VDD VSS  busnip_phasegen
XCORE    VXC PH1 PH2 PH3 PH4 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS  busnip_core
XBIAS    VX VDD VSS  busnip_bias

* path resistance
* One path conducts at a time, so the wire resistance of a path (VX arm, switch
* straps, bank plates and VSS return) sits in series with the core's VX port.
* The core is extracted for capacitance only, so this resistor stays after
* extraction. 0.68 ohm is the worst path that layout/pathres.py computes from
* the drawn core, against a layout budget of 1 ohm.
XRPATH   VX VXC  Rparasitic  R=0.68

* estimated wire loads
* VX runs about 300 um from the coupling cap to the core centre on TopMetal2.
* The assembled macro (layout/macro.py) prints 56 fF on VX, 6 fF on RFIN and
* 63 fF on each of its 905 um PH runs. Those PH loads miss the power row, so
* the estimates stand until the placement shortens the PH runs.
XWVX     VX   VSS  cparasitic  c=60f
XWRF     RFIN VSS  cparasitic  c=40f
XWPH1    PH1  VSS  cparasitic  c=15f
XWPH2    PH2  VSS  cparasitic  c=15f
XWPH3    PH3  VSS  cparasitic  c=15f
XWPH4    PH4  VSS  cparasitic  c=15f

.ends busnip
