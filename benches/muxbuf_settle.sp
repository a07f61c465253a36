* trefa muxbuf_settle: buffer settling as SEL moves between channels
.include "muxbuf_fixture.spice"

* ============================================================================
* Levels and selects
* ============================================================================
* Channels 0 and 1 sit at the lowest and highest channel output of the
* corner. Channels 2 and 3 sit 0.25 V beyond them, outside the channels'
* range, so that each 0.25 V step lands on a level that a channel can hold.
.param lp0=-0.05  lp1=0.05  lp2=0.2  lp3=-0.2
.param ln0=-0.05  ln1=0.05  ln2=0.2  ln3=-0.2
.param lp4=0 lp5=0 lp6=0 lp7=0 lp8=0 lp9=0
.param ln4=0 ln5=0 ln6=0 ln7=0 ln8=0 ln9=0

vdd   vdd  0  {vdd}

* Slots of 100 us: channels 3, 1, 2, 0 twice. Each move is a 0.25 V step
* that lands on the lowest or the highest channel output. The first round
* finds each pair parked at the leakage balance of the operating point,
* which a scanned pair never reaches, so the rows take the second round and
* the first is printed beside it.
vs0   s0   0  pwl(0 0 300u 0 300.005u {vdd} 400u {vdd} 400.005u 0 700u 0 700.005u {vdd})
vs1   s1   0  pwl(0 0 100u 0 100.005u {vdd} 200u {vdd} 200.005u 0 500u 0 500.005u {vdd}
+               600u {vdd} 600.005u 0)
vs2   s2   0  pwl(0 0 200u 0 200.005u {vdd} 300u {vdd} 300.005u 0 600u 0 600.005u {vdd}
+               700u {vdd} 700.005u 0)
vs3   s3   0  pwl(0 {vdd} 100u {vdd} 100.005u 0 400u 0 400.005u {vdd} 500u {vdd} 500.005u 0)
vs4   s4   0  0
vs5   s5   0  0
vs6   s6   0  0
vs7   s7   0  0
vs8   s8   0  0
vs9   s9   0  0

.control
set num_threads=1
save aoutp aoutn p0 p1 n0 n1 vbuf#branch

tran 0.1u 740u

* ============================================================================
* Settle error 37.5 us after each move, in percent of the 0.25 V step
* ============================================================================
let ep0 = aoutp - p0
let ep1 = aoutp - p1
let en0 = aoutn - n0
let en1 = aoutn - n1
meas tran first_high_p  find ep1 at=137.5u
meas tran first_low_p   find ep0 at=337.5u
meas tran first_high_n  find en1 at=137.5u
meas tran first_low_n   find en0 at=337.5u
meas tran high_p        find ep1 at=537.5u
meas tran low_p         find ep0 at=737.5u
meas tran high_n        find en1 at=537.5u
meas tran low_n         find en0 at=737.5u

* compose reads a minus sign between two values as a subtraction, so only
* magnitudes are composed.
let size_high_p = abs(high_p)
let size_high_n = abs(high_n)
let size_low_p  = abs(low_p)
let size_low_n  = abs(low_n)
compose high_err values $&size_high_p $&size_high_n
compose low_err values $&size_low_p $&size_low_n
let range_high_pct = 100*vecmax(high_err)/0.25
let range_low_pct = 100*vecmax(low_err)/0.25
compose step_err values $&range_high_pct $&range_low_pct
let settle_pct = vecmax(step_err)
echo "settle_pct = $&settle_pct"
echo "range_high_pct = $&range_high_pct"
echo "range_low_pct = $&range_low_pct"

let size_first_high_p = abs(first_high_p)
let size_first_high_n = abs(first_high_n)
let size_first_low_p  = abs(first_low_p)
let size_first_low_n  = abs(first_low_n)
compose first_err values $&size_first_high_p $&size_first_high_n $&size_first_low_p $&size_first_low_n
let settle_first_pct = 100*vecmax(first_err)/0.25
echo "settle_first_pct = $&settle_first_pct"

* Mean supply current of the buffer, bias master and tails
meas tran buffer_a avg vbuf#branch from=0 to=740u
let buffer_na = buffer_a*1e9
echo "buffer_na = $&buffer_na"

* ============================================================================
* Charge taken from a channel output as its pair is selected
* ============================================================================
* Channel 1's node moves from its held level as its pair switches on for
* the second time. The move 37.5 us later, times its 8.6 pF, is the charge
* that the pair took, given also in percent of the 0.1 V swing of a channel
* output.
meas tran p1_before find v(p1) at=499.9u
meas tran p1_after  find v(p1) at=537.5u
let kick_fc = (p1_after - p1_before)*8.6e-12*1e15
let kick_pct = 100*abs(p1_after - p1_before)/0.1
echo "kick_fc = $&kick_fc"
echo "kick_pct = $&kick_pct"
.endc
.end
