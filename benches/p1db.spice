BUSNIP p1db testbench: in-band compression at fs = 1 GHz
* -----------------------------------------------------------------------------
* p1db.spice : level sweep of one tone at fs = 1 GHz
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

.include surroundings.spice
.include plates.spice

* level sweep
* curve = 1 runs the whole curve from -30 to 12 dBm for the datasheet, and
* the sign-off keeps the levels around the crossing.
.param curve = 0
.csparam curve = {curve}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include calibrate.ctl

* 27 ns of settling, then 5 ns of whole periods
* Every level starts at 0 deg, so the image that path mismatch folds onto fs
* cancels in the gain ratio.
echo "fs 1e9" > manifest
echo "window 27e-9 32e-9" >> manifest

* quiet run
reset
tran 5p 32n 25n 5p
wrdata quiet.dat v(vx) v(vref)
echo "run quiet.dat -" >> manifest
destroy all

* levels from -30 to +10 dBm of available power
* The crossing lies between 2 and 8 dBm at every corner, so the sweep is
* dense from -2 dBm up and carries one level beyond.
alterparam f1 = 1e9
alterparam p1 = 0
let index = 0
if curve > 0
  set levels = ( 0.02 0.063246 0.2 0.31698 0.39905 0.502377 0.63246 0.796214 1.00237 1.26191 1.58866 2 2.51785 )
else
  set levels = ( 0.02 0.502377 0.796214 1.00237 1.26191 1.58866 2 )
end
foreach amp $levels
  let index = index + 1
  alterparam a1 = $amp
  reset
  tran 5p 32n 25n 5p
  wrdata level{$&index}.dat v(vx) v(vref)
  echo "run level{$&index}.dat quiet.dat 1e9 $amp 0" >> manifest
  destroy all
end
.endc

.end
