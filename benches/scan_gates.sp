* trefa_scan gates: the controller as transistors over one frame and a slot
.include "../build/scan/trefa_scan.spice"

* ============================================================================
* Sources
* ============================================================================
* CLK first rises at 12.5 us and RST_N is released at 30 us, between edges.
* The core leaves reset on the second edge after that (50 us), so SAMPLE
* rises at 87.5 us and every 50 us after, eleven times to 587.5 us.
vdd    vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} 12.5u 5n 5n 6.245u 12.5u)
vrst   rst_src  0  pwl(0 0 30u 0 30.005u {vdd})
rclk   clk_src  CLK    10k
rrst   rst_src  RST_N  10k

xscan  CLK  RST_N  SEL0  SEL1  SEL2  SEL3  SEL4  SEL5  SEL6  SEL7  SEL8  SEL9
+      CH0  CH1  CH2  CH3  SAMPLE  vdd  0  trefa_scan

* ============================================================================
* Loads
* ============================================================================
* About the gate and wire of the next stage on each output
cl_sel0    SEL0    0  20f
cl_sel1    SEL1    0  20f
cl_sel2    SEL2    0  20f
cl_sel3    SEL3    0  20f
cl_sel4    SEL4    0  20f
cl_sel5    SEL5    0  20f
cl_sel6    SEL6    0  20f
cl_sel7    SEL7    0  20f
cl_sel8    SEL8    0  20f
cl_sel9    SEL9    0  20f
cl_ch0     CH0     0  20f
cl_ch1     CH1     0  20f
cl_ch2     CH2     0  20f
cl_ch3     CH3     0  20f
cl_sample  SAMPLE  0  20f

.control
set num_threads=1
save vdd#branch v(vdd) v(SAMPLE) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6)
+ v(SEL7) v(SEL8) v(SEL9) v(CH0) v(CH1) v(CH2) v(CH3)

* Second-order gear stops on a clock edge every few hundred microseconds in
* the kit's flip-flops ("timestep too small" at CLK), at any gmin, abstol or
* source impedance tried. First-order steps no longer than 0.1 us get through.
option maxord=1
tran 0.1u 610u
rusage time

* ============================================================================
* Mean supply current
* ============================================================================
* Exactly 44 clock periods, every edge of the clocked controller inside
meas tran supply_a avg vdd#branch from=49u to=599u
let supply_na = -supply_a*1e9
echo "supply_na = $&supply_na"

* ============================================================================
* Sequence at every rise of SAMPLE
* ============================================================================
* Each rise reads CH and the ten selects at the first point past mid-rail.
* A rise counts as a mismatch when CH is not the next channel in order or
* SEL is not one-hot on it.
let half = v(vdd)[0]/2
let strobe = v(SAMPLE)
let s0 = v(SEL0)
let s1 = v(SEL1)
let s2 = v(SEL2)
let s3 = v(SEL3)
let s4 = v(SEL4)
let s5 = v(SEL5)
let s6 = v(SEL6)
let s7 = v(SEL7)
let s8 = v(SEL8)
let s9 = v(SEL9)
let c0 = v(CH0)
let c1 = v(CH1)
let c2 = v(CH2)
let c3 = v(CH3)
let points = length(strobe)
let sample_rises = 0
let sequence_mismatches = 0
let expected = 0
let sel_rises = 0
let index = 1
while index < points
  let last = index - 1
  if strobe[index] gt half
    if strobe[last] le half
      let sample_rises = sample_rises + 1
      let code = (c0[index] gt half) + 2*(c1[index] gt half) + 4*(c2[index] gt half) + 8*(c3[index] gt half)
      let hot = (s0[index] gt half) + (s1[index] gt half) + (s2[index] gt half) + (s3[index] gt half)
      let hot = hot + (s4[index] gt half) + (s5[index] gt half) + (s6[index] gt half)
      let hot = hot + (s7[index] gt half) + (s8[index] gt half) + (s9[index] gt half)
      let position = (s1[index] gt half) + 2*(s2[index] gt half) + 3*(s3[index] gt half)
      let position = position + 4*(s4[index] gt half) + 5*(s5[index] gt half) + 6*(s6[index] gt half)
      let position = position + 7*(s7[index] gt half) + 8*(s8[index] gt half) + 9*(s9[index] gt half)
      if (code ne expected) or (hot ne 1) or (position ne expected)
        let sequence_mismatches = sequence_mismatches + 1
      end
      let expected = expected + 1
      if expected = 10
        let expected = 0
      end
    end
  end
  * Every rise of a select, glitches included
  let rising = (s0[index] gt half)*(s0[last] le half) + (s1[index] gt half)*(s1[last] le half)
  let rising = rising + (s2[index] gt half)*(s2[last] le half) + (s3[index] gt half)*(s3[last] le half)
  let rising = rising + (s4[index] gt half)*(s4[last] le half) + (s5[index] gt half)*(s5[last] le half)
  let rising = rising + (s6[index] gt half)*(s6[last] le half) + (s7[index] gt half)*(s7[last] le half)
  let rising = rising + (s8[index] gt half)*(s8[last] le half) + (s9[index] gt half)*(s9[last] le half)
  let sel_rises = sel_rises + rising
  let index = index + 1
end
echo "sample_rises = $&sample_rises"
echo "sequence_mismatches = $&sequence_mismatches"
echo "sel_rises = $&sel_rises"
.endc
.end
