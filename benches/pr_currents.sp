* trefa pr_currents: DC current through each pseudo-resistor, HPSEL 00
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vsp    sp    0     0
vsn    sn    0     0

.control
set num_threads=1
save outp outn xdut.gp xdut.gn
save @n.xdut.xpr.xrp1.nsg13_hv_pmos[ids] @n.xdut.xpr.xrn1.nsg13_hv_pmos[ids]
save @n.xdut.xpr.xrp1.nsg13_hv_pmos[idb] @n.xdut.xpr.xrn1.nsg13_hv_pmos[idb]

* ============================================================================
* Operating point
* ============================================================================
* Device currents exist on the schematic only, because an extracted block's
* devices are renumbered, so this bench runs with --schematic.
op
let vpr_p_mv = (v(xdut.gp) - v(outn))*1000
let vpr_n_mv = (v(xdut.gn) - v(outp))*1000
echo "vpr_p_mv = $&vpr_p_mv"
echo "vpr_n_mv = $&vpr_n_mv"
let ipr_p_fa = @n.xdut.xpr.xrp1.nsg13_hv_pmos[ids]*1e15
let ipr_n_fa = @n.xdut.xpr.xrn1.nsg13_hv_pmos[ids]*1e15
echo "ipr_p_fa = $&ipr_p_fa"
echo "ipr_n_fa = $&ipr_n_fa"

* DC current into GP and GN, channel and drain junction of the inner device
let igp_fa = (@n.xdut.xpr.xrp1.nsg13_hv_pmos[ids] + @n.xdut.xpr.xrp1.nsg13_hv_pmos[idb])*1e15
let ign_fa = (@n.xdut.xpr.xrn1.nsg13_hv_pmos[ids] + @n.xdut.xpr.xrn1.nsg13_hv_pmos[idb])*1e15
echo "igp_fa = $&igp_fa"
echo "ign_fa = $&ign_fa"
.endc

.end
