* trefa muxbuf_leak: leakage of the deselected pairs into the shared nodes
.include "muxbuf_fixture.spice"

* ============================================================================
* Levels and selects
* ============================================================================
* Channel 0 is selected for one slot and then channel 1. Channel 0's pair
* has just been cut, and channels 2 to 9 have been off since the start.
* Channel 0 sits 47.5 mV off VCM, as in the pull bench.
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
save @n.xbuf.xcp0.nsg13_hv_pmos[ids] @n.xbuf.xdp0.nsg13_hv_pmos[ids] @n.xbuf.xcp2.nsg13_hv_pmos[ids] @n.xbuf.xdp2.nsg13_hv_pmos[ids] @n.xbuf.xcp3.nsg13_hv_pmos[ids] @n.xbuf.xdp3.nsg13_hv_pmos[ids] @n.xbuf.xcp4.nsg13_hv_pmos[ids] @n.xbuf.xdp4.nsg13_hv_pmos[ids] @n.xbuf.xcp5.nsg13_hv_pmos[ids] @n.xbuf.xdp5.nsg13_hv_pmos[ids] @n.xbuf.xcp6.nsg13_hv_pmos[ids] @n.xbuf.xdp6.nsg13_hv_pmos[ids] @n.xbuf.xcp7.nsg13_hv_pmos[ids] @n.xbuf.xdp7.nsg13_hv_pmos[ids] @n.xbuf.xcp8.nsg13_hv_pmos[ids] @n.xbuf.xdp8.nsg13_hv_pmos[ids] @n.xbuf.xcp9.nsg13_hv_pmos[ids] @n.xbuf.xdp9.nsg13_hv_pmos[ids]
save @n.xbuf.xcn0.nsg13_hv_pmos[ids] @n.xbuf.xdn0.nsg13_hv_pmos[ids] @n.xbuf.xcn2.nsg13_hv_pmos[ids] @n.xbuf.xdn2.nsg13_hv_pmos[ids] @n.xbuf.xcn3.nsg13_hv_pmos[ids] @n.xbuf.xdn3.nsg13_hv_pmos[ids] @n.xbuf.xcn4.nsg13_hv_pmos[ids] @n.xbuf.xdn4.nsg13_hv_pmos[ids] @n.xbuf.xcn5.nsg13_hv_pmos[ids] @n.xbuf.xdn5.nsg13_hv_pmos[ids] @n.xbuf.xcn6.nsg13_hv_pmos[ids] @n.xbuf.xdn6.nsg13_hv_pmos[ids] @n.xbuf.xcn7.nsg13_hv_pmos[ids] @n.xbuf.xdn7.nsg13_hv_pmos[ids] @n.xbuf.xcn8.nsg13_hv_pmos[ids] @n.xbuf.xdn8.nsg13_hv_pmos[ids] @n.xbuf.xcn9.nsg13_hv_pmos[ids] @n.xbuf.xdn9.nsg13_hv_pmos[ids]

* ============================================================================
* Drain-switch currents at the sample, 37.5 us after the move
* ============================================================================
* Device currents exist on the schematic only, and the buffer is not drawn.
tran 0.1u 90u
let leak_p0 = abs(@n.xbuf.xcp0.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp0.nsg13_hv_pmos[ids])
meas tran off_p0 find leak_p0 at=87.5u
let leak_p2 = abs(@n.xbuf.xcp2.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp2.nsg13_hv_pmos[ids])
meas tran off_p2 find leak_p2 at=87.5u
let leak_p3 = abs(@n.xbuf.xcp3.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp3.nsg13_hv_pmos[ids])
meas tran off_p3 find leak_p3 at=87.5u
let leak_p4 = abs(@n.xbuf.xcp4.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp4.nsg13_hv_pmos[ids])
meas tran off_p4 find leak_p4 at=87.5u
let leak_p5 = abs(@n.xbuf.xcp5.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp5.nsg13_hv_pmos[ids])
meas tran off_p5 find leak_p5 at=87.5u
let leak_p6 = abs(@n.xbuf.xcp6.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp6.nsg13_hv_pmos[ids])
meas tran off_p6 find leak_p6 at=87.5u
let leak_p7 = abs(@n.xbuf.xcp7.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp7.nsg13_hv_pmos[ids])
meas tran off_p7 find leak_p7 at=87.5u
let leak_p8 = abs(@n.xbuf.xcp8.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp8.nsg13_hv_pmos[ids])
meas tran off_p8 find leak_p8 at=87.5u
let leak_p9 = abs(@n.xbuf.xcp9.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdp9.nsg13_hv_pmos[ids])
meas tran off_p9 find leak_p9 at=87.5u
let leak_n0 = abs(@n.xbuf.xcn0.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn0.nsg13_hv_pmos[ids])
meas tran off_n0 find leak_n0 at=87.5u
let leak_n2 = abs(@n.xbuf.xcn2.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn2.nsg13_hv_pmos[ids])
meas tran off_n2 find leak_n2 at=87.5u
let leak_n3 = abs(@n.xbuf.xcn3.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn3.nsg13_hv_pmos[ids])
meas tran off_n3 find leak_n3 at=87.5u
let leak_n4 = abs(@n.xbuf.xcn4.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn4.nsg13_hv_pmos[ids])
meas tran off_n4 find leak_n4 at=87.5u
let leak_n5 = abs(@n.xbuf.xcn5.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn5.nsg13_hv_pmos[ids])
meas tran off_n5 find leak_n5 at=87.5u
let leak_n6 = abs(@n.xbuf.xcn6.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn6.nsg13_hv_pmos[ids])
meas tran off_n6 find leak_n6 at=87.5u
let leak_n7 = abs(@n.xbuf.xcn7.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn7.nsg13_hv_pmos[ids])
meas tran off_n7 find leak_n7 at=87.5u
let leak_n8 = abs(@n.xbuf.xcn8.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn8.nsg13_hv_pmos[ids])
meas tran off_n8 find leak_n8 at=87.5u
let leak_n9 = abs(@n.xbuf.xcn9.nsg13_hv_pmos[ids]) + abs(@n.xbuf.xdn9.nsg13_hv_pmos[ids])
meas tran off_n9 find leak_n9 at=87.5u

* Just cut, channel 0
compose previous values $&off_p0 $&off_n0
let leak_previous_pa = vecmax(previous)*1e12
echo "leak_previous_pa = $&leak_previous_pa"

* Long off, channels 2 to 9
compose parked values $&off_p2 $&off_p3 $&off_p4 $&off_p5 $&off_p6 $&off_p7 $&off_p8 $&off_p9 $&off_n2 $&off_n3 $&off_n4 $&off_n5 $&off_n6 $&off_n7 $&off_n8 $&off_n9
let leak_parked_pa = vecmax(parked)*1e12
echo "leak_parked_pa = $&leak_parked_pa"
.endc
.end
