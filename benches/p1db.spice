BUSNIP p1db testbench: in-band compression at fs = 1 GHz
* -----------------------------------------------------------------------------
* p1db.spice : level sweep of one tone at fs = 1 GHz
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

.include surroundings.spice
.include plates.spice

* step control
* The clock edges set most steps, at twice the default truncation tolerance.
.options trtol=14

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

* levels from -30 to +12 dBm of available power
* The crossing lies between -2 and 8 dBm at every corner. The sign-off sweep
* runs -30 dBm, the reference, and then only the levels next to the crossing.
* It starts at 6 dBm and adds the next level up while the top level reads
* less than 1.1 dB down, and the next level down while the lowest reads more
* than 0.9 dB down. Every level is a cold run of its own, so tone.py finds
* the same pair of levels around 1 dB, with the same runs, as in the whole
* sweep.
alterparam f1 = 1e9
alterparam p1 = 0
if curve > 0
  compose amps values 0.02 0.063246 0.2 0.31698 0.39905 0.502377 0.63246 0.796214 1.00237 1.26191 1.58866 2 2.51785
else
  compose amps values 0.02 0.502377 0.796214 1.00237 1.26191 1.58866 2
end
let count = length(amps)
let drops = vector(count) * 0
let first = 4
let lowest = first
let highest = first
let index = 0
while index >= 0
  let amp = amps[index]
  let number = index + 1
  alterparam a1 = $&amp
  reset
  tran 5p 32n 25n 5p
  wrdata level{$&number}.dat v(vx) v(vref)
  echo "run level{$&number}.dat quiet.dat 1e9 $&amp 0" >> manifest

  * gain drop against the smallest level
  .include phasor.ctl
  let re = ($phasorre) - ($quietre)
  let im = ($phasorim) - ($quietim)
  let gain = sqrt(re * re + im * im) / amp
  set levelgain = "$&gain"
  destroy all
  if index = 0
    let smallgain = $levelgain
  end
  let drops[index] = 20 * log10(smallgain / $levelgain)
  let drop = drops[index]
  echo "level $&number reads $&drop dB down"

  * next level
  if curve > 0
    let index = index + 1
    if index = count
      let index = -1
    end
  else
    if index = 0
      let index = first
    else
      if index > highest
        let highest = index
      end
      if index < lowest
        let lowest = index
      end
      let index = -1
      if drops[lowest] > 0.9 and lowest > 1
        let index = lowest - 1
      end
      if drops[highest] < 1.1 and highest < count - 1
        let index = highest + 1
      end
    end
  end
end
.endc

.end
