* ----------------------------------------------------------------------------
* caps_known.spice   Small capacitor banks for tests/test_layout_caps.py
* ----------------------------------------------------------------------------
* One Cf unit and three Cin units a side, of 10 um; the first Cin line runs
* on over a continuation and the last carries a comment.

.subckt trefa_caps INP INN GP GN OUTP OUTN

xcfp001  OUTN  GP  cap_cmim  w=10u  l=10u
xcfn001  OUTP  GN  cap_cmim  w=10u  l=10u

xcip001  INP   GP  cap_cmim
+ w=10u  l=10u
xcip002  INP   GP  cap_cmim  w=10u  l=10u
xcip003  INP   GP  cap_cmim  w=10u  l=10u
xcin001  INN   GN  cap_cmim  w=10u  l=10u
xcin002  INN   GN  cap_cmim  w=10u  l=10u
xcin003  INN   GN  cap_cmim  w=10u  l=10u  ; last unit

.ends trefa_caps
