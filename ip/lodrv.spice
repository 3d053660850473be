*******************************************************************************
* lodrv.spice : tapered inverter chain driving one switch gate
*******************************************************************************

.subckt busnip_lodrv IN OUT VDD VSS

* stage 1
XN1  N1   IN  VSS  VSS  sg13_lv_nmos  w=3u      l=0.13u ng=2    $ about 12 fF on PH beside its 15 fF wire, sized up for mismatch
XP1  N1   IN  VDD  VDD  sg13_lv_pmos  w=7.5u    l=0.13u ng=3    $ P/N 2.5 keeps rise and fall delays equal

* stages 2 and 3
XN2  N2   N1  VSS  VSS  sg13_lv_nmos  w=10.5u   l=0.13u ng=6
XP2  N2   N1  VDD  VDD  sg13_lv_pmos  w=26.25u  l=0.13u ng=10
XN3  N3   N2  VSS  VSS  sg13_lv_nmos  w=20u     l=0.13u ng=10   $ fan-out near 2.5 into the final stage
XP3  N3   N2  VDD  VDD  sg13_lv_pmos  w=50u     l=0.13u ng=20

* final stage
* The pull-up is deliberately weak against the pull-down (P/N 1.5), so LO
* rises about 8 ps after the neighbouring LO falls at tt. Made here, next to
* the 0.16 pF gate load, the gap grows least across corners.
XN4  OUT  N3  VSS  VSS  sg13_lv_nmos  w=60u     l=0.13u ng=30   $ fall 10-90 % near 30 ps at ss_cold
XP4  OUT  N3  VDD  VDD  sg13_lv_pmos  w=90u     l=0.13u ng=36

.ends busnip_lodrv
