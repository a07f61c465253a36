* trefa irefdist: leg currents of the reference distributor
.include "../spice/trefa_bias.spice"
.include "../spice/trefa_irefdist.spice"
.include "../spice/trefa_muxbuf.spice"

vdd    vdd    0      {vdd}
iref   vdd    iref   20n
vdist  vdd    vddd   0
xdist  iref   o0  o1  o2  o3  o4  o5  o6  o7  o8  o9  obm  vddd  0  trefa_irefdist

* ============================================================================
* Loads, each leg through its own ammeter
* ============================================================================
* Every channel's bias sinks its leg, and the buffer's bias sinks IBM, with
* channel 0 selected and every buffer input on channel 0's VCM.
vm0    o0     iref0  0
vm1    o1     iref1  0
vm2    o2     iref2  0
vm3    o3     iref3  0
vm4    o4     iref4  0
vm5    o5     iref5  0
vm6    o6     iref6  0
vm7    o7     iref7  0
vm8    o8     iref8  0
vm9    o9     iref9  0
vmbm   obm    ibm    0
xb0    iref0  ibp0  ibpc0  vcm    irep0  vdd  0  trefa_bias
xb1    iref1  ibp1  ibpc1  vcm1   irep1  vdd  0  trefa_bias
xb2    iref2  ibp2  ibpc2  vcm2   irep2  vdd  0  trefa_bias
xb3    iref3  ibp3  ibpc3  vcm3   irep3  vdd  0  trefa_bias
xb4    iref4  ibp4  ibpc4  vcm4   irep4  vdd  0  trefa_bias
xb5    iref5  ibp5  ibpc5  vcm5   irep5  vdd  0  trefa_bias
xb6    iref6  ibp6  ibpc6  vcm6   irep6  vdd  0  trefa_bias
xb7    iref7  ibp7  ibpc7  vcm7   irep7  vdd  0  trefa_bias
xb8    iref8  ibp8  ibpc8  vcm8   irep8  vdd  0  trefa_bias
xb9    iref9  ibp9  ibpc9  vcm9   irep9  vdd  0  trefa_bias

vsel0  sel0   0      {vdd}
xbuf   vcm  vcm  vcm  vcm  vcm  vcm  vcm  vcm  vcm  vcm
+      vcm  vcm  vcm  vcm  vcm  vcm  vcm  vcm  vcm  vcm
+      sel0  0  0  0  0  0  0  0  0  0
+      aoutp  aoutn  ibm  vdd  0  trefa_muxbuf
cadcp  aoutp  0  1p
cadcn  aoutn  0  1p

.control
set num_threads=1
op

* ============================================================================
* Leg currents and their worst deviation from 20 nA
* ============================================================================
let legs = vector(11)
let legs[0]  = i(vm0)*1e9
let legs[1]  = i(vm1)*1e9
let legs[2]  = i(vm2)*1e9
let legs[3]  = i(vm3)*1e9
let legs[4]  = i(vm4)*1e9
let legs[5]  = i(vm5)*1e9
let legs[6]  = i(vm6)*1e9
let legs[7]  = i(vm7)*1e9
let legs[8]  = i(vm8)*1e9
let legs[9]  = i(vm9)*1e9
let legs[10] = i(vmbm)*1e9
let iref0_na = legs[0]
let iref1_na = legs[1]
let iref2_na = legs[2]
let iref3_na = legs[3]
let iref4_na = legs[4]
let iref5_na = legs[5]
let iref6_na = legs[6]
let iref7_na = legs[7]
let iref8_na = legs[8]
let iref9_na = legs[9]
let ibm_na   = legs[10]
echo "iref0_na = $&iref0_na"
echo "iref1_na = $&iref1_na"
echo "iref2_na = $&iref2_na"
echo "iref3_na = $&iref3_na"
echo "iref4_na = $&iref4_na"
echo "iref5_na = $&iref5_na"
echo "iref6_na = $&iref6_na"
echo "iref7_na = $&iref7_na"
echo "iref8_na = $&iref8_na"
echo "iref9_na = $&iref9_na"
echo "ibm_na = $&ibm_na"
let dev_pct = 100*vecmax(abs(legs/20 - 1))
echo "dev_pct = $&dev_pct"

* Supply of the distributor, reference included
let dist_na = i(vdist)*1e9 + 20
echo "dist_na = $&dist_na"
let dist_master_na = dist_na - 11*mean(legs)
echo "dist_master_na = $&dist_master_na"
.endc
.end
