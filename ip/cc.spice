*******************************************************************************
* cc.spice : coupling capacitor from RFIN to VX
*******************************************************************************

.subckt busnip_cc RFIN VX
* the same device as XCC in busnip.spice, drawn by layout/cc.py
XCC    RFIN  VX  cap_cmim  w=55u  l=55u  m=10
.ends busnip_cc
