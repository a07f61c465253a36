* trefa model OTA operating point: output levels and supply currents
.include "@HEADER@"
.include "@NETLIST@"

* ============================================================================
* Supply, one sense source per block
* ============================================================================
vdd      vdd   0          {vdd}
vs_ref   vdd   vdd_ref    0
vs_bias  vdd   vdd_bias   0
vs_ota   vdd   vdd_ota    0
vs_cmfb  vdd   vdd_cmfb   0

* ============================================================================
* Bias
* ============================================================================
* IREP is held as in the core bench. Its current reaches VDD through the
* pseudo-resistor block, which counts it in the pseudo-resistor bench.
iref     vdd_ref  iref  20n
virep    irep     0     0.6
xbias    iref  ibp   ibpc  vcm   irep   vdd_bias  0  trefa_bias

* ============================================================================
* OTA, CMFB and their loads
* ============================================================================
* The 1 TOhm resistors stand in for the pseudo-resistors at DC only, and the
* capacitor banks keep the loop of the channel.
xota     gp    gn    outp  outn  vcmfb  ibp   vdd_ota   0  trefa_ota
xcmfb    outp  outn  vcm   vcmfb  ibpc  vdd_cmfb  0     trefa_cmfb
xcaps    inp   inn   gp    gn    outp   outn  trefa_caps
vinp     inp   0     0
vinn     inn   0     0
rdcp     gp    outn  1T
rdcn     gn    outp  1T
cadcp    outp  0     1p
cadcn    outn  0     1p

.control
set num_threads=1
save outp outn gp gn vcm vs_ref#branch vs_bias#branch vs_ota#branch vs_cmfb#branch

* ============================================================================
* Operating point
* ============================================================================
op
let v_gp      = v(gp)
let v_gn      = v(gn)
let v_in_diff = v(gp) - v(gn)
let v_outp    = v(outp)
let v_outn    = v(outn)
let v_vcm     = v(vcm)
print v_gp v_gn v_in_diff v_outp v_outn v_vcm

* ============================================================================
* Supply currents, transient from the operating point
* ============================================================================
tran @T_STEP@ @T_STOP@
meas tran idd_ref  avg vs_ref#branch  from=@T_FROM@ to=@T_STOP@
meas tran idd_bias avg vs_bias#branch from=@T_FROM@ to=@T_STOP@
meas tran idd_ota  avg vs_ota#branch  from=@T_FROM@ to=@T_STOP@
meas tran idd_cmfb avg vs_cmfb#branch from=@T_FROM@ to=@T_STOP@
meas tran v_outp_end find v(outp) at=@T_STOP@
meas tran v_outn_end find v(outn) at=@T_STOP@
print idd_ref idd_bias idd_ota idd_cmfb v_outp_end v_outn_end
.endc

.end
