* trefa noise: input-referred noise over 1 to 200 Hz, electrodes included
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* The differential source floats on sn, so one source drives both electrodes.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vin    sp    sn    dc 0  ac 1
vref   sn    0     0

.control
set num_threads=1
op

* ============================================================================
* Integrated noise
* ============================================================================
noise v(outp, outn) vin dec 20 1 200 1
let vn_in_uvrms = inoise_total*1e6
let vn_out_uvrms = onoise_total*1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "vn_out_uvrms = $&vn_out_uvrms"

* ============================================================================
* Noise shares
* ============================================================================
* Every part of every source goes to noise_shares.txt in the run folder, and
* benches/noise_shares.py sums it by device group. Device vectors are not
* printed by name, because the extracted core renames and splits the devices.
print inoise_total_rsp inoise_total_rsn
print all > noise_shares.txt
.endc

.end
