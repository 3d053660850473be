*******************************************************************************
* phasegen.spice : divide-by-2 and 25 % four-phase decoder
*******************************************************************************

*==============================================================================
* differential static latch, transparent while CK is high
*==============================================================================
* X and XB are each written by their own clocked inverter in the same clock
* edge, so true and complement cross together. The PMOS to NMOS ratio of the
* writers sets that skew and also moves every phase gap.
.subckt busnip_phasegen_latch CK CKB D DB X XB VDD VSS

* write X from DB
XPC1   A1   CKB  VDD  VDD  sg13_lv_pmos  w=15u     l=0.13u ng=10   $ 2.5 x the NMOS stack, so X and XB cross together
XPD1   X    DB   A1   VDD  sg13_lv_pmos  w=15u     l=0.13u ng=10
XND1   X    DB   B1   VSS  sg13_lv_nmos  w=6u      l=0.13u ng=4    $ divides 2.6 GHz at ss_cold under the decoder load
XNC1   B1   CK   VSS  VSS  sg13_lv_nmos  w=6u      l=0.13u ng=4

* write XB from D
XPC2   A2   CKB  VDD  VDD  sg13_lv_pmos  w=15u     l=0.13u ng=10
XPD2   XB   D    A2   VDD  sg13_lv_pmos  w=15u     l=0.13u ng=10
XND2   XB   D    B2   VSS  sg13_lv_nmos  w=6u      l=0.13u ng=4
XNC2   B2   CK   VSS  VSS  sg13_lv_nmos  w=6u      l=0.13u ng=4

* cross-coupled keeper
XPK1   X    XB   VDD  VDD  sg13_lv_pmos  w=1.8u    l=0.13u ng=2   $ an eighth of the writer, holds the state while opaque
XNK1   X    XB   VSS  VSS  sg13_lv_nmos  w=0.9u    l=0.13u ng=2
XPK2   XB   X    VDD  VDD  sg13_lv_pmos  w=1.8u    l=0.13u ng=2
XNK2   XB   X    VSS  VSS  sg13_lv_nmos  w=0.9u    l=0.13u ng=2

.ends busnip_phasegen_latch

*==============================================================================
* two-input AND
*==============================================================================
* A is the input that raises Y. Both edges are kept sharp, because a slow PH
* edge makes the gap grow far faster than the delays at ss_cold. The gap is
* set in the LO driver's final stage instead.
.subckt busnip_phasegen_and A B Y VDD VSS
XNA    Y1   A    S    VSS  sg13_lv_nmos  w=9u      l=0.13u ng=6   $ series pair as wide as the output NMOS
XNB    S    B    VSS  VSS  sg13_lv_nmos  w=9u      l=0.13u ng=6
XPA    Y1   A    VDD  VDD  sg13_lv_pmos  w=12u     l=0.13u ng=8
XPB    Y1   B    VDD  VDD  sg13_lv_pmos  w=12u     l=0.13u ng=8
XNO    Y    Y1   VSS  VSS  sg13_lv_nmos  w=9u      l=0.13u ng=6   $ drives PH wire and the first LO driver stage
XPO    Y    Y1   VDD  VDD  sg13_lv_pmos  w=18u     l=0.13u ng=12
.ends busnip_phasegen_and

*==============================================================================
* phase generator
*==============================================================================
.subckt busnip_phasegen CLK2P CLK2N PH1 PH2 PH3 PH4 VDD VSS

* divide-by-2, I and Q in quadrature at fs
XLATI  CLK2P CLK2N QB Q  I  IB  VDD VSS  busnip_phasegen_latch
XLATQ  CLK2N CLK2P I  IB Q  QB  VDD VSS  busnip_phasegen_latch

* decoder
XAND1  I   QB  PH1  VDD VSS  busnip_phasegen_and
XAND2  Q   I   PH2  VDD VSS  busnip_phasegen_and
XAND3  IB  Q   PH3  VDD VSS  busnip_phasegen_and
XAND4  QB  IB  PH4  VDD VSS  busnip_phasegen_and

* estimated wire loads
XWCKP  CLK2P  VSS  cparasitic  c=10f
XWCKN  CLK2N  VSS  cparasitic  c=10f
XWI    I      VSS  cparasitic  c=4f
XWIB   IB     VSS  cparasitic  c=4f
XWQ    Q      VSS  cparasitic  c=4f
XWQB   QB     VSS  cparasitic  c=4f

.ends busnip_phasegen
