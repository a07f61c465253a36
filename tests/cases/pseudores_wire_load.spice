* ----------------------------------------------------------------------------
* pseudores_wire_load.spice   An estimated wire load left in a drawn block
* ----------------------------------------------------------------------------

.subckt trefa_pseudores GP GN OUTP OUTN VCM IREP HPSEL0 HPSEL1 SETTLE VDD VSS
xrp1     GP     vgpr    midp   OUTN  sg13_hv_pmos  w=6.4u   l=0.5u
cw_vgpr  vgpr   VSS     10f
.ends trefa_pseudores
