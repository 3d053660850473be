*******************************************************************************
* bias.spice : rppd divider that sets the DC level of VX
*******************************************************************************

.subckt busnip_bias VX VDD VSS
* ratio 0.125 keeps VX_DC within 0.135 to 0.166 V over the supply range
* 160 kohm in all draws under 10 uA, and the 17 kohm Thevenin is 350 times the source
* Equal 38.2 um units, 14 above VX and 2 below, as drawn by layout/bias.py.
* The unit length keeps the total of the former 538 um and 77 um pair with
* the heads of every unit counted.

* upper leg
XRU1   VDD  U1   VSS  rppd  w=1u  l=38.2u
XRU2   U1   U2   VSS  rppd  w=1u  l=38.2u
XRU3   U2   U3   VSS  rppd  w=1u  l=38.2u
XRU4   U3   U4   VSS  rppd  w=1u  l=38.2u
XRU5   U4   U5   VSS  rppd  w=1u  l=38.2u
XRU6   U5   U6   VSS  rppd  w=1u  l=38.2u
XRU7   U6   U7   VSS  rppd  w=1u  l=38.2u
XRU8   U7   U8   VSS  rppd  w=1u  l=38.2u
XRU9   U8   U9   VSS  rppd  w=1u  l=38.2u
XRU10  U9   U10  VSS  rppd  w=1u  l=38.2u
XRU11  U10  U11  VSS  rppd  w=1u  l=38.2u
XRU12  U11  U12  VSS  rppd  w=1u  l=38.2u
XRU13  U12  U13  VSS  rppd  w=1u  l=38.2u
XRU14  U13  VX   VSS  rppd  w=1u  l=38.2u

* lower leg
XRL1   VX   L1   VSS  rppd  w=1u  l=38.2u
XRL2   L1   VSS  VSS  rppd  w=1u  l=38.2u
.ends busnip_bias
