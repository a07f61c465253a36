* trefa linearity: harmonics of a 10 Hz differential tone from 1 to 10 mV
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* A settling time of 0.8 s moved HD3 at slow_cold by under 0.1% of its value,
* so 0.3 s is kept. HD2 fell by up to 40%, so it is only an order of magnitude.
.param amplitude_mv = 1
.param settle_s     = 0.3

* ============================================================================
* Sources
* ============================================================================
* Each electrode sees half the differential peak, in opposite phase.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vdp    sp    0     dc 0  sin(0 {amplitude_mv*0.5m} 10)
vdn    sn    0     dc 0  sin(0 {-amplitude_mv*0.5m} 10)

.csparam settle_s = {settle_s}
.csparam stop_s   = {settle_s + 0.2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn sp sn

* ============================================================================
* One transient per amplitude, two periods kept
* ============================================================================
foreach mv 1 2 3 5 7 10
  alterparam amplitude_mv = $mv
  reset
  tran 0.1m $&stop_s $&settle_s 0.1m
  linearize outp outn sp sn
  let vin = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  wrdata linearity_{$mv}.txt vin vout
  destroy all
end
rusage time
.endc

.end
