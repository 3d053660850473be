*******************************************************************************
* phasegen.spice : divide-by-2 and 25 % four-phase decoder
*******************************************************************************

*==============================================================================
* differential static latch, transparent while CK is high and CKB is low
*==============================================================================
* X and XB are each written by their own clocked inverter in the same clock
* edge. The pull-ups draw from the node M, which XPR opens only while the
* latch's own clock leg is high (CKR low), and the pull-downs from the rail
* NEN, which the both-high hold cuts. Neither writer can then run alone while
* the legs are equal, and no hold signal has to win a race against a leg.
* XPR sits above the clocked devices, so that M holds its charge between
* writes and starts each pull-up at once.
.subckt busnip_phasegen_latch CK CKB CKR D DB X XB NEN VDD VSS

* gated pull-up source
XPR    M    CKR  VDD  VDD  sg13_lv_pmos  w=60u     l=0.13u ng=40   $ shared by both writers, only one conducts at a time

* write X from DB
XPC1   A1   CKB  M    VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22   $ divides 2.6 GHz at ss_cold
XPD1   X    DB   A1   VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22
XND1   X    DB   B1   VSS  sg13_lv_nmos  w=11.3u   l=0.13u ng=7    $ sets the gap with XNC1, 1 um on both moves ss_cold by about 10 ps
XNC1   B1   CK   NEN  VSS  sg13_lv_nmos  w=10.4u   l=0.13u ng=7    $ wider than XND1, since it lifts the ff_hot gap more for each ps at ss_cold

* write XB from D
XPC2   A2   CKB  M    VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22
XPD2   XB   D    A2   VDD  sg13_lv_pmos  w=33u     l=0.13u ng=22
XND2   XB   D    B2   VSS  sg13_lv_nmos  w=11.3u   l=0.13u ng=7
XNC2   B2   CK   NEN  VSS  sg13_lv_nmos  w=10.4u   l=0.13u ng=7

* cross-coupled keeper
XPK1   X    XB   VDD  VDD  sg13_lv_pmos  w=3.95u   l=0.13u ng=4    $ an eighth of the writer, holds the state through a 10 ns hold
XNK1   X    XB   VSS  VSS  sg13_lv_nmos  w=1.8u    l=0.13u ng=4
XPK2   XB   X    VDD  VDD  sg13_lv_pmos  w=3.95u   l=0.13u ng=4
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

* both-high hold
* HOLD1B is low while both legs are high and cuts the pull-down rails. Each
* series pair is split in two with the legs swapped, so that both legs see
* the same load and the two latches the same delay.
XNH3   HOLD1B CLK2P  H3   VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XNH4   H3     CLK2N  VSS  VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XNH5   HOLD1B CLK2N  H4   VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XNH6   H4     CLK2P  VSS  VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
XPH5   HOLD1B CLK2P  VDD  VDD  sg13_lv_pmos  w=128u    l=0.13u ng=86   $ first write after a high hold must finish before the other latch opens
XPH6   HOLD1B CLK2N  VDD  VDD  sg13_lv_pmos  w=128u    l=0.13u ng=86

* pull-down rails, one for each latch
XNEI   NENI   HOLD1B VSS  VSS  sg13_lv_nmos  w=36u     l=0.13u ng=24
XNEQ   NENQ   HOLD1B VSS  VSS  sg13_lv_nmos  w=36u     l=0.13u ng=24

* pull-up gates, CKPB = NAND(CLK2P, HOLD1B) and CKNB = NAND(CLK2N, HOLD1B)
* A latch's pull-ups open one gate delay after its own leg rises, so the
* pull-downs always lead. After a high hold they also wait for HOLD1B, since
* pull-ups that opened first would start the next phase before the last one
* ends. Their outputs toggle at 2 fs and cost about 0.7 mW at tt.
XPIP   CKPB  CLK2P  VDD  VDD  sg13_lv_pmos  w=13u     l=0.13u ng=9
XPJP   CKPB  HOLD1B VDD  VDD  sg13_lv_pmos  w=13u     l=0.13u ng=9
XNIP   CKPB  CLK2P  G1   VSS  sg13_lv_nmos  w=26u     l=0.13u ng=17   $ moves the tt and ff_hot gaps, hardly ss_cold
XNJP   G1    HOLD1B VSS  VSS  sg13_lv_nmos  w=26u     l=0.13u ng=17
XPIN   CKNB  CLK2N  VDD  VDD  sg13_lv_pmos  w=13u     l=0.13u ng=9
XPJN   CKNB  HOLD1B VDD  VDD  sg13_lv_pmos  w=13u     l=0.13u ng=9
XNIN   CKNB  CLK2N  G2   VSS  sg13_lv_nmos  w=26u     l=0.13u ng=17
XNJN   G2    HOLD1B VSS  VSS  sg13_lv_nmos  w=26u     l=0.13u ng=17

* divide-by-2, I and Q in quadrature at fs
XLATI  CLK2P CLK2N CKPB QB Q  I  IB  NENI VDD VSS  busnip_phasegen_latch
XLATQ  CLK2N CLK2P CKNB I  IB Q  QB  NENQ VDD VSS  busnip_phasegen_latch

* decoder, PH low while its phase is on
XNAND1 I   QB  PH1  VDD VSS  busnip_phasegen_nand
XNAND2 Q   I   PH2  VDD VSS  busnip_phasegen_nand
XNAND3 IB  Q   PH3  VDD VSS  busnip_phasegen_nand
XNAND4 QB  IB  PH4  VDD VSS  busnip_phasegen_nand

.ends busnip_phasegen
