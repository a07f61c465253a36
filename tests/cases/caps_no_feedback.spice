* ----------------------------------------------------------------------------
* caps_no_feedback.spice   Cf bank of the GN side left empty
* ----------------------------------------------------------------------------

.subckt trefa_caps INP INN GP GN OUTP OUTN

xcfp001  OUTN  GP  cap_cmim  w=10u  l=10u
xcip001  INP   GP  cap_cmim  w=10u  l=10u
xcin001  INN   GN  cap_cmim  w=10u  l=10u

.ends trefa_caps
