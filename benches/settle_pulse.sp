* trefa settle_pulse: 10 Hz gain after an electrode step cleared by SETTLE
.include "leaves.spice"
.include "fixture.spice"

* ============================================================================
* Sources
* ============================================================================
* Each electrode carries half the 1 mV tone over half the 50 mV step, which
* rises at 0.3 s with 1 ms edges. SETTLE is high for 1 ms from 5 ms after
* the step, with 10 us edges, through the fixture's 10 kOhm. The tone's
* phase puts a zero crossing where SETTLE falls, because the input held at
* that instant stays on the output as an offset that decays with the lower
* corner.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     dc 0  pulse(0 {vdd} 0.305 10u 10u 1m 10)
vdp    sp    stp   dc 0  sin(0 0.5m 10 0 0 -21.672)
vdn    sn    stn   dc 0  sin(0 -0.5m 10 0 0 -21.672)
vstp   stp   0     dc 0  pulse(0 25m 0.3 1m 1m 10 20)
vstn   stn   0     dc 0  pulse(0 -25m 0.3 1m 1m 10 20)

.control
set num_threads=1
save outp outn

* ============================================================================
* Transient
* ============================================================================
* SETTLE falls at 0.30602 s. The window after it, 50 to 150 ms later, holds
* exactly one period of 10 Hz, and so does the window before the step.
tran 50u 0.457 0.1 50u
linearize outp outn
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase = 2*pi*10*time - 21.672*pi/180
let before = (time ge 0.19) * (time lt 0.29)
let after = (time ge 0.35602) * (time lt 0.45602)

* ============================================================================
* Discrete Fourier terms over whole periods
* ============================================================================
let n_before = mean(before)
let n_after = mean(after)
let sin_before = mean(before*vout*sin(phase))/n_before
let cos_before = mean(before*vout*cos(phase))/n_before
let sin_after = mean(after*vout*sin(phase))/n_after
let cos_after = mean(after*vout*cos(phase))/n_after
let gain_before_db = db(2*sqrt(sin_before^2 + cos_before^2)/1m)
let gain_after_db = db(2*sqrt(sin_after^2 + cos_after^2)/1m)
let gain_shift_db = abs(gain_after_db - gain_before_db)
let offset_before_mv = mean(before*vout)/n_before*1000
let offset_after_mv = mean(after*vout)/n_after*1000
let vocm_after_v = mean(after*vocm)/n_after
echo "gain_before_db = $&gain_before_db"
echo "gain_after_db = $&gain_after_db"
echo "gain_shift_db = $&gain_shift_db"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "vocm_after_v = $&vocm_after_v"
.endc

.end
