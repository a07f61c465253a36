* trefa startup: settling after a supply ramp from zero, and gain after it
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* The DC value serves the operating point only; every transient starts from
* zero on the ramp. The ramp, the input DC level and the tone start are
* altered between starts.
vdd    vdd   0     dc {vdd}  pwl(0 0 100u {vdd})
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vdc    dc    0     0
vdp    sp    dc    dc 0  sin(0 0.5m 10 300.1m)
vdn    sn    dc    dc 0  sin(0 -0.5m 10 300.1m)

.control
set num_threads=1
save outp outn vdd xdut.gp xdut.gn xdut.xpr.fast

* ============================================================================
* Final values from the operating point
* ============================================================================
* The targets come from a separate operating point, never from the end of the
* transient: inputs that creep on femtoamps look settled within any short run.
op
let final_vocm = (v(outp) + v(outn))/2
let final_vpr_p = v(xdut.gp) - v(outn)
let final_vpr_n = v(xdut.gn) - v(outp)
let final_vdd = v(vdd)
set final_plot = $curplot
set vdd_level = "$&final_vdd"
echo "final_vocm_v = $&final_vocm"

* The nodesets would also be their nodes' start in a transient with uic, so
* they return to 0 V, where every node of such a start begins. Reset clears
* the saves, which are made again.
alterparam start_outp = 0
alterparam start_outn = 0
alterparam start_vcm = 0
reset
save outp outn vdd xdut.gp xdut.gn xdut.xpr.fast

* The femtoamp tolerance that the operating point needs makes the transient
* from zero crawl for minutes, so the starts run with the usual one.
option abstol=1e-12

* ============================================================================
* Three starts
* ============================================================================
* 1: 100 us ramp, inputs at 0 V; 2: 100 us ramp, inputs at VDD;
* 3: 100 ms ramp, inputs at 0 V. Times count from the end of the ramp. A
* start still outside 10 mV at the end of its 300 ms window prints 300, a
* lower bound.
foreach start 1 2 3
  if $start = 2
    alter vdc dc = $vdd_level
  end
  if $start = 3
    alter vdc dc = 0
    alter @vdd[pwl] = [ 0 0 100m $vdd_level ]
    alter @vdp[sin] = [ 0 0.5m 10 400.1m ]
    alter @vdn[sin] = [ 0 -0.5m 10 400.1m ]
    tran 50u 500.1m 0 50u uic
    let ramp_end = 100m
  else
    * A 1 us first step resolves the 100 us ramp. With 50 us the start
    * with the inputs at VDD failed its first timepoint at ff, 1.32 V, 0 C.
    tran 1u 400.1m 0 50u uic
    let ramp_end = 100u
  end
  let tone_start = ramp_end + 300m
  set tone_at = "$&tone_start"

  * Settling of the common mode and both pseudo-resistor voltages, counted
  * only once the fast settle has let go
  let error_cm = abs((v(outp) + v(outn))/2 - {$final_plot}.final_vocm)
  let error_p = abs(v(xdut.gp) - v(outn) - {$final_plot}.final_vpr_p)
  let error_n = abs(v(xdut.gn) - v(outp) - {$final_plot}.final_vpr_n)
  let error_pn = error_p*(error_p ge error_n) + error_n*(error_n gt error_p)
  let error = error_cm*(error_cm ge error_pn) + error_pn*(error_pn gt error_cm)
  let error = error + (v(xdut.xpr.fast) gt 0.5*v(vdd))
  let outside = (error gt 10m)*(time lt tone_start)
  let last_out = vecmax(time*outside)
  let settle_ms = (last_out - ramp_end)*1000
  if last_out lt ramp_end
    let settle_ms = 0
  end
  echo "settle_ms = $&settle_ms"
  echo "settle_ms_start$start = $&settle_ms"

  * Gain of the 10 Hz tone over its first whole period
  linearize outp outn
  let vout = v(outp) - v(outn)
  let in_tone = (time ge $tone_at)*(time le $tone_at + 100m)
  let phase10 = 2*pi*10*(time - $tone_at)
  let share = mean(in_tone)
  let out_sin = mean(vout*sin(phase10)*in_tone)/share
  let out_cos = mean(vout*cos(phase10)*in_tone)/share
  let gain_after_start_db = db(2*sqrt(out_sin^2 + out_cos^2)/1m)
  echo "gain_after_start_db = $&gain_after_start_db"
  echo "gain_after_start_db_start$start = $&gain_after_start_db"
end
.endc

.end
