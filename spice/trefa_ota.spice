* ----------------------------------------------------------------------------
* trefa_ota.spice   Self-cascode OTA core and its VCMFB diode
* ----------------------------------------------------------------------------

.subckt trefa_ota GP GN OUTP OUTN VCMFB IBP VDD VSS

* ============================================================================
* Tail
* ============================================================================
* Ten copies of the 20 nA bias master, as one composite of the same L.
xtail_b  tail_m  IBP  VDD     VDD  sg13_lv_pmos  w=20u  l=10u  ng=2  as=3.6p  ad=3.6p  ps=22u  pd=22u
xtail_t  tail    IBP  tail_m  VDD  sg13_lv_pmos  w=20u  l=1u   ng=2  as=3.6p  ad=3.6p  ps=22u  pd=22u

* ============================================================================
* Input pair, hv composites
* ============================================================================
* Thick oxide keeps the gate current below the femtoamps that the
* pseudo-resistors can carry. W/L of 20 holds VSG near 0.65 V at slow_cold,
* and 320 um2 of bottom gate sets the flicker floor. The top device is twice
* as short, so the bottom one runs in triode.
xinp_b  inp_m  GP  tail   tail  sg13_hv_pmos  w=80u  l=4u  ng=8  as=14p  ad=14p  ps=88u  pd=88u
xinp_t  OUTN   GP  inp_m  tail  sg13_hv_pmos  w=80u  l=2u  ng=8  as=14p  ad=14p  ps=88u  pd=88u
xinn_b  inn_m  GN  tail   tail  sg13_hv_pmos  w=80u  l=4u  ng=8  as=14p  ad=14p  ps=88u  pd=88u
xinn_t  OUTP   GN  inn_m  tail  sg13_hv_pmos  w=80u  l=2u  ng=8  as=14p  ad=14p  ps=88u  pd=88u

* ============================================================================
* Loads, NMOS composites on VCMFB
* ============================================================================
* Thick-oxide devices, because the thin-oxide NMOS reaches a gm/gds of only
* 30 to 60 in weak inversion. A 4 um top at 16 times the bottom W/L gives each
* load about 1.7 GOhm at 0.27 V (slow_cold), and 256 um2 of bottom gate keeps
* its flicker near that of the input pair. Five times the VCMFB diode: 100 nA.
xldp_b  ldp_m  VCMFB  VSS    VSS  sg13_hv_nmos  w=8u   l=32u  ng=2  as=1.4p  ad=1.4p  ps=10u  pd=10u
xldp_t  OUTN   VCMFB  ldp_m  VSS  sg13_hv_nmos  w=16u  l=4u   ng=2  as=2.7p  ad=2.7p  ps=18u  pd=18u
xldn_b  ldn_m  VCMFB  VSS    VSS  sg13_hv_nmos  w=8u   l=32u  ng=2  as=1.4p  ad=1.4p  ps=10u  pd=10u
xldn_t  OUTP   VCMFB  ldn_m  VSS  sg13_hv_nmos  w=16u  l=4u   ng=2  as=2.7p  ad=2.7p  ps=18u  pd=18u

* ============================================================================
* Load diode, VCMFB
* ============================================================================
* The CMFB pair drains feed this diode through the VCMFB pin, which leaves a
* current-driven break point for the common-mode loop. A fifth of each load.
xdio_b  dio_m  VCMFB  VSS    VSS  sg13_hv_nmos  w=1.6u  l=32u  as=0.55p  ad=0.55p  ps=3.9u  pd=3.9u
xdio_t  VCMFB  VCMFB  dio_m  VSS  sg13_hv_nmos  w=3.2u  l=4u   as=1.1p   ad=1.1p   ps=7.1u  pd=7.1u

* ============================================================================
* Band-limiting capacitors
* ============================================================================
* Three 1.9 pF units a side, with the 1 pF ADC load and the 1 pF CMFB
* feedforward capacitor, set the upper corner. The upper corner follows the
* reference current, so the units are sized to centre its spread from 15 nA
* at the ff, 1.08 V, 70 C crossing to 25 nA at ss, 1.32 V, 0 C in the 200 to
* 600 Hz window. 38 um units left it at 192 Hz at the low end.
xclp1  OUTP  VSS  cap_cmim  w=35.5u  l=35.5u
xclp2  OUTP  VSS  cap_cmim  w=35.5u  l=35.5u
xclp3  OUTP  VSS  cap_cmim  w=35.5u  l=35.5u
xcln1  OUTN  VSS  cap_cmim  w=35.5u  l=35.5u
xcln2  OUTN  VSS  cap_cmim  w=35.5u  l=35.5u
xcln3  OUTN  VSS  cap_cmim  w=35.5u  l=35.5u

.ends trefa_ota
