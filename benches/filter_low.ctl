* -----------------------------------------------------------------------------
* filter_low.ctl : passband width tones at fs = 0.3 GHz
* -----------------------------------------------------------------------------
* Runs inside .control after the circuit, with fs and the trim code already
* set.

.include calibrate.ctl

* settling
* As in filter_short.ctl, the width comes from fs and one offset either side.
* 30 MHz puts one period of the offset and ten of fs in a 33.3 ns window,
* while 31.25 MHz would need 160 ns. The offset runs start cold and settle
* for 27 ns as at 1 GHz, since the filter's time constant does not follow fs.
* The tone at fs settles for 40 ns from cold and for 8 ns warm, and its
* windows hold two periods. The largest step is a two-hundredth of a period,
* as the 5 ps of the 1 GHz runs.
save v(xbusnip.xcore.bank1) v(xbusnip.xcore.bank2) v(xbusnip.xcore.bank3) v(xbusnip.xcore.bank4)
+    v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)
let period = 1 / 3e8
echo "fs 3e8" > manifest

* quiet run
reset
tran 5p 60.33333333n 6n 16.6667p
wrdata quiet.dat v(vx) v(vref)
wrdata quietwarm.dat v(vx) v(vref)
echo "window 27e-9 60.33333333e-9" >> manifest
echo "run quiet.dat -" >> manifest
echo "window 8e-9 14.66666667e-9" >> manifest
echo "run quietwarm.dat -" >> manifest
destroy all

* upper offset
alterparam f1 = 3.3e8
alterparam a1 = 0.02
reset
tran 5p 60.33333333n 25n 16.6667p
wrdata upper.dat v(vx) v(vref)
echo "window 27e-9 60.33333333e-9" >> manifest
echo "run upper.dat quiet.dat 3.3e8 0.02 0" >> manifest
destroy all

* lower offset
alterparam f1 = 2.7e8
reset
tran 5p 60.33333333n 25n 16.6667p
wrdata lower.dat v(vx) v(vref)
echo "run lower.dat quiet.dat 2.7e8 0.02 0" >> manifest
destroy all

* fs at 0 deg, cold
alterparam f1 = 3e8
reset
tran 5p 46.66666667n 38n 16.6667p
wrdata first.dat v(vx) v(vref)
echo "window 40e-9 46.66666667e-9" >> manifest
echo "run first.dat quiet.dat 3e8 0.02 0" >> manifest
.include snapshot.ctl
destroy all

* fs at 120 and 240 deg, warm
let turn = 120
.include warm.ctl
alterparam p1 = 120
reset
tran 5p 14.66666667n 6n 16.6667p
wrdata second.dat v(vx) v(vref)
echo "window 8e-9 14.66666667e-9" >> manifest
echo "run second.dat quietwarm.dat 3e8 0.02 120" >> manifest
destroy all

let turn = 240
.include warm.ctl
alterparam p1 = 240
reset
tran 5p 14.66666667n 6n 16.6667p
wrdata third.dat v(vx) v(vref)
echo "run third.dat quietwarm.dat 3e8 0.02 240" >> manifest
destroy all
