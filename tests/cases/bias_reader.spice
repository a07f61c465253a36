* ----------------------------------------------------------------------------
* bias_reader.spice   Small netlist for the bias layout reader
* ----------------------------------------------------------------------------

.subckt other A B
xo  A  B  B  B  sg13_lv_nmos  w=9u  l=9u
.ends other

.subckt trefa_bias IREF IBP VDD VSS
* Sink, one line continued
xsp_b  sp_m  IREF  VSS   VSS  sg13_lv_nmos  w=3u  l=20u
+ as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xsp_t  IBP   IREF  sp_m  VSS  sg13_lv_nmos  w=3u  l=2u   as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u

* Master, two fingers and sizes in metres
xmp    IBP   IBP   VDD   VDD  sg13_hv_pmos  w=2.4e-6  l=500n  ng=2  as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u
.ends trefa_bias
