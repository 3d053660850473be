* -----------------------------------------------------------------------------
* conductance.spice : path conductance over one clock period
* -----------------------------------------------------------------------------

.include surroundings.spice

.param vforce = 0.15
.param step   = 10m

* VX and every bank forced
* Each bank sits step above VX in one run and step below it in the other. The
* difference of the two bank currents is the path's conductance, and the
* charge that the LO edges inject cancels in it.
VFVX     vx                   0  {vforce}
VFB1     xbusnip.xcore.bank1  0  {vforce + step}
VFB2     xbusnip.xcore.bank2  0  {vforce + step}
VFB3     xbusnip.xcore.bank3  0  {vforce + step}
VFB4     xbusnip.xcore.bank4  0  {vforce + step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias level
tran 5p 10p
let level = v(vref)[0]
echo "vx_dc_v = $&level"
alterparam vforce = $&level
alterparam vxic = $&level
destroy all

* two runs of opposite step at each centre
* The deck that includes this bench lists the centres, and foldstart and
* foldcount of the resampling. The start state of each bank is set to its
* forced level, which the surroundings take from warm1 to warm4. The divider
* has settled by foldstart. Saving starts 0.1 ns earlier, so that foldcount
* whole periods from foldstart can be resampled. The largest step is a
* thousandth of a period, 1 ps at 1 GHz. At 0.3 and 0.65 GHz it cut the
* runs by half and moved the model's bandwidth by at most 0.003 MHz at tt.
save v(vx) v(xbusnip.xcore.bank1) i(vfb1) i(vfb2) i(vfb3) i(vfb4)

foreach centre $centres
  let stop = foldstart + foldcount / $centre
  let begin = foldstart - 0.1n
  let maxstep = 1p * 1e9 / $centre
  let label = $centre / 1e6
  alterparam fs = $centre

  alterparam step = 10m
  alterparam warm1 = 10m
  alterparam warm2 = 10m
  alterparam warm3 = 10m
  alterparam warm4 = 10m
  reset
  tran 1p $&stop $&begin $&maxstep
  wrdata plus{$&label}.dat v(vx) v(xbusnip.xcore.bank1) i(vfb1) i(vfb2) i(vfb3) i(vfb4)
  destroy all

  alterparam step = -10m
  alterparam warm1 = -10m
  alterparam warm2 = -10m
  alterparam warm3 = -10m
  alterparam warm4 = -10m
  reset
  tran 1p $&stop $&begin $&maxstep
  wrdata minus{$&label}.dat v(vx) v(xbusnip.xcore.bank1) i(vfb1) i(vfb2) i(vfb3) i(vfb4)
  destroy all
end
.endc
