* trefa cmrr: common-mode rejection at 50 Hz through the electrodes
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vsp    sp    0     dc 0  ac 0.5
vsn    sn    0     dc 0  ac 0.5  180

.control
set num_threads=1
save outp outn
op

* ============================================================================
* Differential gain
* ============================================================================
ac lin 1 50 50
let adm = mag(v(outp) - v(outn))
let adm_db = db(adm)
echo "adm_50hz_db = $&adm_db"
set dm_plot = $curplot

* ============================================================================
* Common-mode to differential gain
* ============================================================================
alter vsp acmag = 1
alter vsn acmag = 1
alter vsn acphase = 0
ac lin 1 50 50
let acm = mag(v(outp) - v(outn))
let acm_db = db(acm)
echo "acm_50hz_db = $&acm_db"
let cmrr_50hz_db = {$dm_plot}.adm_db - acm_db
echo "cmrr_50hz_db = $&cmrr_50hz_db"
.endc

.end
