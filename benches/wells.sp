* trefa wells: n-well junction estimates against the currents that hold their nodes
.include "leaves.spice"

* ============================================================================
* Channel top level, VCM brought out
* ============================================================================
* The drawn channel's netlist leaves out the well junctions, which nothing
* drawn matches in LVS. This copy of its top level is built from the leaf
* schematics and brings VCM out, so the bench can hang the estimates on one
* copy and compare it with a second copy that has none.
.subckt wells_channel INP INN OUTP OUTN HPSEL0 HPSEL1 SETTLE IREF VDD VSS VCM
xbias  IREF  IBP   IBPC  VCM   IREP  VDD   VSS  trefa_bias
xota   GP    GN    OUTP  OUTN  VCMFB  IBP  VDD  VSS  trefa_ota
xcmfb  OUTP  OUTN  VCM   VCMFB  IBPC  VDD  VSS  trefa_cmfb
xcaps  INP   INN   GP    GN    OUTP  OUTN  trefa_caps
xpr    GP    GN    OUTP  OUTN  VCM   IREP  HPSEL0  HPSEL1  SETTLE  VDD  VSS  trefa_pseudores

* Wires between the blocks, estimated at 0.1 fF per um
cw_gp     GP     VSS  13f
cw_gn     GN     VSS  13f
cw_outp   OUTP   VSS  20f
cw_outn   OUTN   VSS  20f
cw_vcm    VCM    VSS  25f
cw_vcmfb  VCMFB  VSS  6f
cw_ibp    IBP    VSS  8f
cw_ibpc   IBPC   VSS  20f
cw_irep   IREP   VSS  20f
.ends wells_channel

* ============================================================================
* Sources
* ============================================================================
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vsp    sp    0     0
vsn    sn    0     0

* ============================================================================
* Channel with the well junctions
* ============================================================================
rsp_w   sp     ep_w    12.3k
rpp_w   ep_w   inp_w   17G
cpp_w   ep_w   inp_w   205n
rsn_w   sn     en_w    12.3k
rpn_w   en_w   inn_w   17G
cpn_w   en_w   inn_w   205n
iref_w  vdd    iref_w  20n
rhs0_w  hs0    hsel0_w  10k
rhs1_w  hs1    hsel1_w  10k
rset_w  st     settle_w 10k
xwell   inp_w  inn_w  outp_w  outn_w  hsel0_w  hsel1_w  settle_w  iref_w  vdd  0  vcm_w  wells_channel
cadcp_w outp_w 0      1p
cadcn_w outn_w 0      1p

* Each well sits behind a 0 V source that reads its leakage.
* 4.9 by 7.64 um, the drawn well of one pseudo-resistor pair
vsense_outp  outp_w  well_outp  0
vsense_outn  outn_w  well_outn  0
xwp          well_outn  well_outn  0  isolbox  w=4.9u   l=7.64u
xwn          well_outp  well_outp  0  isolbox  w=4.9u   l=7.64u

* 20.94 by 7.64 um, the drawn well of the replica's 20 fingers
vsense_vcm   vcm_w   well_vcm   0
xwr          well_vcm   well_vcm   0  isolbox  w=20.94u l=7.64u

* ============================================================================
* Channel without them
* ============================================================================
rsp_b   sp     ep_b    12.3k
rpp_b   ep_b   inp_b   17G
cpp_b   ep_b   inp_b   205n
rsn_b   sn     en_b    12.3k
rpn_b   en_b   inn_b   17G
cpn_b   en_b   inn_b   205n
iref_b  vdd    iref_b  20n
rhs0_b  hs0    hsel0_b  10k
rhs1_b  hs1    hsel1_b  10k
rset_b  st     settle_b 10k
xbare   inp_b  inn_b  outp_b  outn_b  hsel0_b  hsel1_b  settle_b  iref_b  vdd  0  vcm_b  wells_channel
cadcp_b outp_b 0      1p
cadcn_b outn_b 0      1p

.control
set num_threads=1
save outp_w outn_w vcm_w outp_b outn_b vcm_b
save vsense_outp#branch vsense_outn#branch vsense_vcm#branch
save @n.xwell.xota.xldn_t.nsg13_hv_nmos[ids] @n.xwell.xota.xldp_t.nsg13_hv_nmos[ids]
save @n.xwell.xbias.xsh_t.nsg13_lv_nmos[ids]

* ============================================================================
* Operating point of both copies
* ============================================================================
* Device currents exist on the schematic only, so this bench runs with
* --schematic.
op

* Leakage of each well
let well_outp_pa = i(vsense_outp)*1e12
let well_outn_pa = i(vsense_outn)*1e12
let well_vcm_pa  = i(vsense_vcm)*1e12
echo "well_outp_pa = $&well_outp_pa"
echo "well_outn_pa = $&well_outn_pa"
echo "well_vcm_pa = $&well_vcm_pa"

* Currents that hold the nodes: each OTA output branch, and the VCM stack
let ota_outp_na  = @n.xwell.xota.xldn_t.nsg13_hv_nmos[ids]*1e9
let ota_outn_na  = @n.xwell.xota.xldp_t.nsg13_hv_nmos[ids]*1e9
let vcm_stack_na = @n.xwell.xbias.xsh_t.nsg13_lv_nmos[ids]*1e9
echo "ota_outp_na = $&ota_outp_na"
echo "ota_outn_na = $&ota_outn_na"
echo "vcm_stack_na = $&vcm_stack_na"

let well_outp_ppm = well_outp_pa/ota_outp_na*1e3
let well_outn_ppm = well_outn_pa/ota_outn_na*1e3
let well_vcm_ppm  = well_vcm_pa/vcm_stack_na*1e3
echo "well_outp_ppm = $&well_outp_ppm"
echo "well_outn_ppm = $&well_outn_ppm"
echo "well_vcm_ppm = $&well_vcm_ppm"

* Shifts that the wells cause
let vcm_shift_uv    = (v(vcm_w) - v(vcm_b))*1e6
let outp_shift_uv   = (v(outp_w) - v(outp_b))*1e6
let outn_shift_uv   = (v(outn_w) - v(outn_b))*1e6
let offset_shift_uv = outp_shift_uv - outn_shift_uv
echo "vcm_shift_uv = $&vcm_shift_uv"
echo "outp_shift_uv = $&outp_shift_uv"
echo "outn_shift_uv = $&outn_shift_uv"
echo "offset_shift_uv = $&offset_shift_uv"

* Both copies are symmetric, so the offset of the one without wells is the
* solver's own resolution, against which the offset shift must be read.
let bare_offset_uv = (v(outp_b) - v(outn_b))*1e6
echo "bare_offset_uv = $&bare_offset_uv"
.endc

.end
