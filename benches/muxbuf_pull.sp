* trefa muxbuf_pull: pull of the previous channel on the next sample
.include "muxbuf_fixture.spice"

* ============================================================================
* Levels and selects
* ============================================================================
* Channel 0 carries a differential output of 95 mV, 47.5 mV either side of
* VCM, and is selected for one slot of 50 us. SEL then moves to channel 1,
* whose outputs sit at VCM, and the ADC samples 37.5 us later. A second run
* with channel 0 at VCM takes out the buffers' own error, so the difference
* of the two samples is the previous channel's pull.
.param lp0=0.0475 ln0=-0.0475
.param lp1=0 lp2=0 lp3=0 lp4=0 lp5=0 lp6=0 lp7=0 lp8=0 lp9=0
.param ln1=0 ln2=0 ln3=0 ln4=0 ln5=0 ln6=0 ln7=0 ln8=0 ln9=0

vdd   vdd  0  {vdd}
vs0   s0   0  pwl(0 {vdd} 50u {vdd} 50.005u 0)
vs1   s1   0  pwl(0 0 50u 0 50.005u {vdd})
vs2   s2   0  0
vs3   s3   0  0
vs4   s4   0  0
vs5   s5   0  0
vs6   s6   0  0
vs7   s7   0  0
vs8   s8   0  0
vs9   s9   0  0

.control
set num_threads=1
save aoutp aoutn p1 n1

* ============================================================================
* Sample of channel 1 after channel 0, stepped and at rest
* ============================================================================
tran 0.1u 90u
let sample = (aoutp - aoutn) - (p1 - n1)
meas tran stepped find sample at=87.5u

alterparam lp0=0
alterparam ln0=0
reset
tran 0.1u 90u
let sample = (aoutp - aoutn) - (p1 - n1)
meas tran rest find sample at=87.5u

* ============================================================================
* Pull in dB of the previous channel's 95 mV
* ============================================================================
* Both samples are read from their own plots, at full precision.
let pull_uv = (tran1.stepped - tran2.rest)*1e6
let pull_db = 20*log10(abs(pull_uv)/95000)
echo "pull_uv = $&pull_uv"
echo "pull_db = $&pull_db"
.endc
.end
