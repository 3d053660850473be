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

* wire loads of the assembled macro
* layout/macro.py computes each top wire's capacitance to substrate from its
* drawn area and perimeter: 55.4 fF on VX and 5.6 fF on RFIN, taken here
* rounded up. Over the core the 445.5 um PH runs also couple to the metal below
* them, which that figure leaves out, so each PH takes its load in the
* extracted macro (build/extracted/busnip.spice) less the phase generator's
* and the core's own extracted load on that net: 33.4 fF on PH1 and PH2 and
* 32.6 fF on PH3 and PH4, rounded up.
XWVX     VX   VSS  cparasitic  c=56f
XWRF     RFIN VSS  cparasitic  c=6f
XWPH1    PH1  VSS  cparasitic  c=34f
XWPH2    PH2  VSS  cparasitic  c=34f
XWPH3    PH3  VSS  cparasitic  c=33f
XWPH4    PH4  VSS  cparasitic  c=33f

.ends busnip
