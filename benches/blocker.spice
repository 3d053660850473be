BUSNIP blocker testbench: desensitisation by a blocker at fs + 200 MHz
* -----------------------------------------------------------------------------
* blocker.spice : small tone at fs under a swept blocker
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

.include surroundings.spice
.include plates.spice

* level sweep
* curve = 1 runs the whole curve from 0 to 19 dBm for the datasheet, and
* the sign-off keeps the levels around the crossing.
.param curve = 0
.csparam curve = {curve}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include calibrate.ctl

* 27 ns of settling, then 5 ns of whole periods of both tones
* The tone at fs always starts at 0 deg, so the image that path mismatch
* folds onto fs cancels in the gain ratio.
echo "fs 1e9" > manifest
echo "window 27e-9 32e-9" >> manifest

* quiet run
reset
tran 5p 32n 25n 5p
wrdata quiet.dat v(vx) v(vref)
echo "run quiet.dat -" >> manifest
destroy all

* unblocked gain
alterparam f1 = 1e9
alterparam a1 = 0.05
alterparam p1 = 0
reset
tran 5p 32n 25n 5p
wrdata tone.dat v(vx) v(vref)
echo "run tone.dat quiet.dat 1e9 0.05 0" >> manifest
destroy all

* blocker from 0 to +18 dBm of available power, alone and with the tone
* The crossing lies between 12 and 16 dBm at every corner, so the sweep is
* dense from 12 dBm up and keeps 0 dBm, the specification's level.
alterparam f2 = 1.2e9
alterparam p2 = 0
let index = 0
if curve > 0
  set levels = ( 0.632456 1.00237 1.58866 2 2.51785 2.82508 3.16979 3.55656 3.99052 4.47744 5.02377 5.63677 )
else
  set levels = ( 0.632456 2.51785 3.16979 3.99052 5.02377 )
end
foreach amp $levels
  let index = index + 1
  alterparam a2 = $amp

  alterparam a1 = 0
  reset
  tran 5p 32n 25n 5p
  wrdata blocker{$&index}.dat v(vx) v(vref)
  echo "run blocker{$&index}.dat quiet.dat 1.2e9 $amp 0" >> manifest
  destroy all

  alterparam a1 = 0.05
  reset
  tran 5p 32n 25n 5p
  wrdata both{$&index}.dat v(vx) v(vref)
  echo "run both{$&index}.dat blocker{$&index}.dat 1e9 0.05 0 1.2e9 $amp 0" >> manifest
  destroy all
end
.endc

.end
