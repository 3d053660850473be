* -----------------------------------------------------------------------------
* plates.spice : start state of the off trim plates
* -----------------------------------------------------------------------------
* An off plate follows its bank top through the unit caps and relaxes to VMID
* only over some 270 ns. A warm start moves each top by warmK, so each off
* plate moves with it, as it would in a run that settled from cold. An on
* plate is held at VSS by its trim switch. vmid is measured at the start of
* each bench.

.param vmid = {0.5 * vdd}
.param bit0 = {floor(code / 1) - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}

.ic v(xbusnip.xcore.xcap1_p0)={(1 - bit0) * (vmid + warm1)} v(xbusnip.xcore.xcap1_p1)={(1 - bit1) * (vmid + warm1)}
+   v(xbusnip.xcore.xcap1_p2)={(1 - bit2) * (vmid + warm1)} v(xbusnip.xcore.xcap1_p3)={(1 - bit3) * (vmid + warm1)}
.ic v(xbusnip.xcore.xcap2_p0)={(1 - bit0) * (vmid + warm2)} v(xbusnip.xcore.xcap2_p1)={(1 - bit1) * (vmid + warm2)}
+   v(xbusnip.xcore.xcap2_p2)={(1 - bit2) * (vmid + warm2)} v(xbusnip.xcore.xcap2_p3)={(1 - bit3) * (vmid + warm2)}
.ic v(xbusnip.xcore.xcap3_p0)={(1 - bit0) * (vmid + warm3)} v(xbusnip.xcore.xcap3_p1)={(1 - bit1) * (vmid + warm3)}
+   v(xbusnip.xcore.xcap3_p2)={(1 - bit2) * (vmid + warm3)} v(xbusnip.xcore.xcap3_p3)={(1 - bit3) * (vmid + warm3)}
.ic v(xbusnip.xcore.xcap4_p0)={(1 - bit0) * (vmid + warm4)} v(xbusnip.xcore.xcap4_p1)={(1 - bit1) * (vmid + warm4)}
+   v(xbusnip.xcore.xcap4_p2)={(1 - bit2) * (vmid + warm4)} v(xbusnip.xcore.xcap4_p3)={(1 - bit3) * (vmid + warm4)}
