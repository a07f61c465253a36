* trefa offset: differential output offset at the operating point, HPSEL 00
.include "leaves.spice"
.include "fixture.spice"

* ============================================================================
* Sources
* ============================================================================
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vsp    sp    0     0
vsn    sn    0     0

.control
set num_threads=1
save outp outn

* ============================================================================
* Output offset and common mode
* ============================================================================
* Only the channel's ports are probed, so the deck serves the channel as
* leaf blocks or as one macro.
op
let vout_offset_mv = (v(outp) - v(outn))*1000
let vocm_v         = (v(outp) + v(outn))/2
echo "vout_offset_mv = $&vout_offset_mv"
echo "vocm_v = $&vocm_v"
.endc

.end
