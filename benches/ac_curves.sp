* trefa ac_curves: gain against frequency at the four HPSEL codes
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
vsn    sn    0     dc 0  ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd
op
let vdd_v = v(vdd)
set vdd_level = "$&vdd_v"

* ============================================================================
* One sweep per code
* ============================================================================
foreach code 00 01 10 11
  if $code = 01
    alter vhs0 dc = $vdd_level
  end
  if $code = 10
    alter vhs0 dc = 0
    alter vhs1 dc = $vdd_level
  end
  if $code = 11
    alter vhs0 dc = $vdd_level
  end
  op
  ac dec 40 0.01 100k
  let gain_db = db(v(outp) - v(outn))
  let phase_deg = 180/pi*cph(v(outp) - v(outn))
  wrdata gain_hpsel_{$code}.txt gain_db phase_deg
end
.endc

.end
