* ----------------------------------------------------------------------------
* trefa_bias.spice   Bias mirrors, common-mode level and replica current
* ----------------------------------------------------------------------------

.subckt trefa_bias IREF IBP IBPC VCM IREP VDD VSS

* ============================================================================
* Reference diode
* ============================================================================
* NMOS composites throughout, so each leg keeps its current as its drain
* moves by hundreds of millivolts across the corners. Every composite is 20 um
* long at the W/L of its current, because the threshold mismatch of these
* sinks sets most of the spread of the OTA tail headroom. An error in IBP
* moves the tail current, the xvc replica and the CMFB balance all one way.
xref_b  ref_m  IREF  VSS    VSS  sg13_lv_nmos  w=4u  l=20u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xref_t  IREF   IREF  ref_m  VSS  sg13_lv_nmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u

* ============================================================================
* IBP, master of the OTA tail and its replica
* ============================================================================
xsp_b   sp_m   IREF  VSS   VSS  sg13_lv_nmos  w=4u  l=20u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xsp_t   IBP    IREF  sp_m  VSS  sg13_lv_nmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xmp_b   mp_m   IBP   VDD   VDD  sg13_lv_pmos  w=2u  l=8u   ng=2  as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u
xmp_t   IBP    IBP   mp_m  VDD  sg13_lv_pmos  w=2u  l=1u   ng=2  as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u

* ============================================================================
* IBPC, master of the CMFB tails
* ============================================================================
* A master of its own keeps the CMFB tails' kickback off the OTA tail gate.
xsc_b   sc_m   IREF  VSS   VSS  sg13_lv_nmos  w=4u  l=20u  ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xsc_t   IBPC   IREF  sc_m  VSS  sg13_lv_nmos  w=4u  l=2u   ng=4  as=1.4p  ad=1.4p  ps=8.7u  pd=8.7u
xmc_b   mc_m   IBPC  VDD   VDD  sg13_lv_pmos  w=2u  l=8u   ng=2  as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u
xmc_t   IBPC   IBPC  mc_m  VDD  sg13_lv_pmos  w=2u  l=1u   ng=2  as=0.7p  ad=0.7p  ps=4.7u  pd=4.7u

* ============================================================================
* Common-mode level
* ============================================================================
* VCM = VDD - (VSG(xva) - VSG(xvb)) - VSG(xvh). xva and xvb run at a current
* density ratio of 480, so the tail replica xvc, and with it the OTA tail,
* keeps about 8 UT across it. xvh is a tenth of one input composite at a
* tenth of its current. Every drop is set by its own device's current, and
* VCM feeds gates only.
* Every sink and master is written as the 1 um fingers that the layout draws
* in common centroid, because the kit's narrow-width effect skews the
* current ratios of unequal fingers by up to 25%. xva is 1.25 um wide and
* 24 um long, which puts VCM where code 11 of the pseudo-resistors keeps its
* lower-corner ratio at slow_cold. The PMOS masters are 8 um long rather
* than 10, which takes the OTA tail down by a fifth, so the tail keeps 6 UT
* in the worst of 30 mismatch samples at slow_cold (ac bench with every block
* drawn: VCM 0.271 V, tail VSD 166 mV nominal and 159 mV worst, ratio of
* codes 11 and 10 of 2.91).
xsa_b   sa_m   IREF  VSS   VSS  sg13_lv_nmos  w=2u    l=20u  ng=2  as=0.7p   ad=0.7p   ps=4.7u  pd=4.7u
xsa_t   vx     IREF  sa_m  VSS  sg13_lv_nmos  w=2u    l=2u   ng=2  as=0.7p   ad=0.7p   ps=4.7u  pd=4.7u
xva     vx     vx    VDD   VDD  sg13_lv_pmos  w=1.25u l=24u  as=0.43p  ad=0.43p  ps=3.2u  pd=3.2u

* xvb is kept at 20 um, because in the kit's lv PMOS models a single finger
* wider than about 20 um needs more VSG at the same current, not less.
xvc_b   vc_m   IBP   VDD   VDD  sg13_lv_pmos  w=2u    l=8u   ng=2  as=0.7p   ad=0.7p   ps=4.7u  pd=4.7u
xvc_t   vy     IBP   vc_m  VDD  sg13_lv_pmos  w=2u    l=1u   ng=2  as=0.7p   ad=0.7p   ps=4.7u  pd=4.7u
xvb     VSS    vx    vy    vy   sg13_lv_pmos  w=20u   l=2u   as=6.8p   ad=6.8p   ps=41u   pd=41u

xvh_b   vh_m   VCM   vy    vy   sg13_hv_pmos  w=8u    l=4u   as=2.7p   ad=2.7p   ps=17u   pd=17u
xvh_t   VCM    VCM   vh_m  vy   sg13_hv_pmos  w=8u    l=2u   as=2.7p   ad=2.7p   ps=17u   pd=17u
xsh_b   sh_m   IREF  VSS   VSS  sg13_lv_nmos  w=2u    l=20u  ng=2  as=0.7p   ad=0.7p   ps=4.7u  pd=4.7u
xsh_t   VCM    IREF  sh_m  VSS  sg13_lv_nmos  w=2u    l=2u   ng=2  as=0.7p   ad=0.7p   ps=4.7u  pd=4.7u

* ============================================================================
* Replica current for the pseudo-resistors
* ============================================================================
xsr_b   sr_m   IREF  VSS   VSS  sg13_lv_nmos  w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
xsr_t   IREP   IREF  sr_m  VSS  sg13_lv_nmos  w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u

.ends trefa_bias
