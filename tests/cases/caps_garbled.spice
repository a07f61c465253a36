* ----------------------------------------------------------------------------
* caps_garbled.spice   A unit line that lost its second node
* ----------------------------------------------------------------------------

.subckt trefa_caps INP INN GP GN OUTP OUTN

xcfp001  OUTN  GP  cap_cmim  w=10u  l=10u
xcfn001  OUTP  GN  cap_cmim  w=10u  l=10u
xcip001  INP   cap_cmim  w=10u  l=10u
xcin001  INN   GN  cap_cmim  w=10u  l=10u

.ends trefa_caps
