BUSNIP blocker testbench: desensitisation by a blocker at fs + 200 MHz
* -----------------------------------------------------------------------------
* blocker.spice : small tone at fs under a swept blocker
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

.include surroundings.spice
.include plates.spice

* step control
* The clock edges set most steps, at twice the default truncation tolerance.
.options trtol=14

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
let windowstart = 27e-9
let windowstop = 32e-9
reset
tran 5p 32n 25n 5p
wrdata quiet.dat v(vx) v(vref)
echo "run quiet.dat -" >> manifest
.include phasor.ctl
set quietre = $phasorre
set quietim = $phasorim
destroy all

* unblocked gain
alterparam f1 = 1e9
alterparam a1 = 0.05
alterparam p1 = 0
reset
tran 5p 32n 25n 5p
wrdata tone.dat v(vx) v(vref)
echo "run tone.dat quiet.dat 1e9 0.05 0" >> manifest
.include phasor.ctl
let re = ($phasorre) - ($quietre)
let im = ($phasorim) - ($quietim)
let gain = sqrt(re * re + im * im)
set smallgain = "$&gain"
destroy all

* blocker from 0 to +19 dBm of available power, alone and with the tone
* The crossing lies between 12 and 16 dBm at every corner. The sign-off
* sweep starts at 14 dBm and adds the next level up while the top level
* reads less than 1.1 dB down, and the next level down while the lowest
* reads more than 0.9 dB down. Every level is a cold run of its own, so
* tone.py finds the same pair of levels around 1 dB, with the same runs, as
* in the whole sweep.
alterparam f2 = 1.2e9
alterparam p2 = 0
if curve > 0
  compose amps values 0.632456 1.00237 1.58866 2 2.51785 2.82508 3.16979 3.55656 3.99052 4.47744 5.02377 5.63677
else
  compose amps values 0.632456 2.51785 3.16979 3.99052 5.02377
end
let count = length(amps)
let drops = vector(count) * 0
let first = 2
let lowest = first
let highest = first
let index = first
if curve > 0
  let index = 0
end
while index >= 0
  let amp = amps[index]
  let number = index + 1
  alterparam a2 = $&amp

  alterparam a1 = 0
  reset
  tran 5p 32n 25n 5p
  wrdata blocker{$&number}.dat v(vx) v(vref)
  echo "run blocker{$&number}.dat quiet.dat 1.2e9 $&amp 0" >> manifest
  .include phasor.ctl
  set blockerre = $phasorre
  set blockerim = $phasorim
  destroy all

  alterparam a1 = 0.05
  reset
  tran 5p 32n 25n 5p
  wrdata both{$&number}.dat v(vx) v(vref)
  echo "run both{$&number}.dat blocker{$&number}.dat 1e9 0.05 0 1.2e9 $&amp 0" >> manifest

  * gain drop against the unblocked gain
  .include phasor.ctl
  let re = ($phasorre) - ($blockerre)
  let im = ($phasorim) - ($blockerim)
  let gain = sqrt(re * re + im * im)
  set levelgain = "$&gain"
  destroy all
  let drops[index] = 20 * log10($smallgain / $levelgain)
  let drop = drops[index]
  echo "level $&number reads $&drop dB down"

  * next level
  if curve > 0
    let index = index + 1
    if index = count
      let index = -1
    end
  else
    if index > highest
      let highest = index
    end
    if index < lowest
      let lowest = index
    end
    let index = -1
    if drops[lowest] > 0.9 and lowest > 0
      let index = lowest - 1
    end
    if drops[highest] < 1.1 and highest < count - 1
      let index = highest + 1
    end
  end
end
.endc

.end
