* trefa tone: 1 mV at 10 Hz differential over 20 mV at 50 Hz common mode
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* Each electrode sees half the differential tone on top of the shared
* common-mode tone.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vcm    cm    0     dc 0  sin(0 20m 50)
vdp    sp    cm    dc 0  sin(0 0.5m 10)
vdn    sn    cm    dc 0  sin(0 -0.5m 10)

.control
set num_threads=1
save outp outn

* ============================================================================
* Transient, last 0.2 s kept
* ============================================================================
tran 50u 0.5 0.3 50u
linearize outp outn
let vout = v(outp) - v(outn)

* ============================================================================
* Discrete Fourier terms over whole periods
* ============================================================================
* 0.3 to 0.5 s holds exactly 2 periods of 10 Hz and 10 of 50 Hz.
let phase10 = 2*pi*10*time
let phase50 = 2*pi*50*time
let out10 = 2*sqrt(mean(vout*sin(phase10))^2 + mean(vout*cos(phase10))^2)
let out50 = 2*sqrt(mean(vout*sin(phase50))^2 + mean(vout*cos(phase50))^2)
let gain_10hz_db = db(out10/1m)
let residue_50hz_db = db(out10/out50)
echo "gain_10hz_db = $&gain_10hz_db"
echo "residue_50hz_db = $&residue_50hz_db"
.endc

.end
