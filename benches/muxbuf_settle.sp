* trefa muxbuf_settle: buffer settling as SEL moves between channels
.include "muxbuf_fixture.spice"

* ============================================================================
* Levels and selects
* ============================================================================
* Channel 0 sits at the lowest channel output of the corner, channel 1 at
* the highest and channel 2 a 0.25 V step above channel 0. The rest sit at
* VCM.
.param lp0=-0.05  lp1=0.05  lp2=0.2
.param ln0=-0.05  ln1=0.05  ln2=0.2
.param lp3=0 lp4=0 lp5=0 lp6=0 lp7=0 lp8=0 lp9=0
.param ln3=0 ln4=0 ln5=0 ln6=0 ln7=0 ln8=0 ln9=0

vdd   vdd  0  {vdd}

* Slots of 100 us: channels 0, 2, 0, 1, 0
vs0   s0   0  pwl(0 {vdd} 100u {vdd} 100.005u 0 200u 0 200.005u {vdd}
+               300u {vdd} 300.005u 0 400u 0 400.005u {vdd})
vs1   s1   0  pwl(0 0 300u 0 300.005u {vdd} 400u {vdd} 400.005u 0)
vs2   s2   0  pwl(0 0 100u 0 100.005u {vdd} 200u {vdd} 200.005u 0)
vs3   s3   0  0
vs4   s4   0  0
vs5   s5   0  0
vs6   s6   0  0
vs7   s7   0  0
vs8   s8   0  0
vs9   s9   0  0

.control
set num_threads=1
save aoutp aoutn p0 p1 p2 n0 n1 n2 vbuf#branch

tran 0.1u 440u

* ============================================================================
* Settle error 37.5 us after each move, in percent of the step
* ============================================================================
* Error of each buffer against each channel
let ep0 = aoutp - p0
let ep1 = aoutp - p1
let ep2 = aoutp - p2
let en0 = aoutn - n0
let en1 = aoutn - n1
let en2 = aoutn - n2
meas tran rise_p  find ep2 at=137.5u
meas tran fall_p  find ep0 at=237.5u
meas tran high_p  find ep1 at=337.5u
meas tran low_p   find ep0 at=437.5u
meas tran rise_n  find en2 at=137.5u
meas tran fall_n  find en0 at=237.5u
meas tran high_n  find en1 at=337.5u
meas tran low_n   find en0 at=437.5u

compose step_err values $&rise_p $&fall_p $&rise_n $&fall_n
let settle_pct = 100*vecmax(abs(step_err))/0.25
compose high_err values $&high_p $&high_n
let range_high_pct = 100*vecmax(abs(high_err))/0.1
compose low_err values $&low_p $&low_n
let range_low_pct = 100*vecmax(abs(low_err))/0.1
echo "settle_pct = $&settle_pct"
echo "range_high_pct = $&range_high_pct"
echo "range_low_pct = $&range_low_pct"

* Mean supply current of the buffer, bias master and tails
meas tran buffer_a avg vbuf#branch from=0 to=440u
let buffer_na = buffer_a*1e9
echo "buffer_na = $&buffer_na"

* ============================================================================
* Charge taken from a channel output as its pair is selected
* ============================================================================
* Channel 2's node moves from its held level as its pair switches on. The
* drop 37.5 us later, times its 8.6 pF, is the charge that the pair took.
meas tran p2_before find v(p2) at=99.9u
meas tran p2_after  find v(p2) at=137.5u
let kick_mv = (p2_after - p2_before)*1000
let kick_fc = kick_mv*8.6
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
.endc
.end
