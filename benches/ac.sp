* trefa ac: mid-band gain and both corners at every HPSEL code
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
save outp outn vdd xdut.gp xdut.gn xdut.vcm xdut.xota.tail
save xdut.xpr.vsrc

* ============================================================================
* Operating point, HPSEL 00
* ============================================================================
op
let vpr_p_mv = (v(xdut.gp) - v(outn))*1000
let vpr_n_mv = (v(xdut.gn) - v(outp))*1000
let vcm_v    = v(xdut.vcm)
let vocm_v   = (v(outp) + v(outn))/2
echo "vpr_p_mv = $&vpr_p_mv"
echo "vpr_n_mv = $&vpr_n_mv"
* Replica drain on VSS
let replica_vsd_mv = v(xdut.xpr.vsrc)*1000
echo "replica_vsd_mv = $&replica_vsd_mv"
echo "vcm_v = $&vcm_v"
let tail_vsd_mv = (v(vdd) - v(xdut.xota.tail))*1000
echo "vocm_v = $&vocm_v"
echo "tail_vsd_mv = $&tail_vsd_mv"
let vdd_v = v(vdd)
set vdd_level = "$&vdd_v"

* ============================================================================
* Gain and corners, HPSEL 00
* ============================================================================
ac dec 40 0.01 100k
let gain = db(v(outp) - v(outn))
meas ac gain_20hz_db find gain at=20
meas ac gain_peak_db max gain
let gain_3db = gain_peak_db - 3
meas ac f_lower_hz when gain=gain_3db rise=1
meas ac f_upper_hz when gain=gain_3db fall=1
echo "gain_20hz_db = $&gain_20hz_db"
echo "f_lower_hz = $&f_lower_hz"
echo "f_upper_hz = $&f_upper_hz"
set f_lower_00 = "$&f_lower_hz"

* ============================================================================
* Lower corner at the other codes
* ============================================================================
alter vhs0 dc = $vdd_level
op
ac dec 40 0.01 100k
let gain = db(v(outp) - v(outn))
meas ac peak_01 max gain
let gain_3db = peak_01 - 3
meas ac f_lower_01_hz when gain=gain_3db rise=1
echo "f_lower_01_hz = $&f_lower_01_hz"
set f_lower_01 = "$&f_lower_01_hz"

alter vhs0 dc = 0
alter vhs1 dc = $vdd_level
op
ac dec 40 0.01 100k
let gain = db(v(outp) - v(outn))
meas ac peak_10 max gain
let gain_3db = peak_10 - 3
meas ac f_lower_10_hz when gain=gain_3db rise=1
echo "f_lower_10_hz = $&f_lower_10_hz"
set f_lower_10 = "$&f_lower_10_hz"

alter vhs0 dc = $vdd_level
op
let vcm_v_11 = v(xdut.vcm)
let tail_vsd_mv_11 = (v(vdd) - v(xdut.xota.tail))*1000
echo "vcm_v_11 = $&vcm_v_11"
echo "tail_vsd_mv_11 = $&tail_vsd_mv_11"
let replica_vsd_mv_11 = v(xdut.xpr.vsrc)*1000
echo "replica_vsd_mv_11 = $&replica_vsd_mv_11"
ac dec 40 0.01 100k
let gain = db(v(outp) - v(outn))
meas ac peak_11 max gain
let gain_3db = peak_11 - 3
meas ac f_lower_11_hz when gain=gain_3db rise=1
echo "f_lower_11_hz = $&f_lower_11_hz"

* ============================================================================
* Ratios of adjacent codes
* ============================================================================
let hpsel_ratio_01_00 = $f_lower_01/$f_lower_00
let hpsel_ratio_10_01 = $f_lower_10/$f_lower_01
let hpsel_ratio_11_10 = f_lower_11_hz/$f_lower_10
echo "hpsel_ratio_01_00 = $&hpsel_ratio_01_00"
echo "hpsel_ratio_10_01 = $&hpsel_ratio_10_01"
echo "hpsel_ratio_11_10 = $&hpsel_ratio_11_10"
.endc

.end
