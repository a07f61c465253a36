* ----------------------------------------------------------------------------
* trefa_channel.spice   TREFA recording channel, top level
* ----------------------------------------------------------------------------

.subckt trefa_channel INP INN OUTP OUTN HPSEL0 HPSEL1 SETTLE IREF VDD VSS

xbias  IREF  IBP   IBPC  VCM   IREP  VDD   VSS  trefa_bias
xota   GP    GN    OUTP  OUTN  VCMFB  IBP  VDD  VSS  trefa_ota
xcmfb  OUTP  OUTN  VCM   VCMFB  IBPC  VDD  VSS  trefa_cmfb
xcaps  INP   INN   GP    GN    OUTP  OUTN  trefa_caps
xpr    GP    GN    OUTP  OUTN  VCM   IREP  HPSEL0  HPSEL1  SETTLE  VDD  VSS  trefa_pseudores

.ends trefa_channel
