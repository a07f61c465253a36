* trefa settle_hold: SETTLE held high for 1 s under the 10 Hz tone
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* SETTLE is high from 0.3 to 1.3 s, with 10 us edges through the fixture's
* 10 kOhm, and falls as the tone crosses zero.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     dc 0  pulse(0 {vdd} 0.3 10u 10u 1 10)
vdp    sp    0     dc 0  sin(0 0.5m 10)
vdn    sn    0     dc 0  sin(0 -0.5m 10)

.control
set num_threads=1
save outp outn

* ============================================================================
* Transient
* ============================================================================
* First-order integration, as in settle_pulse. Steps may grow to 1 ms,
* because 50 us steps over the 1.45 s run passed 30 minutes.
option maxord=1
tran 50u 1.451 0.2 1m
linearize outp outn
let vout = v(outp) - v(outn)
let phase = 2*pi*10*time

* ============================================================================
* 10 Hz output before, during and after the hold
* ============================================================================
* Each window holds exactly one period: before SETTLE, in the last part of
* the hold, and 50 to 150 ms after SETTLE falls.
let before = (time ge 0.2) * (time lt 0.3)
let held = (time ge 1.1) * (time lt 1.2)
let after = (time ge 1.35002) * (time lt 1.45002)
let share_before = mean(before)
let share_held = mean(held)
let share_after = mean(after)
let gain_before_db = db(2*sqrt((mean(before*vout*sin(phase))/share_before)^2 + (mean(before*vout*cos(phase))/share_before)^2)/1m)
let held_10hz_db = db(2*sqrt((mean(held*vout*sin(phase))/share_held)^2 + (mean(held*vout*cos(phase))/share_held)^2)/1m)
let gain_after_db = db(2*sqrt((mean(after*vout*sin(phase))/share_after)^2 + (mean(after*vout*cos(phase))/share_after)^2)/1m)
let gain_shift_db = abs(gain_after_db - gain_before_db)
let offset_held_mv = mean(held*vout)/share_held*1000
let offset_after_mv = mean(after*vout)/share_after*1000
echo "gain_before_db = $&gain_before_db"
echo "held_10hz_db = $&held_10hz_db"
echo "gain_after_db = $&gain_after_db"
echo "gain_shift_db = $&gain_shift_db"
echo "offset_held_mv = $&offset_held_mv"
echo "offset_after_mv = $&offset_after_mv"
.endc

.end
