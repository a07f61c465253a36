* trefa settle_ramp: SETTLE high through the supply ramp, released 50 ms later
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* The supply ramps from zero in 100 us with SETTLE tied to it, and SETTLE
* falls at 50.1 ms with a 10 us edge. The inputs sit at 0 V DC under the
* 10 Hz tone, which starts with the ramp.
vdd    vdd   0     dc {vdd}  pwl(0 0 100u {vdd})
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     dc 0  pwl(0 0 100u {vdd} 50.1m {vdd} 50.11m 0)
vdp    sp    0     dc 0  sin(0 0.5m 10)
vdn    sn    0     dc 0  sin(0 -0.5m 10)

.control
set num_threads=1
save outp outn xdut.gp xdut.gn vdd

* ============================================================================
* Final values from the operating point, SETTLE low
* ============================================================================
op
let final_vocm = (v(outp) + v(outn))/2
let final_vpr_p = v(xdut.gp) - v(outn)
let final_vpr_n = v(xdut.gn) - v(outp)
set final_plot = $curplot

* ============================================================================
* Start from zero
* ============================================================================
* The nodesets would also be their nodes' start in a transient with uic, so
* they return to 0 V, where every node of such a start begins. Reset clears
* the saves, which are made again.
alterparam start_outp = 0
alterparam start_outn = 0
alterparam start_vcm = 0
reset
save outp outn xdut.gp xdut.gn vdd

* As in startup, the transient from zero runs with the usual abstol and a
* 1 us first step, and first-order integration as in settle_pulse.
option abstol=1e-12
option maxord=1
tran 1u 300.1m 0 50u uic
linearize outp outn xdut.gp xdut.gn
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase = 2*pi*10*time

* 10 Hz gain and levels over one period, 150 to 250 ms after SETTLE falls
let window = (time ge 0.2) * (time lt 0.3)
let share = mean(window)
let gain_after_db = db(2*sqrt((mean(window*vout*sin(phase))/share)^2 + (mean(window*vout*cos(phase))/share)^2)/1m)
let vocm_error_mv = (mean(window*vocm)/share - {$final_plot}.final_vocm)*1000
let vpr_p_error_mv = (mean(window*(v(xdut.gp) - v(outn)))/share - {$final_plot}.final_vpr_p)*1000
let vpr_n_error_mv = (mean(window*(v(xdut.gn) - v(outp)))/share - {$final_plot}.final_vpr_n)*1000
echo "gain_after_db = $&gain_after_db"
echo "vocm_error_mv = $&vocm_error_mv"
echo "vpr_p_error_mv = $&vpr_p_error_mv"
echo "vpr_n_error_mv = $&vpr_n_error_mv"
.endc

.end
