* trefa power: idle supply power from a transient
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
vsp    sp    0     0
vsn    sn    0     0

.control
set num_threads=1
save vdd vdd#branch

* ============================================================================
* Mean supply power, last 20 ms
* ============================================================================
* The operating point is the start only; the figure is averaged over a
* transient, so a bias that drifts or a node that never settles shows up.
tran 100u 50m
meas tran supply_a avg vdd#branch from=30m to=50m
meas tran supply_v avg v(vdd) from=30m to=50m
let power_nw = -supply_a*supply_v*1e9
echo "power_nw = $&power_nw"
.endc

.end
