* ----------------------------------------------------------------------------
* pseudores_small.spice   Known devices for the layout's netlist reader
* ----------------------------------------------------------------------------
* Every size is a known answer of tests/test_layout_pseudores.py.

.subckt other_cell A B
xskip  A  B  A  B  sg13_hv_nmos  w=9u  l=9u
.ends other_cell

.subckt trefa_pseudores GP GN OUTP OUTN VCM IREP HPSEL0 HPSEL1 SETTLE VDD VSS

* Pseudo-resistor device
xrp1  GP     vgpr    midp   OUTN  sg13_hv_pmos  w=6.4u   l=0.5u          as=2.176p   ad=2.176p   ps=13.48u   pd=13.48u

* Folded mirror, continued on a second line
xmp2  pcode  pcode   VDD    VDD   sg13_hv_pmos  w=32u    l=4u    ng=4
+ as=9.12p    ad=9.12p    ps=50.28u   pd=50.28u

* Switch in metres, and a MIM
xsn   GN     fast    OUTP   VSS   sg13_hv_nmos  w=1e-6   l=500n          as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xct   tmr    VSS     cap_cmim  w=40u  l=40u

.ends trefa_pseudores
