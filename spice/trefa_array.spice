* ----------------------------------------------------------------------------
* trefa_array.spice   Ten-channel array, top level
* ----------------------------------------------------------------------------

.subckt trefa_array IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 REF AOUTP AOUTN
+ CLK RST_N HPSEL0 HPSEL1 SETTLE CH0 CH1 CH2 CH3 SAMPLE IREF VDD VSS

* ============================================================================
* Channels
* ============================================================================
* Every INN is on the shared reference electrode.
xch0  IN0  REF  OUTP0  OUTN0  HPSEL0  HPSEL1  SETTLE  IREF0  VDD  VSS  trefa_channel
xch1  IN1  REF  OUTP1  OUTN1  HPSEL0  HPSEL1  SETTLE  IREF1  VDD  VSS  trefa_channel
xch2  IN2  REF  OUTP2  OUTN2  HPSEL0  HPSEL1  SETTLE  IREF2  VDD  VSS  trefa_channel
xch3  IN3  REF  OUTP3  OUTN3  HPSEL0  HPSEL1  SETTLE  IREF3  VDD  VSS  trefa_channel
xch4  IN4  REF  OUTP4  OUTN4  HPSEL0  HPSEL1  SETTLE  IREF4  VDD  VSS  trefa_channel
xch5  IN5  REF  OUTP5  OUTN5  HPSEL0  HPSEL1  SETTLE  IREF5  VDD  VSS  trefa_channel
xch6  IN6  REF  OUTP6  OUTN6  HPSEL0  HPSEL1  SETTLE  IREF6  VDD  VSS  trefa_channel
xch7  IN7  REF  OUTP7  OUTN7  HPSEL0  HPSEL1  SETTLE  IREF7  VDD  VSS  trefa_channel
xch8  IN8  REF  OUTP8  OUTN8  HPSEL0  HPSEL1  SETTLE  IREF8  VDD  VSS  trefa_channel
xch9  IN9  REF  OUTP9  OUTN9  HPSEL0  HPSEL1  SETTLE  IREF9  VDD  VSS  trefa_channel

* ============================================================================
* Reference distributor, ADC driver and scan controller
* ============================================================================
xdist  IREF  IREF0  IREF1  IREF2  IREF3  IREF4  IREF5  IREF6  IREF7  IREF8  IREF9
+      IBM  VDD  VSS  trefa_irefdist

xbuf   OUTP0  OUTN0  OUTP1  OUTN1  OUTP2  OUTN2  OUTP3  OUTN3  OUTP4  OUTN4
+      OUTP5  OUTN5  OUTP6  OUTN6  OUTP7  OUTN7  OUTP8  OUTN8  OUTP9  OUTN9
+      SEL0  SEL1  SEL2  SEL3  SEL4  SEL5  SEL6  SEL7  SEL8  SEL9
+      AOUTP  AOUTN  IBM  VDD  VSS  trefa_muxbuf

xscan  CLK  RST_N  SEL0  SEL1  SEL2  SEL3  SEL4  SEL5  SEL6  SEL7  SEL8  SEL9
+      CH0  CH1  CH2  CH3  SAMPLE  VDD  VSS  trefa_scan

* ============================================================================
* Long wires
* ============================================================================
* Estimated at 0.1 fF per um to the substrate from the floorplan in the
* README: the ten channel macros (545 by 345 um) stacked in one column, the
* buffer beside the column's middle, the distributor and the controller
* beside the buffer. Coupling between neighbouring wires is not estimated.
* REF, HPSEL0, HPSEL1 and SETTLE run the height of the column.
cw_ref     REF     VSS  350f
cw_hpsel0  HPSEL0  VSS  350f
cw_hpsel1  HPSEL1  VSS  350f
cw_settle  SETTLE  VSS  350f

* Channel outputs to the buffer, 50 um across plus the distance along the
* column from the channel's output edge to the buffer
cw_outp0  OUTP0  VSS  160f
cw_outn0  OUTN0  VSS  160f
cw_outp1  OUTP1  VSS  126f
cw_outn1  OUTN1  VSS  126f
cw_outp2  OUTP2  VSS  91f
cw_outn2  OUTN2  VSS  91f
cw_outp3  OUTP3  VSS  57f
cw_outn3  OUTN3  VSS  57f
cw_outp4  OUTP4  VSS  22f
cw_outn4  OUTN4  VSS  22f
cw_outp5  OUTP5  VSS  22f
cw_outn5  OUTN5  VSS  22f
cw_outp6  OUTP6  VSS  57f
cw_outn6  OUTN6  VSS  57f
cw_outp7  OUTP7  VSS  91f
cw_outn7  OUTN7  VSS  91f
cw_outp8  OUTP8  VSS  126f
cw_outn8  OUTN8  VSS  126f
cw_outp9  OUTP9  VSS  160f
cw_outn9  OUTN9  VSS  160f

* Reference currents, from the distributor to each channel's bottom edge
cw_iref0  IREF0  VSS  160f
cw_iref1  IREF1  VSS  126f
cw_iref2  IREF2  VSS  91f
cw_iref3  IREF3  VSS  57f
cw_iref4  IREF4  VSS  22f
cw_iref5  IREF5  VSS  22f
cw_iref6  IREF6  VSS  57f
cw_iref7  IREF7  VSS  91f
cw_iref8  IREF8  VSS  126f
cw_iref9  IREF9  VSS  160f

* Selects, from the controller to the buffer
cw_sel0  SEL0  VSS  10f
cw_sel1  SEL1  VSS  10f
cw_sel2  SEL2  VSS  10f
cw_sel3  SEL3  VSS  10f
cw_sel4  SEL4  VSS  10f
cw_sel5  SEL5  VSS  10f
cw_sel6  SEL6  VSS  10f
cw_sel7  SEL7  VSS  10f
cw_sel8  SEL8  VSS  10f
cw_sel9  SEL9  VSS  10f

.ends trefa_array
