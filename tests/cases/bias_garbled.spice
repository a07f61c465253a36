* ----------------------------------------------------------------------------
* bias_garbled.spice   Bias netlist with a width that can't be read
* ----------------------------------------------------------------------------

.subckt trefa_bias IREF IBP VDD VSS
xsp_b  sp_m  IREF  VSS   VSS  sg13_lv_nmos  w=3uu  l=20u  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xsp_t  IBP   IREF  sp_m  VSS  sg13_lv_nmos  w=3u   l=2u   as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
.ends trefa_bias
