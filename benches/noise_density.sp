* trefa noise_density: input-referred noise density, electrodes included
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
set wr_singlescale
set wr_vecnames
op

* ============================================================================
* Density from 1 Hz to 1 kHz
* ============================================================================
noise v(outp, outn) vin dec 20 1 1k
* The spectra are the plot before the integrated one, which noise leaves
* current. Their number depends on the plots made before.
setplot previous
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc

.end
