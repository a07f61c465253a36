* ----------------------------------------------------------------------------
* model_cells.spice   Linear stand-ins for the model bench's block decks
* ----------------------------------------------------------------------------
* Every value is a known answer of tests/test_model_bench.py.

.subckt trefa_ota GP GN OUTP OUTN VCMFB IBP VDD VSS

* Transconductance, 2 uS per side
gon    OUTN   VSS   GP     GN    1u
gop    OUTP   VSS   GN     GP    1u

* Output, 1 GOhm and 9 pF a side, 50 fF across
vref   ref    VSS   0.45
ron    OUTN   ref   1G
rop    OUTP   ref   1G
con    OUTN   VSS   9p
cop    OUTP   VSS   9p
coo    OUTP   OUTN  50f

* Input capacitances
cfbp   GP     OUTN  8f
cfbn   GN     OUTP  8f
cxp    GP     OUTP  0.5f
cxn    GN     OUTN  0.5f
cgp    GP     VSS   600f
cgn    GN     VSS   600f
cgg    GP     GN    100f

* Flicker noise into OUTN, from two matched diodes so that no DC flows
vfl    fls    VSS   1.2
dfl1   fls    fl1   dflicker
rfl1   fl1    VSS   1Meg
dfl2   fls    fl2   dflicker
rfl2   fl2    VSS   1Meg
gfl    OUTN   VSS   fl1    fl2   1n
.model dflicker d (kf=1e-10 af=1)

* Supply, 200 nA at 1.2 V
rsup   VDD    VSS   6Meg
rcm    VCMFB  VSS   1G
rib    IBP    VSS   1G
.ends trefa_ota

.subckt trefa_cmfb OUTP OUTN VCM VCMFB IBPC VDD VSS
* Supply, 40 nA at 1.2 V
rsup   VDD    VSS   30Meg
.ends trefa_cmfb

.subckt trefa_caps INP INN GP GN OUTP OUTN
cinp   INP    GP    40p
cinn   INN    GN    40p
cfp    OUTN   GP    400f
cfn    OUTP   GN    400f
.ends trefa_caps

.subckt trefa_pseudores GP GN OUTP OUTN VCM IREP HPSEL0 HPSEL1 SETTLE VDD VSS
rprp   GP     OUTN  2T
rprn   GN     OUTP  2T
cprp   GP     OUTN  2f
cprn   GN     OUTP  2f
cpgp   GP     VSS   3f
cpgn   GN     VSS   3f
rhs0   HPSEL0 VSS   1G
rhs1   HPSEL1 VSS   1G
rset   SETTLE VSS   1G
rirep  IREP   VSS   1G
* Supply, 5 nA at 1.2 V
rsup   VDD    VSS   240Meg
.ends trefa_pseudores

.subckt trefa_bias IREF IBP IBPC VCM IREP VDD VSS
riref  IREF   VSS   10Meg
ribp   IBP    VSS   1G
ribpc  IBPC   VSS   1G
vvcm   VCM    VSS   0.45
rirep  IREP   VSS   1G
* Supply, 50 nA at 1.2 V
rsup   VDD    VSS   24Meg
.ends trefa_bias

* Well junction of the channel's top level, an open
.subckt isolbox ISOSUB NWELL BN w=1u l=1u
rleak  NWELL  BN    1e18
.ends isolbox
