* trefa array_xtalk: crosstalk between channels through the shared reference
.include "array_fixture.spice"
.include "../build/scan/trefa_scan.spice"
.include "array_start.spice"

* ============================================================================
* Sources
* ============================================================================
* The controller is held in reset with CLK low, so SEL stays on channel 0.
vdd    vdd   0     {vdd}
vrst   rstd  0     0
vclk   clkd  0     0
* SETTLE is held low through the fixture's 10 kOhm.
vset   sset  0     0
vref   tref  0     0
vt0    t0    0     dc 0  ac 1
vt1    t1    0     dc 0  ac 0
vt2    t2    0     dc 0  ac 0
vt3    t3    0     dc 0  ac 0
vt4    t4    0     dc 0  ac 0
vt5    t5    0     dc 0  ac 0
vt6    t6    0     dc 0  ac 0
vt7    t7    0     dc 0  ac 0
vt8    t8    0     dc 0  ac 0
vt9    t9    0     dc 0  ac 0

.control
set num_threads=1

* The array's operating point with SETTLE low converges only at a relative
* tolerance of 1e-3 (gmin 1e-18 unchanged; at 1e-4, gmin and source
* stepping and the transient fallback fail). The small-signal analyses take
* only the admittances at that point, and the channel outputs come within
* 0.1 mV of the channel's own operating point.
option reltol=1e-3
save xarr.outp0 xarr.outn0 xarr.outp1 xarr.outn1 xarr.outp2 xarr.outn2 xarr.outp3 xarr.outn3 xarr.outp4 xarr.outn4
save xarr.outp5 xarr.outn5 xarr.outp6 xarr.outn6 xarr.outp7 xarr.outn7 xarr.outp8 xarr.outn8 xarr.outp9 xarr.outn9

* ============================================================================
* Channel 0 driven alone
* ============================================================================
* Points 0, 4 and 19 of the 10 Hz steps are 10, 50 and 200 Hz.
ac lin 20 10 200
let own = mag(v(xarr.outp0) - v(xarr.outn0))
let worst = vector(3)

let victims = vector(9)
let victims[0] = db(mag(v(xarr.outp1)[0] - v(xarr.outn1)[0])/own[0])
let victims[1] = db(mag(v(xarr.outp2)[0] - v(xarr.outn2)[0])/own[0])
let victims[2] = db(mag(v(xarr.outp3)[0] - v(xarr.outn3)[0])/own[0])
let victims[3] = db(mag(v(xarr.outp4)[0] - v(xarr.outn4)[0])/own[0])
let victims[4] = db(mag(v(xarr.outp5)[0] - v(xarr.outn5)[0])/own[0])
let victims[5] = db(mag(v(xarr.outp6)[0] - v(xarr.outn6)[0])/own[0])
let victims[6] = db(mag(v(xarr.outp7)[0] - v(xarr.outn7)[0])/own[0])
let victims[7] = db(mag(v(xarr.outp8)[0] - v(xarr.outn8)[0])/own[0])
let victims[8] = db(mag(v(xarr.outp9)[0] - v(xarr.outn9)[0])/own[0])
let worst[0] = vecmax(victims)
let crosstalk_10 = worst[0]
echo "crosstalk_10hz_db = $&crosstalk_10"

let victims = vector(9)
let victims[0] = db(mag(v(xarr.outp1)[4] - v(xarr.outn1)[4])/own[4])
let victims[1] = db(mag(v(xarr.outp2)[4] - v(xarr.outn2)[4])/own[4])
let victims[2] = db(mag(v(xarr.outp3)[4] - v(xarr.outn3)[4])/own[4])
let victims[3] = db(mag(v(xarr.outp4)[4] - v(xarr.outn4)[4])/own[4])
let victims[4] = db(mag(v(xarr.outp5)[4] - v(xarr.outn5)[4])/own[4])
let victims[5] = db(mag(v(xarr.outp6)[4] - v(xarr.outn6)[4])/own[4])
let victims[6] = db(mag(v(xarr.outp7)[4] - v(xarr.outn7)[4])/own[4])
let victims[7] = db(mag(v(xarr.outp8)[4] - v(xarr.outn8)[4])/own[4])
let victims[8] = db(mag(v(xarr.outp9)[4] - v(xarr.outn9)[4])/own[4])
let worst[1] = vecmax(victims)
let crosstalk_50 = worst[1]
echo "crosstalk_50hz_db = $&crosstalk_50"

let victims = vector(9)
let victims[0] = db(mag(v(xarr.outp1)[19] - v(xarr.outn1)[19])/own[19])
let victims[1] = db(mag(v(xarr.outp2)[19] - v(xarr.outn2)[19])/own[19])
let victims[2] = db(mag(v(xarr.outp3)[19] - v(xarr.outn3)[19])/own[19])
let victims[3] = db(mag(v(xarr.outp4)[19] - v(xarr.outn4)[19])/own[19])
let victims[4] = db(mag(v(xarr.outp5)[19] - v(xarr.outn5)[19])/own[19])
let victims[5] = db(mag(v(xarr.outp6)[19] - v(xarr.outn6)[19])/own[19])
let victims[6] = db(mag(v(xarr.outp7)[19] - v(xarr.outn7)[19])/own[19])
let victims[7] = db(mag(v(xarr.outp8)[19] - v(xarr.outn8)[19])/own[19])
let victims[8] = db(mag(v(xarr.outp9)[19] - v(xarr.outn9)[19])/own[19])
let worst[2] = vecmax(victims)
let crosstalk_200 = worst[2]
echo "crosstalk_200hz_db = $&crosstalk_200"

let crosstalk_db = vecmax(worst)
echo "crosstalk_db = $&crosstalk_db"
set one_plot = $curplot

* ============================================================================
* Nine aggressors in phase, channel 0 the victim
* ============================================================================
alter vt0 acmag = 0
alter vt1 acmag = 1
alter vt2 acmag = 1
alter vt3 acmag = 1
alter vt4 acmag = 1
alter vt5 acmag = 1
alter vt6 acmag = 1
alter vt7 acmag = 1
alter vt8 acmag = 1
alter vt9 acmag = 1
ac lin 20 10 200
let victim = db(mag(v(xarr.outp0) - v(xarr.outn0))/{$one_plot}.own)
let nine = vector(3)
let nine[0] = victim[0]
let nine[1] = victim[4]
let nine[2] = victim[19]
let crosstalk_nine_db = vecmax(nine)
echo "crosstalk_nine_db = $&crosstalk_nine_db"
rusage time
.endc

.end
