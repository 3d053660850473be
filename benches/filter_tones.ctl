* -----------------------------------------------------------------------------
* filter_tones.ctl : passband and rejection tones at fs = 1 GHz
* -----------------------------------------------------------------------------
* Runs inside .control after the circuit, with the trim code already set.

.include calibrate.ctl

* settling
* The offset tones start cold and settle for 27 ns, over 5 N R C, and 100 ns
* then holds whole periods of every one of them, which also averages what is
* left of their settling. The tone at fs alone at 0 deg starts cold too and
* seeds the runs at 120 and 240 deg, which settle for 8 ns. Its window is
* short, so it settles for 40 ns, since 27 ns left 0.05 dB at ss_cold. The
* quiet run is read in both windows, so that the clock's start-up cancels. fs + d and fs - d never share a run, since path mismatch
* images one onto the other.
save v(xbusnip.xcore.bank1) v(xbusnip.xcore.bank2) v(xbusnip.xcore.bank3) v(xbusnip.xcore.bank4)
+    v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)
let period = 1e-9
echo "fs 1e9" > manifest

* quiet run
reset
tran 5p 127n 6n 5p
wrdata quiet.dat v(vx) v(vref)
wrdata quietwarm.dat v(vx) v(vref)
echo "window 27e-9 127e-9" >> manifest
echo "run quiet.dat -" >> manifest
echo "window 8e-9 10e-9" >> manifest
echo "run quietwarm.dat -" >> manifest
destroy all

* upper offsets
alterparam f1 = 1.01e9
alterparam a1 = 0.02
alterparam f2 = 1.03e9
alterparam a2 = 0.02
alterparam f3 = 1.2e9
alterparam a3 = 0.02
reset
tran 5p 127n 25n 5p
wrdata upper.dat v(vx) v(vref)
echo "window 27e-9 127e-9" >> manifest
echo "run upper.dat quiet.dat 1.01e9 0.02 0 1.03e9 0.02 0 1.2e9 0.02 0" >> manifest
destroy all

* lower offsets
alterparam f1 = 0.99e9
alterparam f2 = 0.97e9
alterparam a3 = 0
reset
tran 5p 127n 25n 5p
wrdata lower.dat v(vx) v(vref)
echo "run lower.dat quiet.dat 0.99e9 0.02 0 0.97e9 0.02 0" >> manifest
destroy all

* fs at 0 deg, cold
alterparam f1 = 1e9
alterparam a2 = 0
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
