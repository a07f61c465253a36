* trefa recovery: 10 Hz gain after a 50 mV differential electrode step
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* 10 s costs about 2 min of CPU at tt. The gain returns within a few tenths
* of a second, and the output offset decays by the lower corner, about 1.2 s.
.param run_s = 10

* ============================================================================
* Sources
* ============================================================================
* Each electrode carries half the tone over half the step, which rises at
* 0.6 s with 1 ms edges and stays.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vdp    sp    stp   dc 0  sin(0 0.5m 10)
vdn    sn    stn   dc 0  sin(0 -0.5m 10)
vstp   stp   0     dc 0  pulse(0 25m 0.6 1m 1m 1k 2k)
vstn   stn   0     dc 0  pulse(0 -25m 0.6 1m 1m 1k 2k)

.csparam run_s = {run_s}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xdut.gp xdut.gn sp sn

tran 0.2m $&run_s 0 0.2m
linearize outp outn xdut.gp xdut.gn sp sn
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let vgate = v(xdut.gp) - v(xdut.gn)
let vin = v(sp) - v(sn)
wrdata recovery.txt vin vout vocm vgate
rusage time
.endc

.end
