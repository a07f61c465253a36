* trefa loop: phase margin of the differential and common-mode loops

* ============================================================================
* Supply, reference and select pins
* ============================================================================
.param iref = 20n
vdd    vdd   0     {vdd}
iref   vdd   iref  {iref}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
rhs0   hs0   hsel0 10k
rhs1   hs1   hsel1 10k
rset   st    settle 10k

* ============================================================================
* Electrodes, Randles model
* ============================================================================
vsp    sp    0     0
vsn    sn    0     0
rsp    sp    ep    12.3k
rpp    ep    inp   17G
cpp    ep    inp   205n
rsn    sn    en    12.3k
rpn    en    inn   17G
cpn    en    inn   205n

* ============================================================================
* Channel blocks and ADC load
* ============================================================================
* The blocks are placed one by one, as in trefa_channel, so that both loops
* can be opened between them.
xbias  iref  ibp   ibpc      vcm       irep   vdd   0      trefa_bias
xota   gp    gn    ota_outp  ota_outn  vcmfb  ibp   vdd    0      trefa_ota
xcmfb  outp  outn  vcm       cmfb_out  ibpc   vdd   0      trefa_cmfb
xcaps  inp   inn   gp        gn        outp   outn  trefa_caps
xpr    gp    gn    outp      outn      vcm    irep  hsel0  hsel1  settle  vdd  0  trefa_pseudores
xwp    outn  outn  0     isolbox  w=4.9u   l=7.64u
xwn    outp  outp  0     isolbox  w=4.9u   l=7.64u
xwr    vcm   vcm   0     isolbox  w=20.94u l=7.64u
cw_gp     gp     0  13f
cw_gn     gn     0  13f
cw_outp   outp   0  20f
cw_outn   outn   0  20f
cw_vcm    vcm    0  25f
cw_vcmfb  vcmfb  0  6f
cw_ibp    ibp    0  8f
cw_ibpc   ibpc   0  20f
cw_irep   irep   0  20f
cadcp  outp  0     1p
cadcn  outn  0     1p

* ============================================================================
* Loop breaks
* ============================================================================
* Each break is a series voltage source and a shunt current source, both at
* 0 V and 0 A DC. The plus node and the current source sit on the side that
* the loop drives into: the feedback network at the outputs, and the load
* gates at VCMFB. The OTA keeps its own band-limiting capacitors.
vbrp   outp   ota_outp  dc 0  ac 0
ibrp   0      outp      dc 0  ac 0
vbrn   outn   ota_outn  dc 0  ac 0  180
ibrn   0      outn      dc 0  ac 0  180
vbrc   vcmfb  cmfb_out  dc 0  ac 0
ibrc   0      vcmfb     dc 0  ac 0

* ============================================================================
* Start
* ============================================================================
* As benches/start.spice, which the other benches include, on this bench's
* own VCM net.
.param start_outp = 0.45  start_outn = 0.45  start_vcm = 0.45
.nodeset v(outp)={start_outp}  v(outn)={start_outn}  v(vcm)={start_vcm}

.control
set num_threads=1
option gmin=1e-16
op
let start_outp_v = v(outp)
let start_outn_v = v(outn)
let start_vcm_v = v(vcm)
let start_low = 0.1
let start_high = v(vdd) - 0.1
if start_outp_v < start_low or start_outn_v < start_low or start_outp_v > start_high or start_outn_v > start_high
  echo "Error: the first solution puts the outputs at $&start_outp_v and $&start_outn_v V"
end
alterparam start_outp = $&start_outp_v
alterparam start_outn = $&start_outn_v
alterparam start_vcm = $&start_vcm_v
reset
.endc

.control
set num_threads=1
save outp outn vcmfb i(vbrp) i(vbrn) i(vbrc)

op

* ============================================================================
* Differential loop
* ============================================================================
* Equal and opposite injection on the two sides, read as half the difference.
alter vbrp acmag = 1
alter vbrn acmag = 1
ac dec 20 1 100meg
let dm_v = (v(outp) - v(outn))/2
let dm_i = (i(vbrp) - i(vbrn))/2
set dm_voltage_run = $curplot

alter vbrp acmag = 0
alter vbrn acmag = 0
alter ibrp acmag = 1
alter ibrn acmag = 1
ac dec 20 1 100meg
* The plot name must stay in braces. Written as $name.vector, ngspice finds
* no vector and gives no error.
let dm_v1 = {$dm_voltage_run}.dm_v
let dm_i1 = {$dm_voltage_run}.dm_i
let dm_v2 = (v(outp) - v(outn))/2
let dm_i2 = (i(vbrp) - i(vbrn))/2
let dm_loop = -1/(1 - 1/(2*(dm_i1*dm_v2 - dm_v1*dm_i2) + dm_v1 + dm_i2))
let dm_db  = db(dm_loop)
let dm_lag = -180/pi*cph(dm_loop)
alter ibrp acmag = 0
alter ibrn acmag = 0

* Every measure below is run only where its crossing is known to exist, so
* none can fail and leave a name holding an earlier value.
if dm_db[0] > 0 and vecmin(dm_db) < 0
  meas ac ugf_dm_hz when dm_db=0 fall=1
  meas ac lag_dm_deg find dm_lag when dm_db=0 fall=1
  let pm_dm_deg = 180 - lag_dm_deg
  echo "ugf_dm_hz = $&ugf_dm_hz"
  echo "pm_dm_deg = $&pm_dm_deg"
else
  echo "no unity crossing of the differential loop gain, pm_dm_deg not measured"
end

if dm_lag[0] < 180 and vecmax(dm_lag) > 180
  meas ac loop_dm_180_db find dm_db when dm_lag=180 rise=1
  let gm_dm_db = -loop_dm_180_db
  echo "gm_dm_db = $&gm_dm_db"
else
  echo "differential phase lag stays under 180 deg to 100 MHz, no gm_dm_db"
end

* ============================================================================
* Common-mode loop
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
alter ibrc acmag = 0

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
