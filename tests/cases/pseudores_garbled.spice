* ----------------------------------------------------------------------------
* pseudores_garbled.spice   A device width that is no length
* ----------------------------------------------------------------------------

.subckt trefa_pseudores GP GN OUTP OUTN VCM IREP HPSEL0 HPSEL1 SETTLE VDD VSS
xrp1  GP     vgpr    midp   OUTN  sg13_hv_pmos  w=6,4u   l=0.5u
.ends trefa_pseudores
