* ----------------------------------------------------------------------------
* trefa_irefdist.spice   Reference current distributor for the array
* ----------------------------------------------------------------------------

.subckt trefa_irefdist IREF IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IBM VDD VSS

* ============================================================================
* Reference diode and PMOS master
* ============================================================================
* hv NMOS composites, because the sink's drain sits 0.7 V above the diode
* and a thin-oxide composite of trefa_bias's form passes 13% more current
* there. The PMOS devices are written as 1 um fingers so that the legs can
* be drawn in common centroid.
xref_b  ref_m  IREF  VSS    VSS  sg13_hv_nmos  w=8u   l=32u  ng=4  as=2.7p  ad=2.7p  ps=17u  pd=17u
xref_t  IREF   IREF  ref_m  VSS  sg13_hv_nmos  w=16u  l=4u   ng=4  as=2.7p  ad=2.7p  ps=21u  pd=21u
xsk_b   sk_m   IREF  VSS    VSS  sg13_hv_nmos  w=8u   l=32u  ng=4  as=2.7p  ad=2.7p  ps=17u  pd=17u
xsk_t   pg     IREF  sk_m   VSS  sg13_hv_nmos  w=16u  l=4u   ng=4  as=2.7p  ad=2.7p  ps=21u  pd=21u

* Composite legs keep their current within a fraction of a percent while the
* load moves from a channel's IREF diode to the buffer's IBM diode.
xpm_b   pm_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xpm_t   pg     pg    pm_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u

* ============================================================================
* Output legs
* ============================================================================
xl0_b   l0_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl0_t   IREF0  pg    l0_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl1_b   l1_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl1_t   IREF1  pg    l1_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl2_b   l2_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl2_t   IREF2  pg    l2_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl3_b   l3_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl3_t   IREF3  pg    l3_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl4_b   l4_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl4_t   IREF4  pg    l4_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl5_b   l5_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl5_t   IREF5  pg    l5_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl6_b   l6_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl6_t   IREF6  pg    l6_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl7_b   l7_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl7_t   IREF7  pg    l7_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl8_b   l8_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl8_t   IREF8  pg    l8_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl9_b   l9_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xl9_t   IREF9  pg    l9_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u

xlm_b   lm_m   pg    VDD    VDD  sg13_lv_pmos  w=4u  l=16u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xlm_t   IBM    pg    lm_m   VDD  sg13_lv_pmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u

.ends trefa_irefdist
