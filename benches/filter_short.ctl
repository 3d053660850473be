* -----------------------------------------------------------------------------
* filter_short.ctl : passband width tones at fs = 1 GHz
* -----------------------------------------------------------------------------
* Runs inside .control after the circuit, with the trim code already set.

.include calibrate.ctl

* settling
* Three points of 1/G^2 fix a first-order resonance, so the width is taken
* from fs and fs +/- 31.25 MHz alone. 31.25 MHz puts a whole period of the
* offset in a 32 ns window, which also holds whole periods of fs, so the
* offset runs end at 59 ns instead of the 127 ns that 10 MHz needs.
save v(xbusnip.xcore.bank1) v(xbusnip.xcore.bank2) v(xbusnip.xcore.bank3) v(xbusnip.xcore.bank4)
+    v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)
let period = 1e-9
echo "fs 1e9" > manifest

* quiet run
reset
tran 5p 59n 6n 5p
wrdata quiet.dat v(vx) v(vref)
wrdata quietwarm.dat v(vx) v(vref)
echo "window 27e-9 59e-9" >> manifest
echo "run quiet.dat -" >> manifest
echo "window 8e-9 10e-9" >> manifest
echo "run quietwarm.dat -" >> manifest
destroy all

* upper offset
alterparam f1 = 1.03125e9
alterparam a1 = 0.02
reset
tran 5p 59n 25n 5p
wrdata upper.dat v(vx) v(vref)
echo "window 27e-9 59e-9" >> manifest
echo "run upper.dat quiet.dat 1.03125e9 0.02 0" >> manifest
destroy all

* lower offset
alterparam f1 = 0.96875e9
reset
tran 5p 59n 25n 5p
wrdata lower.dat v(vx) v(vref)
echo "run lower.dat quiet.dat 0.96875e9 0.02 0" >> manifest
destroy all

* fs at 0 deg, cold
alterparam f1 = 1e9
reset
tran 5p 45n 38n 5p
wrdata first.dat v(vx) v(vref)
echo "window 40e-9 45e-9" >> manifest
echo "run first.dat quiet.dat 1e9 0.02 0" >> manifest
.include snapshot.ctl
destroy all

* fs at 120 and 240 deg, warm
let turn = 120
.include warm.ctl
alterparam p1 = 120
reset
tran 5p 10n 6n 5p
wrdata second.dat v(vx) v(vref)
echo "window 8e-9 10e-9" >> manifest
echo "run second.dat quietwarm.dat 1e9 0.02 120" >> manifest
destroy all

let turn = 240
.include warm.ctl
alterparam p1 = 240
reset
tran 5p 10n 6n 5p
wrdata third.dat v(vx) v(vref)
echo "run third.dat quietwarm.dat 1e9 0.02 240" >> manifest
destroy all
