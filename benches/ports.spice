BUSNIP ports testbench: LO leakage at RFIN, clock input power, VX_DC
* -----------------------------------------------------------------------------
* ports.spice : what the filter shows at its ports with no tone
* -----------------------------------------------------------------------------

.include ../ip/busnip.spice

.include surroundings.spice
.include plates.spice

.control
set num_threads=1

.include calibrate.ctl

* quiet run
* 20 ns holds whole periods of fs and 4 fs. RFIN sees the 50 ohm source,
* so the leaked power is that into the source resistance.
save v(rfin) v(vx) v(vref) v(ckp) v(ckn) v(clk2p) v(clk2n)
+    v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)
reset
tran 5p 30n 10n 5p

* LO at the switch gates, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata lo.dat v(xbusnip.xcore.lo1) v(xbusnip.xcore.lo2) v(xbusnip.xcore.lo3) v(xbusnip.xcore.lo4)

linearize v(rfin) v(vx) v(vref) v(ckp) v(ckn) v(clk2p) v(clk2n)
let count = length(time)
let span = time[count - 1] - time[0]
let t = time[0, count - 2]
let rf = v(rfin)[0, count - 2]

* LO leakage at fs
let w = 2 * pi * 1e9
let re = 2 * mean(rf * cos(w * t))
let im = 2 * mean(rf * sin(w * t))
let leak = 10 * log10((re * re + im * im) / 100 / 1e-3)
echo "lo_leak_fs_dbm = $&leak"

* LO leakage at 4 fs
let w = 2 * pi * 4e9
let re = 2 * mean(rf * cos(w * t))
let im = 2 * mean(rf * sin(w * t))
let leak = 10 * log10((re * re + im * im) / 100 / 1e-3)
echo "lo_leak_4fs_dbm = $&leak"

* power absorbed at the clock pins
let pin = (v(clk2p) * (v(ckp) - v(clk2p)) + v(clk2n) * (v(ckn) - v(clk2n))) / 50
let power = mean(pin[0, count - 2])
let powermw = power * 1e3
echo "clk_power_mw = $&powermw"

* VX level
let vxdc = mean(v(vx)[0, count - 2])
echo "vx_dc_v = $&vxdc"
.endc

.end
