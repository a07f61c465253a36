* trefa settle_pulse: 10 Hz gain after an electrode step cleared by SETTLE
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* Each electrode carries half the 1 mV tone over half the 50 mV step, which
* rises at 0.344 s with 1 ms edges. SETTLE is high for 1 ms from 5 ms after
* the step, with 10 us edges, through the fixture's 10 kOhm. It falls as the
* tone crosses zero, because the input held at that instant stays on the
* output as an offset that decays with the lower corner. HPSEL sits at 00,
* or at 11 with hpsel = 1.
.param hpsel = 0
vdd    vdd   0     {vdd}
vhs0   hs0   0     {hpsel*vdd}
vhs1   hs1   0     {hpsel*vdd}
vst    st    0     dc 0  pulse(0 {vdd} 0.349 10u 10u 1m 10)
vdp    sp    stp   dc 0  sin(0 0.5m 10)
vdn    sn    stn   dc 0  sin(0 -0.5m 10)
vstp   stp   0     dc 0  pulse(0 25m 0.344 1m 1m 10 20)
vstn   stn   0     dc 0  pulse(0 -25m 0.344 1m 1m 10 20)

.control
set num_threads=1
save outp outn

* ============================================================================
* Transient
* ============================================================================
* SETTLE falls at 0.35002 s. The window after it, 50 to 150 ms later, holds
* exactly one period of 10 Hz, and so does the window before the step.
* First-order integration is used, because second-order gear stopped at
* 'timestep too small' as SETTLE rose in most of the runs tried. Its error
* on a 10 Hz tone at 50 us steps is below 1e-5.
option maxord=1
tran 50u 0.501 0.2 50u
linearize outp outn
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase = 2*pi*10*time
let before = (time ge 0.24) * (time lt 0.34)
let after = (time ge 0.40002) * (time lt 0.50002)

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
