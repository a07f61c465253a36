* trefa array_scan: every channel's gain from its samples at the ADC driver
.include "array_fixture.spice"

* ============================================================================
* Supply and electrode steps
* ============================================================================
* Each electrode steps against REF at 0.2 ms, by a size of its own and with
* alternating signs, so that no two channels can be mistaken for each other.
.param d0 =  0.30m  d1 = -0.38m  d2 =  0.46m  d3 = -0.54m  d4 =  0.62m
.param d5 = -0.70m  d6 =  0.78m  d7 = -0.86m  d8 =  0.94m  d9 = -1.00m

vdd    vdd   0     {vdd}
vref   tref  0     0
vt0    t0    0     pwl(0 0  0.2m 0  0.201m {d0})
vt1    t1    0     pwl(0 0  0.2m 0  0.201m {d1})
vt2    t2    0     pwl(0 0  0.2m 0  0.201m {d2})
vt3    t3    0     pwl(0 0  0.2m 0  0.201m {d3})
vt4    t4    0     pwl(0 0  0.2m 0  0.201m {d4})
vt5    t5    0     pwl(0 0  0.2m 0  0.201m {d5})
vt6    t6    0     pwl(0 0  0.2m 0  0.201m {d6})
vt7    t7    0     pwl(0 0  0.2m 0  0.201m {d7})
vt8    t8    0     pwl(0 0  0.2m 0  0.201m {d8})
vt9    t9    0     pwl(0 0  0.2m 0  0.201m {d9})

* ============================================================================
* Reset and clock
* ============================================================================
* The controller stays in reset with CLK low while the channels settle, and
* is clocked only over the scanned frame and one more slot, because every
* clock edge costs the transient tens of timepoints. RST_N is released half a
* period before the first rising edge.
vrst   rstd  0     pwl(0 0  2.3m 0  2.300005m {vdd})
vclk   clkd  0     pulse(0 {vdd} 2.30625m 5n 5n 6.245u 12.5u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Edges are picoseconds apart, so time needs every digit.
set numdgt=15
save vdd vdd#branch sample ch0 ch1 ch2 ch3 aoutp aoutn tref
save t0 t1 t2 t3 t4 t5 t6 t7 t8 t9

* ============================================================================
* Integration
* ============================================================================
* Second-order gear stops at 'timestep too small' on the first clock edge,
* so every run integrates at first order, as the settle benches do. A reset
* drops the option, so it is set again before each run.
option maxord=1

* ============================================================================
* Every electrode stepped
* ============================================================================
tran 1u 2.9m 0 10u

* Power over the scanned frame, the reference current included
meas tran supply_a avg vdd#branch from=2.3m to=2.8m
meas tran supply_v avg v(vdd) from=2.3m to=2.8m
let power_nw = -supply_a*supply_v*1e9
echo "power_nw = $&power_nw"

let supply = v(vdd)
let strobe = v(sample)
let line0 = v(ch0)
let line1 = v(ch1)
let line2 = v(ch2)
let line3 = v(ch3)
let vout = v(aoutp) - v(aoutn)
let drive0 = v(t0) - v(tref)
let drive1 = v(t1) - v(tref)
let drive2 = v(t2) - v(tref)
let drive3 = v(t3) - v(tref)
let drive4 = v(t4) - v(tref)
let drive5 = v(t5) - v(tref)
let drive6 = v(t6) - v(tref)
let drive7 = v(t7) - v(tref)
let drive8 = v(t8) - v(tref)
let drive9 = v(t9) - v(tref)
wrdata scan_stepped.txt supply strobe line0 line1 line2 line3 vout drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9

* ============================================================================
* Channel 0 stepped alone
* ============================================================================
alterparam d1 = 0
alterparam d2 = 0
alterparam d3 = 0
alterparam d4 = 0
alterparam d5 = 0
alterparam d6 = 0
alterparam d7 = 0
alterparam d8 = 0
alterparam d9 = 0
reset
option maxord=1
tran 1u 2.9m 0 10u

let supply = v(vdd)
let strobe = v(sample)
let line0 = v(ch0)
let line1 = v(ch1)
let line2 = v(ch2)
let line3 = v(ch3)
let vout = v(aoutp) - v(aoutn)
let drive0 = v(t0) - v(tref)
let drive1 = v(t1) - v(tref)
let drive2 = v(t2) - v(tref)
let drive3 = v(t3) - v(tref)
let drive4 = v(t4) - v(tref)
let drive5 = v(t5) - v(tref)
let drive6 = v(t6) - v(tref)
let drive7 = v(t7) - v(tref)
let drive8 = v(t8) - v(tref)
let drive9 = v(t9) - v(tref)
wrdata scan_alone.txt supply strobe line0 line1 line2 line3 vout drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9

* ============================================================================
* No step, the level that every sample is taken from
* ============================================================================
alterparam d0 = 0
reset
option maxord=1
tran 1u 2.9m 0 10u

let supply = v(vdd)
let strobe = v(sample)
let line0 = v(ch0)
let line1 = v(ch1)
let line2 = v(ch2)
let line3 = v(ch3)
let vout = v(aoutp) - v(aoutn)
let drive0 = v(t0) - v(tref)
let drive1 = v(t1) - v(tref)
let drive2 = v(t2) - v(tref)
let drive3 = v(t3) - v(tref)
let drive4 = v(t4) - v(tref)
let drive5 = v(t5) - v(tref)
let drive6 = v(t6) - v(tref)
let drive7 = v(t7) - v(tref)
let drive8 = v(t8) - v(tref)
let drive9 = v(t9) - v(tref)
wrdata scan_quiet.txt supply strobe line0 line1 line2 line3 vout drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9
.endc

.end
