* ----------------------------------------------------------------------------
* array_fixture.spice   Electrodes, array and loads shared by the array benches
* ----------------------------------------------------------------------------
* The including deck drives t0 to t9, tref, clkd, rstd, sset and vdd, and includes
* the controller's netlist: its gates as transistors for the operating point,
* or its core in Icarus for a clocked transient (design review DR-17).

.include "leaves.spice"
.include "../spice/trefa_irefdist.spice"
.include "../spice/trefa_muxbuf.spice"
.include "../spice/trefa_channel.spice"
.include "../spice/trefa_array.spice"

* ============================================================================
* Electrodes, Randles model
* ============================================================================
rs0    t0    e0    12.3k
rp0    e0    in0   17G
cp0    e0    in0   205n
rs1    t1    e1    12.3k
rp1    e1    in1   17G
cp1    e1    in1   205n
rs2    t2    e2    12.3k
rp2    e2    in2   17G
cp2    e2    in2   205n
rs3    t3    e3    12.3k
rp3    e3    in3   17G
cp3    e3    in3   205n
rs4    t4    e4    12.3k
rp4    e4    in4   17G
cp4    e4    in4   205n
rs5    t5    e5    12.3k
rp5    e5    in5   17G
cp5    e5    in5   205n
rs6    t6    e6    12.3k
rp6    e6    in6   17G
cp6    e6    in6   205n
rs7    t7    e7    12.3k
rp7    e7    in7   17G
cp7    e7    in7   205n
rs8    t8    e8    12.3k
rp8    e8    in8   17G
cp8    e8    in8   205n
rs9    t9    e9    12.3k
rp9    e9    in9   17G
cp9    e9    in9   205n

* Shared reference electrode
rsr    tref  eref  12.3k
rpr    eref  ref   17G
cpr    eref  ref   205n

* ============================================================================
* Reference current, select pins, clock and reset
* ============================================================================
iref   vdd   iref    20n
rhs0   hsel0  0      10k
rhs1   hsel1  0      10k
rset   sset  settle  10k
rclk   clkd  clk     10k
rrst   rstd  rst_n   10k

* ============================================================================
* Array and ADC load
* ============================================================================
xarr   in0  in1  in2  in3  in4  in5  in6  in7  in8  in9  ref  aoutp  aoutn
+      clk  rst_n  hsel0  hsel1  settle  ch0  ch1  ch2  ch3  sample  iref  vdd  0
+      trefa_array

cadcp  aoutp   0  1p
cadcn  aoutn   0  1p

* The ADC's logic inputs with their wires
cch0   ch0     0  20f
cch1   ch1     0  20f
cch2   ch2     0  20f
cch3   ch3     0  20f
csam   sample  0  20f
