BUSNIP tune testbench: selectivity at fs = 0.3, 0.65 and 1 GHz
* -----------------------------------------------------------------------------
* tune.spice : centre and fs + 200 MHz tones across the clock range
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

.include surroundings.spice
.include plates.spice

* step control
* The clock edges set most steps. Twice the earlier tolerance of 28 moved
* sel_db at 0.65 GHz by up to 0.045 dB at ss_cold and every other figure by
* less than 0.02 dB or 0.02 mV. 100 moved the VX offset by 0.068 mV.
.options trtol=56

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "" > manifest

* settling
* At each centre the run with fs alone at 0 deg settles from cold for 27 ns,
* over 5 N R C, and seeds the runs at 120 and 240 deg. The run at 240 deg
* settles for 8 ns. The run at 120 deg also carries fs + 200 MHz, which
* starts cold and settles for 20, 14 and 16 ns at the three centres. The
* quiet run is read in each of the three windows, so that the clock's
* start-up cancels. fs + 200 MHz needs the shortest window of whole periods
* of both tones, fs alone two periods. The largest step is a hundredth of a
* period of fs.
compose centres values 0.3e9 0.65e9 1e9
compose windows values 10e-9 20e-9 5e-9
compose selects values 20e-9 14e-9 16e-9

let index = 0
while index < 3
  let centre = centres[index]
  let upper = centre + 200e6
  let period = 1 / centre
  let coldstop = 27e-9 + 2 * period
  let selectstart = selects[index]
  let selectstop = selectstart + windows[index]
  let selectsave = selectstart - 2e-9
  let warmstop = 8e-9 + 2 * period
  let quietstop = coldstop
  if selectstop > coldstop
    let quietstop = selectstop
  end
  let step = period / 100
  let number = index + 1
  alterparam fs = $&centre

  * bias and plate levels once, clock charge at each fs
  * The levels are read at t = 0, before the clock moves, so they do not
  * depend on fs.
  if index = 0
    .include calibrate.ctl
  else
    .include charge.ctl
  end
  save v(xbusnip.xcore.bank1) v(xbusnip.xcore.bank2) v(xbusnip.xcore.bank3) v(xbusnip.xcore.bank4)
  +    v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)

  echo "fs $&centre" >> manifest

  * quiet run
  alterparam f1 = $&centre
  alterparam f2 = $&upper
  alterparam p1 = 0
  alterparam p2 = 0
  reset
  tran 5p $&quietstop 6n $&step
  wrdata quietcold{$&number}.dat v(vx) v(vref)
  wrdata quietselect{$&number}.dat v(vx) v(vref)
  wrdata quietwarm{$&number}.dat v(vx) v(vref)
  echo "window 27e-9 $&coldstop" >> manifest
  echo "run quietcold{$&number}.dat -" >> manifest
  echo "window $&selectstart $&selectstop" >> manifest
  echo "run quietselect{$&number}.dat -" >> manifest
  echo "window 8e-9 $&warmstop" >> manifest
  echo "run quietwarm{$&number}.dat -" >> manifest
  destroy all

  * fs at 0 deg, cold
  alterparam a1 = 0.02
  reset
  tran 5p $&coldstop 25n $&step
  wrdata first{$&number}.dat v(vx) v(vref)
  echo "window 27e-9 $&coldstop" >> manifest
  echo "run first{$&number}.dat quietcold{$&number}.dat $&centre 0.02 0" >> manifest
  .include snapshot.ctl
  destroy all

  * fs at 120 deg, warm, with fs + 200 MHz
  let turn = 120
  .include warm.ctl
  alterparam p1 = 120
  alterparam a2 = 0.02
  reset
  tran 5p $&selectstop $&selectsave $&step
  wrdata second{$&number}.dat v(vx) v(vref)
  echo "window $&selectstart $&selectstop" >> manifest
  echo "run second{$&number}.dat quietselect{$&number}.dat $&centre 0.02 120 $&upper 0.02 0" >> manifest
  destroy all

  * fs at 240 deg, warm
  let turn = 240
  .include warm.ctl
  alterparam p1 = 240
  alterparam a2 = 0
  reset
  tran 5p $&warmstop 6n $&step
  wrdata third{$&number}.dat v(vx) v(vref)
  echo "window 8e-9 $&warmstop" >> manifest
  echo "run third{$&number}.dat quietwarm{$&number}.dat $&centre 0.02 240" >> manifest
  destroy all

  let index = index + 1
end
.endc

.end
