* trefa array_scan: every channel's gain from its samples at the ADC driver
.include "array_fixture.spice"
.include "../build/scan/trefa_scan_cosim.spice"

* ============================================================================
* Three scanned frames in one transient
* ============================================================================
* The array has no operating point with SETTLE low at gmin 1e-18 (gmin
* stepping, source stepping and the transient start all fail), and finds one
* in about 15 s with SETTLE high. SETTLE is therefore held high through the
* operating point and released from 10 us with a 100 us edge, as a user
* pulses it after power-up; the replica loop takes the gate bias back within
* about a millisecond, and scanning starts at 1.5 ms. With a 10 us edge the
* second-order steps stopped at 'timestep too small' at slow_cold as SETTLE
* fell.
*
* The controller's core runs in Icarus through d_cosim, whose simulation
* can't be started a second time in one ngspice run. The quiet run, the run
* with channel 0 stepped alone and the run with every electrode stepped are
* therefore three phases of one transient, each scanned over a frame and a
* slot at least 2.1 ms after its step, as in the plan's single runs:
*
*   1.5 to 2.1 ms    quiet: reset released at 1.53 ms, SAMPLE rises at
*                    1.5875 ms and every 50 us after, eleven times (CH 0 to
*                    9, 0)
*   2.15 ms          channel 0 steps
*   4.25 to 4.79 ms  channel 0 alone: eleven samples from 4.2875 ms
*   4.85 ms          channels 1 to 9 step
*   6.95 to 7.49 ms  every channel stepped: eleven samples from 6.9875 ms
*
* The clock is low before the first frame and stops low between the frames,
* because every clock edge costs the transient tens of timepoints; the
* controller holds its slot meanwhile. Each burst ends on a slot's last
* cycle, so the next starts a slot.
.param d0 =  0.30m  d1 = -0.38m  d2 =  0.46m  d3 = -0.54m  d4 =  0.62m
.param d5 = -0.70m  d6 =  0.78m  d7 = -0.86m  d8 =  0.94m  d9 = -1.00m

* ============================================================================
* Supply and electrode steps
* ============================================================================
* Each electrode steps against REF by a size of its own and with alternating
* signs, so that no two channels can be mistaken for each other.
vdd    vdd   0     {vdd}
vref   tref  0     0
vt0    t0    0     pwl(0 0  2.15m 0  2.151m {d0})
vt1    t1    0     pwl(0 0  4.85m 0  4.851m {d1})
vt2    t2    0     pwl(0 0  4.85m 0  4.851m {d2})
vt3    t3    0     pwl(0 0  4.85m 0  4.851m {d3})
vt4    t4    0     pwl(0 0  4.85m 0  4.851m {d4})
vt5    t5    0     pwl(0 0  4.85m 0  4.851m {d5})
vt6    t6    0     pwl(0 0  4.85m 0  4.851m {d6})
vt7    t7    0     pwl(0 0  4.85m 0  4.851m {d7})
vt8    t8    0     pwl(0 0  4.85m 0  4.851m {d8})
vt9    t9    0     pwl(0 0  4.85m 0  4.851m {d9})

* ============================================================================
* Reset and clock
* ============================================================================
* The controller is in reset through the operating point and is released
* between two edges of the first burst. The three bursts add in series: 47
* periods from reset (two for the synchroniser, then eleven slots of four),
* and 44 periods, eleven slots, for each of the others.
vset   sset  0     pwl(0 {vdd}  10u {vdd}  110u 0)
vrst   rstd  0     pwl(0 0  1.53m 0  1.530005m {vdd})
vclkq  clkd  clk1  pulse(0 {vdd} 1.5125m 5n 5n 6.245u 12.5u 47)
vclka  clk1  clk2  pulse(0 {vdd} 4.25m 5n 5n 6.245u 12.5u 44)
vclks  clk2  0     pulse(0 {vdd} 6.95m 5n 5n 6.245u 12.5u 44)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Edges are picoseconds apart, so time needs every digit.
set numdgt=15
save vdd vdd#branch sample ch0 ch1 ch2 ch3 aoutp aoutn tref
save t0 t1 t2 t3 t4 t5 t6 t7 t8 t9

* With ngspice's default sparse solver, second-order gear stopped at
* 'timestep too small' on the first clock edge, and first-order steps took
* each edge of the controller's output cells in hundreds of picosecond
* steps, about 19 s of CPU a clock period, so the run passed 60 minutes at
* every corner. With KLU, second-order steps run through every edge at about
* 4 s a clock period. With the absolute current tolerance at 1e-15 the first
* 0.1 ms alone ran over 13 CPU minutes unfinished; at 1e-13 it takes 139 s,
* and channel 0's output at 20, 50 and 99 us stays within 0.2 uV of a run at
* 1e-12.
option abstol=1e-13 klu
tran 1u 7.5m 0 10u
rusage time

* Power over the frame scanned with every channel stepped, exactly 40 clock
* periods, the reference current and the controller included
meas tran supply_a avg vdd#branch from=6.95m to=7.45m
meas tran supply_v avg v(vdd) from=6.95m to=7.45m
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
wrdata scan_record.txt supply strobe line0 line1 line2 line3 vout drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9
.endc

.end
