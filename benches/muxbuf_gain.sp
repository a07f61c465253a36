* trefa muxbuf_gain: gain error of both buffers over the channel outputs
.include "muxbuf_fixture.spice"

* ============================================================================
* Levels and selects
* ============================================================================
* Channel 0 is selected and its outputs are stepped across the channels'
* range, VCM plus or minus 0.05 V. The other channels sit at VCM.
.param lp0=0 lp1=0 lp2=0 lp3=0 lp4=0 lp5=0 lp6=0 lp7=0 lp8=0 lp9=0
.param ln0=0 ln1=0 ln2=0 ln3=0 ln4=0 ln5=0 ln6=0 ln7=0 ln8=0 ln9=0

vdd   vdd  0  {vdd}
vs0   s0   0  {vdd}
vs1   s1   0  0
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

* ============================================================================
* Buffer error at three levels of the selected channel
* ============================================================================
alterparam lp0=-0.05
alterparam ln0=-0.05
reset
op
let error_p_low = v(aoutp) - v(p0)
let error_n_low = v(aoutn) - v(n0)
set error_p_low = $&error_p_low
set error_n_low = $&error_n_low

alterparam lp0=0
alterparam ln0=0
reset
op
let error_p_mid = v(aoutp) - v(p0)
let error_n_mid = v(aoutn) - v(n0)
set error_p_mid = $&error_p_mid
set error_n_mid = $&error_n_mid

* Supply current of the buffer at rest, bias master and tails
let buffer_na = i(vbuf)*1e9
echo "buffer_na = $&buffer_na"

alterparam lp0=0.05
alterparam ln0=0.05
reset
op
let error_p_high = v(aoutp) - v(p0)
let error_n_high = v(aoutn) - v(n0)
set error_p_high = $&error_p_high
set error_n_high = $&error_n_high

* ============================================================================
* Gain error, the worst half of the range, in dB
* ============================================================================
* Each half spans 0.05 V of input, and the buffer's error moves by the gain
* less one times that.
let gain_p_lower = 1 + ($error_p_mid - $error_p_low)/0.05
let gain_p_upper = 1 + ($error_p_high - $error_p_mid)/0.05
let gain_n_lower = 1 + ($error_n_mid - $error_n_low)/0.05
let gain_n_upper = 1 + ($error_n_high - $error_n_mid)/0.05
compose slopes_p values $&gain_p_lower $&gain_p_upper
compose slopes_n values $&gain_n_lower $&gain_n_upper
let gain_error_p_db = vecmax(abs(20*log10(slopes_p)))
let gain_error_n_db = vecmax(abs(20*log10(slopes_n)))
echo "gain_error_p_db = $&gain_error_p_db"
echo "gain_error_n_db = $&gain_error_n_db"
compose errors values $&gain_error_p_db $&gain_error_n_db
let gain_error_db = vecmax(errors)
echo "gain_error_db = $&gain_error_db"

* Offset at VCM, reported beside the gain error
let offset_p_uv = $error_p_mid*1e6
let offset_n_uv = $error_n_mid*1e6
echo "offset_p_uv = $&offset_p_uv"
echo "offset_n_uv = $&offset_n_uv"
.endc
.end
