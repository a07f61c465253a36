* trefa tone_trace: inputs and outputs of the tone transient
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* The sources of the tone bench: 1 mV at 10 Hz differential over 20 mV at
* 50 Hz common mode.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vcm    cm    0     dc 0  sin(0 20m 50)
vdp    sp    cm    dc 0  sin(0 0.5m 10)
vdn    sn    cm    dc 0  sin(0 -0.5m 10)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn sp sn inp inn

* ============================================================================
* Whole transient
* ============================================================================
tran 50u 0.5 0 50u
linearize outp outn sp sn inp inn
let vsp = v(sp)
let vsn = v(sn)
let vinp = v(inp)
let vinn = v(inn)
let voutp = v(outp)
let voutn = v(outn)
wrdata tone_trace.txt vsp vsn vinp vinn voutp voutn
.endc

.end
