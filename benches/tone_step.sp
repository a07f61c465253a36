* trefa tone_step: the tone with HPSEL stepped 00, 11, 00 during the run
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* Both select pins rise at 50 ms and fall at 150 ms with 1 us edges.
vdd    vdd   0     {vdd}
vhs0   hs0   0     pulse(0 {vdd} 50m 1u 1u 100m 1)
vhs1   hs1   0     pulse(0 {vdd} 50m 1u 1u 100m 1)
vst    st    0     0
vcm    cm    0     dc 0  sin(0 20m 50)
vdp    sp    cm    dc 0  sin(0 0.5m 10)
vdn    sn    cm    dc 0  sin(0 -0.5m 10)

.control
set num_threads=1
save outp outn xdut.vcm xdut.xota.tail vdd

* ============================================================================
* Transient, whole run kept
* ============================================================================
* The bias is read at 140 ms, inside the HPSEL 11 step; the tones are
* weighed over 0.3 to 0.5 s only, after the return to 00.
tran 50u 0.5 0 50u
meas tran vcm_v_11 find v(xdut.vcm) at=140m
meas tran tail_v_11 find v(xdut.xota.tail) at=140m
meas tran vdd_v_11 find v(vdd) at=140m
let tail_vsd_mv_11 = (vdd_v_11 - tail_v_11)*1000
echo "vcm_v_stepped_11 = $&vcm_v_11"
echo "tail_vsd_mv_stepped_11 = $&tail_vsd_mv_11"
linearize outp outn
let vout = v(outp) - v(outn)
let window = time ge 0.3
let share = mean(window)
let phase10 = 2*pi*10*time
let phase50 = 2*pi*50*time
let out10 = 2*sqrt(mean(vout*sin(phase10)*window)^2 + mean(vout*cos(phase10)*window)^2)/share
let out50 = 2*sqrt(mean(vout*sin(phase50)*window)^2 + mean(vout*cos(phase50)*window)^2)/share
let gain_10hz_stepped_db = db(out10/1m)
let residue_50hz_stepped_db = db(out10/out50)
echo "gain_10hz_stepped_db = $&gain_10hz_stepped_db"
echo "residue_50hz_stepped_db = $&residue_50hz_stepped_db"
.endc

.end
