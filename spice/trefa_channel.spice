* ----------------------------------------------------------------------------
* trefa_channel.spice   TREFA recording channel, top level
* ----------------------------------------------------------------------------

.subckt trefa_channel INP INN OUTP OUTN HPSEL0 HPSEL1 SETTLE IREF VDD VSS

xbias  IREF  IBP   IBPC  VCM   IREP  VDD   VSS  trefa_bias
xota   GP    GN    OUTP  OUTN  VCMFB  IBP  VDD  VSS  trefa_ota
xcmfb  OUTP  OUTN  VCM   VCMFB  IBPC  VDD  VSS  trefa_cmfb
xcaps  INP   INN   GP    GN    OUTP  OUTN  trefa_caps
xpr    GP    GN    OUTP  OUTN  VCM   IREP  HPSEL0  HPSEL1  SETTLE  VDD  VSS  trefa_pseudores

* ============================================================================
* Well junctions
* ============================================================================
* The MOS models and the drawn blocks' extraction leave out the junction of
* each n-well to the substrate. The kit's isolbox with isosub tied to the
* well leaves that junction alone, so it stands here for the pseudo-resistor
* wells, which sit on the outputs and VCM to supply their own leakage.
* 4.9 by 7.64 um, the drawn well of one pseudo-resistor pair
xwp    OUTN  OUTN  VSS   isolbox  w=4.9u   l=7.64u
xwn    OUTP  OUTP  VSS   isolbox  w=4.9u   l=7.64u

* 20.94 by 7.64 um, the drawn well of the replica's 20 fingers
xwr    VCM   VCM   VSS   isolbox  w=20.94u l=7.64u

* ============================================================================
* Wires between the blocks
* ============================================================================
* Estimated at 0.1 fF per um from the floorplan in the README, until the
* channel is assembled. GP and GN carry the least, because the OTA and the
* pseudo-resistors sit at the capacitor array's GP and GN edge.
cw_gp     GP     VSS  13f
cw_gn     GN     VSS  13f
cw_outp   OUTP   VSS  20f
cw_outn   OUTN   VSS  20f
cw_vcm    VCM    VSS  25f
cw_vcmfb  VCMFB  VSS  6f
cw_ibp    IBP    VSS  8f
cw_ibpc   IBPC   VSS  20f
cw_irep   IREP   VSS  20f

.ends trefa_channel
