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
* 7.6 by 3.4 um, one pseudo-resistor pair and its enclosure
xwp    OUTN  OUTN  VSS   isolbox  w=7.6u   l=3.4u
xwn    OUTP  OUTP  VSS   isolbox  w=7.6u   l=3.4u

* 19.4 by 7.6 um, the replica's 20 fingers in one row
xwr    VCM   VCM   VSS   isolbox  w=19.4u  l=7.6u

.ends trefa_channel
