busnip power testbench: supply power with CLK2 at 2 GHz
*******************************************************************************
* power.spice : mean supply power of the whole filter
*******************************************************************************
.include ../ip/busnip.spice

.include surroundings.spice

*==============================================================================
* run and measures
*==============================================================================
* The clock sources and the trim drive are not counted, because the bench
* supplies them.
.control
set num_threads=1
save v(vdd) i(vdd)
tran 2p 24n 0 4p
let vsupply = v(vdd)[0]
meas tran isupply avg i(vdd) from=4n to=24n
let power = -isupply*vsupply*1e3
echo "power_mw = $&power"
.endc

.end
