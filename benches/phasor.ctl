* -----------------------------------------------------------------------------
* phasor.ctl : v(vx) at 1 GHz over the window of a sweep
* -----------------------------------------------------------------------------
* Needs windowstart and windowstop, and leaves phasorre and phasorim. It
* only picks the next level of a sweep. tone.py measures the figures.

linearize v(vx)
let inside = (time ge windowstart) * (time le windowstop)
let cycles = 2 * pi * 1e9 * time
let re = 2 * mean(v(vx) * cos(cycles) * inside) / mean(inside)
let im = -2 * mean(v(vx) * sin(cycles) * inside) / mean(inside)
set phasorre = "$&re"
set phasorim = "$&im"
