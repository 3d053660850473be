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

* top wire loads
* Printed by layout/macro.py in make layout, from the area and perimeter of
* the drawn top wires with the nominal values of the kit's extraction rules.
* The PH runs are of equal length (905 um). The metal of a leaf below a wire
* is not counted, nor is Cc's bottom plate, which adds 254 fF from VX to
* substrate in the extracted macro.
XWVX     VX   VSS  cparasitic  c=56.1f
XWRF     RFIN VSS  cparasitic  c=5.6f
XWPH1    PH1  VSS  cparasitic  c=62.8f
XWPH2    PH2  VSS  cparasitic  c=62.8f
XWPH3    PH3  VSS  cparasitic  c=63.3f
XWPH4    PH4  VSS  cparasitic  c=63.3f

.ends busnip
