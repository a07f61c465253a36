* trefa array_noise: channel 0's input-referred noise at the ADC driver
.include "array_fixture.spice"
.include "../build/scan/trefa_scan.spice"
.include "array_start.spice"

* ============================================================================
* Sources
* ============================================================================
* The controller is held in reset with CLK low, so SEL stays on channel 0.
* The differential source floats on tref, so it drives channel 0 alone.
vdd    vdd   0     {vdd}
vrst   rstd  0     0
vclk   clkd  0     0
* SETTLE is held low through the fixture's 10 kOhm.
vset   sset  0     0
vref   tref  0     0
vin    t0    tref  dc 0  ac 1
vt1    t1    0     0
vt2    t2    0     0
vt3    t3    0     0
vt4    t4    0     0
vt5    t5    0     0
vt6    t6    0     0
vt7    t7    0     0
vt8    t8    0     0
vt9    t9    0     0

.control
set num_threads=1

* The array's operating point with SETTLE low converges only at a relative
* tolerance of 1e-3 (gmin 1e-18 unchanged; at 1e-4, gmin and source
* stepping and the transient fallback fail). The small-signal analyses take
* only the admittances at that point, and the channel outputs come within
* 0.1 mV of the channel's own operating point.
option reltol=1e-3

* ============================================================================
* Integrated noise
* ============================================================================
noise v(aoutp, aoutn) vin dec 20 1 200 1
setplot noise2
let vn_in_uvrms = inoise_total*1e6
let vn_out_uvrms = onoise_total*1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "vn_out_uvrms = $&vn_out_uvrms"
echo "note: an estimate from .noise with SEL held on channel 0; ngspice has no periodic noise analysis for the clocked array"
rusage time
.endc

.end
