* trefa psrr: supply rejection at 50 Hz to the differential output
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
vdd    vdd   0     dc {vdd}  ac 0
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
let adm_db = db(mag(v(outp) - v(outn)))
echo "adm_50hz_db = $&adm_db"
set dm_plot = $curplot

* ============================================================================
* Supply to differential output
* ============================================================================
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac lin 1 50 50
let asup_db = db(mag(v(outp) - v(outn)))
echo "asup_50hz_db = $&asup_db"
let psrr_50hz_db = {$dm_plot}.adm_db - asup_db
echo "psrr_50hz_db = $&psrr_50hz_db"
.endc

.end
