* ----------------------------------------------------------------------------
* trefa_cmfb.spice   Differential-difference common-mode feedback
* ----------------------------------------------------------------------------

.subckt trefa_cmfb OUTP OUTN VCM VCMFB IBPC VDD VSS

* ============================================================================
* Tails, 20 nA each
* ============================================================================
xta_b  ta_m  IBPC  VDD   VDD  sg13_lv_pmos  w=2u  l=10u  as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u
xta_t  sa    IBPC  ta_m  VDD  sg13_lv_pmos  w=2u  l=1u   as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u
xtb_b  tb_m  IBPC  VDD   VDD  sg13_lv_pmos  w=2u  l=10u  as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u
xtb_t  sb    IBPC  tb_m  VDD  sg13_lv_pmos  w=2u  l=1u   as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u

* ============================================================================
* Sensing pairs, hv composites
* ============================================================================
* A tenth of an OTA input composite at a tenth of its current. The pair
* sources then sit at the OTA tail level, so these tails keep the same
* 8 UT, and the pair drains leave room for the 0.7 V VCMFB diode.
xpa_ob  pa_om  OUTP  sa     sa  sg13_hv_pmos  w=8u  l=4u  as=2.7p  ad=2.7p  ps=17u  pd=17u
xpa_ot  VSS    OUTP  pa_om  sa  sg13_hv_pmos  w=8u  l=2u  as=2.7p  ad=2.7p  ps=17u  pd=17u
xpa_rb  pa_rm  VCM   sa     sa  sg13_hv_pmos  w=8u  l=4u  as=2.7p  ad=2.7p  ps=17u  pd=17u
xpa_rt  VCMFB  VCM   pa_rm  sa  sg13_hv_pmos  w=8u  l=2u  as=2.7p  ad=2.7p  ps=17u  pd=17u
xpb_ob  pb_om  OUTN  sb     sb  sg13_hv_pmos  w=8u  l=4u  as=2.7p  ad=2.7p  ps=17u  pd=17u
xpb_ot  VSS    OUTN  pb_om  sb  sg13_hv_pmos  w=8u  l=2u  as=2.7p  ad=2.7p  ps=17u  pd=17u
xpb_rb  pb_rm  VCM   sb     sb  sg13_hv_pmos  w=8u  l=4u  as=2.7p  ad=2.7p  ps=17u  pd=17u
xpb_rt  VCMFB  VCM   pb_rm  sb  sg13_hv_pmos  w=8u  l=2u  as=2.7p  ad=2.7p  ps=17u  pd=17u

* ============================================================================
* Feedforward capacitors
* ============================================================================
* 1 pF from each output straight onto VCMFB bypasses the slow pole at that
* node, lifting the common-mode phase margin from 51 to 68 degrees at tt.
* The two cancel for a differential signal.
xffp  OUTP  VCMFB  cap_cmim  w=25.8u  l=25.8u
xffn  OUTN  VCMFB  cap_cmim  w=25.8u  l=25.8u

.ends trefa_cmfb
