* trefa core: common-mode loop phase margin of the drawn OTA and CMFB
.include "../spice/trefa_bias.spice"
.include "../spice/trefa_caps.spice"

* ============================================================================
* Supply and bias
* ============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  20n
virep  irep  0     0.6

* ============================================================================
* Core and its loads
* ============================================================================
* The inputs are an AC ground, as the electrodes are. The 1 TOhm resistors
* stand in for the pseudo-resistors and only set GP and GN at DC.
vinp   inp   0     0
vinn   inn   0     0
xbias  iref  ibp   ibpc      vcm       irep   vdd   0      trefa_bias
xota   gp    gn    outp      outn      vcmfb  ibp   vdd    0      trefa_ota
xcmfb  outp  outn  vcm       cmfb_out  ibpc   vdd   0      trefa_cmfb
xcaps  inp   inn   gp        gn        outp   outn  trefa_caps
rdcp   gp    outn  1T
rdcn   gn    outp  1T
cadcp  outp  0     1p
cadcn  outn  0     1p

* ============================================================================
* Loop break at VCMFB
* ============================================================================
* Series voltage source and shunt current source, both 0 DC, with the plus
* node and the current source on the load-gate side.
vbrc   vcmfb  cmfb_out  dc 0  ac 0
ibrc   0      vcmfb     dc 0  ac 0

.control
set num_threads=1
save vcmfb outp outn i(vbrc)

op
let vocm = (v(outp) + v(outn))/2
echo "vocm_v = $&vocm"

* ============================================================================
* Double injection, Tian
* ============================================================================
alter vbrc acmag = 1
ac dec 20 1 100meg
let cm_v = v(vcmfb)
let cm_i = i(vbrc)
set cm_voltage_run = $curplot

alter vbrc acmag = 0
alter ibrc acmag = 1
ac dec 20 1 100meg
let cm_v1 = {$cm_voltage_run}.cm_v
let cm_i1 = {$cm_voltage_run}.cm_i
let cm_v2 = v(vcmfb)
let cm_i2 = i(vbrc)
let cm_loop = -1/(1 - 1/(2*(cm_i1*cm_v2 - cm_v1*cm_i2) + cm_v1 + cm_i2))
let cm_db  = db(cm_loop)
let cm_lag = -180/pi*cph(cm_loop)

* Each measure runs only where its crossing exists, so none can fail and
* leave a name holding an earlier value.
if cm_db[0] > 0 and vecmin(cm_db) < 0
  meas ac ugf_cm_hz when cm_db=0 fall=1
  meas ac lag_cm_deg find cm_lag when cm_db=0 fall=1
  let pm_cm_deg = 180 - lag_cm_deg
  echo "ugf_cm_hz = $&ugf_cm_hz"
  echo "pm_cm_deg = $&pm_cm_deg"
else
  echo "no unity crossing of the common-mode loop gain, pm_cm_deg not measured"
end

if cm_lag[0] < 180 and vecmax(cm_lag) > 180
  meas ac loop_cm_180_db find cm_db when cm_lag=180 rise=1
  let gm_cm_db = -loop_cm_180_db
  echo "gm_cm_db = $&gm_cm_db"
else
  echo "common-mode phase lag stays under 180 deg to 100 MHz, no gm_cm_db"
end
.endc

.end
