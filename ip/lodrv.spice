*******************************************************************************
* lodrv.spice : tapered inverter chain driving one switch gate
*******************************************************************************

.subckt busnip_lodrv IN OUT VDD VSS

* stage 1
* The NMOS is wide for its P/N of 0.86, so LO falls early. With the weak
* final pull-up this sets the gap, and the wide NMOS carries the least
* mismatch for its drive.
XN1  N1   IN  VSS  VSS  sg13_lv_nmos  w=34u     l=0.13u ng=17   $ 1 um of width moves the gap by about 1 ps at tt
XP1  N1   IN  VDD  VDD  sg13_lv_pmos  w=24u     l=0.13u ng=10

* stage 2
XN2  N2   N1  VSS  VSS  sg13_lv_nmos  w=22u     l=0.13u ng=11
XP2  N2   N1  VDD  VDD  sg13_lv_pmos  w=37u     l=0.13u ng=15

* final stage
XN3  OUT  N2  VSS  VSS  sg13_lv_nmos  w=84u     l=0.13u ng=42   $ fall 10-90 % near 28 ps at ss_cold into the switch gate
XP3  OUT  N2  VDD  VDD  sg13_lv_pmos  w=68u     l=0.13u ng=27   $ weak against the NMOS, so LO rises after its neighbour falls

.ends busnip_lodrv
