*******************************************************************************
* phasegen.spice : divide-by-2 and 25 % four-phase decoder
*******************************************************************************

*==============================================================================
* differential static latch, transparent while CK is high and CKB is low
*==============================================================================
* X and XB are each written by their own clocked inverter in the same clock
* edge. The writers draw from the gated rails PEN and NEN, which the clock
* hold opens only while the legs differ. The PMOS stack has four devices in
* series against three NMOS, and 3.6 to 1 keeps X and XB crossing together.
.subckt busnip_phasegen_latch CK CKB D DB X XB PEN NEN VDD VSS

* write X from DB
XPC1   A1   CKB  PEN  VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22   $ divides 2.6 GHz at ss_cold behind the gated rail
XPD1   X    DB   A1   VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22
XND1   X    DB   B1   VSS  sg13_lv_nmos  w=9.2u    l=0.13u ng=6
XNC1   B1   CK   NEN  VSS  sg13_lv_nmos  w=9.2u    l=0.13u ng=6

* write XB from D
XPC2   A2   CKB  PEN  VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22
XPD2   XB   D    A2   VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22
XND2   XB   D    B2   VSS  sg13_lv_nmos  w=9.2u    l=0.13u ng=6
XNC2   B2   CK   NEN  VSS  sg13_lv_nmos  w=9.2u    l=0.13u ng=6

* cross-coupled keeper
XPK1   X    XB   VDD  VDD  sg13_lv_pmos  w=3.6u    l=0.13u ng=4    $ a tenth of the writer, holds the state through a 10 ns hold
XNK1   X    XB   VSS  VSS  sg13_lv_nmos  w=1.8u    l=0.13u ng=4
XPK2   XB   X    VDD  VDD  sg13_lv_pmos  w=3.6u    l=0.13u ng=4
XNK2   XB   X    VSS  VSS  sg13_lv_nmos  w=1.8u    l=0.13u ng=4

.ends busnip_phasegen_latch

*==============================================================================
* two-input NAND
*==============================================================================
* A is the input that starts the phase. PH is low while its phase is on, and
* the LO driver's odd chain restores the sense.
.subckt busnip_phasegen_nand A B Y VDD VSS
XNA    Y    A    S    VSS  sg13_lv_nmos  w=14u     l=0.13u ng=9
XNB    S    B    VSS  VSS  sg13_lv_nmos  w=14u     l=0.13u ng=9
XPA    Y    A    VDD  VDD  sg13_lv_pmos  w=12u     l=0.13u ng=8
XPB    Y    B    VDD  VDD  sg13_lv_pmos  w=12u     l=0.13u ng=8
.ends busnip_phasegen_nand

*==============================================================================
* phase generator
*==============================================================================
.subckt busnip_phasegen CLK2P CLK2N PH1 PH2 PH3 PH4 VDD VSS

* clock hold
* HOLD0 is high while both legs are low and cuts the writers' pull-ups, and
* HOLD1B is low while both legs are high and cuts their pull-downs, so the
* latches keep their state whenever the legs are equal. In normal running
* both are static. Each series pair is split in two with the legs swapped,
* so that both legs see the same load and the two latches the same delay.
XPH1   HOLD0  CLK2P  H1   VDD  sg13_lv_pmos  w=50u     l=0.13u ng=33   $ HOLD0 must cut the pull-ups before a half-open latch flips
XPH2   H1     CLK2N  VDD  VDD  sg13_lv_pmos  w=50u     l=0.13u ng=33
XPH3   HOLD0  CLK2N  H2   VDD  sg13_lv_pmos  w=50u     l=0.13u ng=33
XPH4   H2     CLK2P  VDD  VDD  sg13_lv_pmos  w=50u     l=0.13u ng=33
XNH1   HOLD0  CLK2P  VSS  VSS  sg13_lv_nmos  w=2u      l=0.13u ng=1
XNH2   HOLD0  CLK2N  VSS  VSS  sg13_lv_nmos  w=2u      l=0.13u ng=1
XNH3   HOLD1B CLK2P  H3   VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XNH4   H3     CLK2N  VSS  VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XNH5   HOLD1B CLK2N  H4   VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XNH6   H4     CLK2P  VSS  VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XPH5   HOLD1B CLK2P  VDD  VDD  sg13_lv_pmos  w=64u     l=0.13u ng=43   $ NEN must be fully on by the second edge after a restart
XPH6   HOLD1B CLK2N  VDD  VDD  sg13_lv_pmos  w=64u     l=0.13u ng=43

* HOLD1 must fall soon after HOLD1B rises. Otherwise the first write after a
* restart from both legs high is still at part swing when the other latch
* opens, which then writes its complement late and closes the first gap.
* The PMOS only sets the hold, while the clocked pull-ups are off anyway, and
* a wide one fights XNH7 through the slow rise of HOLD1B.
XNH7   HOLD1  HOLD1B VSS  VSS  sg13_lv_nmos  w=96u     l=0.13u ng=64   $ drops 240 um of PE1 gate in about 30 ps at ss_cold
XPH7   HOLD1  HOLD1B VDD  VDD  sg13_lv_pmos  w=8u      l=0.13u ng=5    $ HOLD1 settles within 0.7 ns of a hold at ss_cold, and HOLD1B carries less load

* gated rails, one pair for each latch
* The pull-ups wait for HOLD1 as well as HOLD0. After a restart from both
* legs high they then open later than the pull-downs, so the first rising LO
* can only come late and the first gap grows rather than shrinks.
XPE0I  PE0I   HOLD0  VDD  VDD  sg13_lv_pmos  w=100u    l=0.13u ng=67
XPE1I  PENI   HOLD1  PE0I VDD  sg13_lv_pmos  w=120u    l=0.13u ng=80
XNEI   NENI   HOLD1B VSS  VSS  sg13_lv_nmos  w=36u     l=0.13u ng=24
XPE0Q  PE0Q   HOLD0  VDD  VDD  sg13_lv_pmos  w=100u    l=0.13u ng=67
XPE1Q  PENQ   HOLD1  PE0Q VDD  sg13_lv_pmos  w=120u    l=0.13u ng=80
XNEQ   NENQ   HOLD1B VSS  VSS  sg13_lv_nmos  w=36u     l=0.13u ng=24

* divide-by-2, I and Q in quadrature at fs
XLATI  CLK2P CLK2N QB Q  I  IB  PENI NENI VDD VSS  busnip_phasegen_latch
XLATQ  CLK2N CLK2P I  IB Q  QB  PENQ NENQ VDD VSS  busnip_phasegen_latch

* decoder, PH low while its phase is on
XNAND1 I   QB  PH1  VDD VSS  busnip_phasegen_nand
XNAND2 Q   I   PH2  VDD VSS  busnip_phasegen_nand
XNAND3 IB  Q   PH3  VDD VSS  busnip_phasegen_nand
XNAND4 QB  IB  PH4  VDD VSS  busnip_phasegen_nand

* estimated wire loads
XWCKP  CLK2P  VSS  cparasitic  c=10f
XWCKN  CLK2N  VSS  cparasitic  c=10f
XWI    I      VSS  cparasitic  c=4f
XWIB   IB     VSS  cparasitic  c=4f
XWQ    Q      VSS  cparasitic  c=4f
XWQB   QB     VSS  cparasitic  c=4f

.ends busnip_phasegen
