* trefa array_cmrr: worst channel's rejection of a 50 Hz interference on the tissue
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
vref   tref  0     dc 0  ac 0
vt0    t0    0     dc 0  ac 1
vt1    t1    0     dc 0  ac 1
vt2    t2    0     dc 0  ac 1
vt3    t3    0     dc 0  ac 1
vt4    t4    0     dc 0  ac 1
vt5    t5    0     dc 0  ac 1
vt6    t6    0     dc 0  ac 1
vt7    t7    0     dc 0  ac 1
vt8    t8    0     dc 0  ac 1
vt9    t9    0     dc 0  ac 1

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
* Differential gain, every electrode driven against REF
* ============================================================================
* Each channel's own input current crosses the shared reference electrode,
* which moves the others' inputs by under 0.1%, so every channel's
* differential gain comes from one run.
ac lin 1 50 50
let adm0 = mag(v(xarr.outp0) - v(xarr.outn0))
let adm1 = mag(v(xarr.outp1) - v(xarr.outn1))
let adm2 = mag(v(xarr.outp2) - v(xarr.outn2))
let adm3 = mag(v(xarr.outp3) - v(xarr.outn3))
let adm4 = mag(v(xarr.outp4) - v(xarr.outn4))
let adm5 = mag(v(xarr.outp5) - v(xarr.outn5))
let adm6 = mag(v(xarr.outp6) - v(xarr.outn6))
let adm7 = mag(v(xarr.outp7) - v(xarr.outn7))
let adm8 = mag(v(xarr.outp8) - v(xarr.outn8))
let adm9 = mag(v(xarr.outp9) - v(xarr.outn9))
set dm_plot = $curplot

* ============================================================================
* Common-mode to differential gain, REF driven too
* ============================================================================
alter vref acmag = 1
ac lin 1 50 50
let cmrr = vector(10)
let cmrr[0] = db({$dm_plot}.adm0/mag(v(xarr.outp0) - v(xarr.outn0)))
let cmrr[1] = db({$dm_plot}.adm1/mag(v(xarr.outp1) - v(xarr.outn1)))
let cmrr[2] = db({$dm_plot}.adm2/mag(v(xarr.outp2) - v(xarr.outn2)))
let cmrr[3] = db({$dm_plot}.adm3/mag(v(xarr.outp3) - v(xarr.outn3)))
let cmrr[4] = db({$dm_plot}.adm4/mag(v(xarr.outp4) - v(xarr.outn4)))
let cmrr[5] = db({$dm_plot}.adm5/mag(v(xarr.outp5) - v(xarr.outn5)))
let cmrr[6] = db({$dm_plot}.adm6/mag(v(xarr.outp6) - v(xarr.outn6)))
let cmrr[7] = db({$dm_plot}.adm7/mag(v(xarr.outp7) - v(xarr.outn7)))
let cmrr[8] = db({$dm_plot}.adm8/mag(v(xarr.outp8) - v(xarr.outn8)))
let cmrr[9] = db({$dm_plot}.adm9/mag(v(xarr.outp9) - v(xarr.outn9)))
let cmrr_0 = cmrr[0]
echo "cmrr_ch0_db = $&cmrr_0"
let cmrr_1 = cmrr[1]
echo "cmrr_ch1_db = $&cmrr_1"
let cmrr_2 = cmrr[2]
echo "cmrr_ch2_db = $&cmrr_2"
let cmrr_3 = cmrr[3]
echo "cmrr_ch3_db = $&cmrr_3"
let cmrr_4 = cmrr[4]
echo "cmrr_ch4_db = $&cmrr_4"
let cmrr_5 = cmrr[5]
echo "cmrr_ch5_db = $&cmrr_5"
let cmrr_6 = cmrr[6]
echo "cmrr_ch6_db = $&cmrr_6"
let cmrr_7 = cmrr[7]
echo "cmrr_ch7_db = $&cmrr_7"
let cmrr_8 = cmrr[8]
echo "cmrr_ch8_db = $&cmrr_8"
let cmrr_9 = cmrr[9]
echo "cmrr_ch9_db = $&cmrr_9"
let cmrr_min_db = vecmin(cmrr)
echo "cmrr_min_db = $&cmrr_min_db"
rusage time
.endc

.end
