* ----------------------------------------------------------------------------
* muxbuf_fixture.spice   Buffer with its bias, channel outputs and loads
* ----------------------------------------------------------------------------
* The including deck sets vdd, the levels lp0 to lp9 and ln0 to ln9 (volts
* from the channels' VCM) and drives s0 to s9.

.include "../spice/trefa_bias.spice"
.include "../spice/trefa_irefdist.spice"
.include "../spice/trefa_muxbuf.spice"

* ============================================================================
* Reference and bias
* ============================================================================
* Every channel's bias loads its own leg. xb0 gives the VCM that the channel
* outputs sit around at this corner.
iref   vdd   iref   20n
xdist  iref  iref0  iref1  iref2  iref3  iref4  iref5  iref6  iref7  iref8  iref9
+      ibm   vdd    0      trefa_irefdist
xb0    iref0  ibp0  ibpc0  vcm    irep0  vdd  0  trefa_bias
xb1    iref1  ibp1  ibpc1  vcm1   irep1  vdd  0  trefa_bias
xb2    iref2  ibp2  ibpc2  vcm2   irep2  vdd  0  trefa_bias
xb3    iref3  ibp3  ibpc3  vcm3   irep3  vdd  0  trefa_bias
xb4    iref4  ibp4  ibpc4  vcm4   irep4  vdd  0  trefa_bias
xb5    iref5  ibp5  ibpc5  vcm5   irep5  vdd  0  trefa_bias
xb6    iref6  ibp6  ibpc6  vcm6   irep6  vdd  0  trefa_bias
xb7    iref7  ibp7  ibpc7  vcm7   irep7  vdd  0  trefa_bias
xb8    iref8  ibp8  ibpc8  vcm8   irep8  vdd  0  trefa_bias
xb9    iref9  ibp9  ibpc9  vcm9   irep9  vdd  0  trefa_bias

* ============================================================================
* Channel outputs
* ============================================================================
* Each output is the channel's 8.6 pF node held through the closed-loop
* output resistance of its OTA, 50 MOhm, which with 8.6 pF gives the
* channel's upper corner.
bp0    holdp0  0  v=v(vcm)+{lp0}
rp0    holdp0  p0  50meg
cp0    p0     0  8.6p
bn0    holdn0  0  v=v(vcm)+{ln0}
rn0    holdn0  n0  50meg
cn0    n0     0  8.6p
bp1    holdp1  0  v=v(vcm)+{lp1}
rp1    holdp1  p1  50meg
cp1    p1     0  8.6p
bn1    holdn1  0  v=v(vcm)+{ln1}
rn1    holdn1  n1  50meg
cn1    n1     0  8.6p
bp2    holdp2  0  v=v(vcm)+{lp2}
rp2    holdp2  p2  50meg
cp2    p2     0  8.6p
bn2    holdn2  0  v=v(vcm)+{ln2}
rn2    holdn2  n2  50meg
cn2    n2     0  8.6p
bp3    holdp3  0  v=v(vcm)+{lp3}
rp3    holdp3  p3  50meg
cp3    p3     0  8.6p
bn3    holdn3  0  v=v(vcm)+{ln3}
rn3    holdn3  n3  50meg
cn3    n3     0  8.6p
bp4    holdp4  0  v=v(vcm)+{lp4}
rp4    holdp4  p4  50meg
cp4    p4     0  8.6p
bn4    holdn4  0  v=v(vcm)+{ln4}
rn4    holdn4  n4  50meg
cn4    n4     0  8.6p
bp5    holdp5  0  v=v(vcm)+{lp5}
rp5    holdp5  p5  50meg
cp5    p5     0  8.6p
bn5    holdn5  0  v=v(vcm)+{ln5}
rn5    holdn5  n5  50meg
cn5    n5     0  8.6p
bp6    holdp6  0  v=v(vcm)+{lp6}
rp6    holdp6  p6  50meg
cp6    p6     0  8.6p
bn6    holdn6  0  v=v(vcm)+{ln6}
rn6    holdn6  n6  50meg
cn6    n6     0  8.6p
bp7    holdp7  0  v=v(vcm)+{lp7}
rp7    holdp7  p7  50meg
cp7    p7     0  8.6p
bn7    holdn7  0  v=v(vcm)+{ln7}
rn7    holdn7  n7  50meg
cn7    n7     0  8.6p
bp8    holdp8  0  v=v(vcm)+{lp8}
rp8    holdp8  p8  50meg
cp8    p8     0  8.6p
bn8    holdn8  0  v=v(vcm)+{ln8}
rn8    holdn8  n8  50meg
cn8    n8     0  8.6p
bp9    holdp9  0  v=v(vcm)+{lp9}
rp9    holdp9  p9  50meg
cp9    p9     0  8.6p
bn9    holdn9  0  v=v(vcm)+{ln9}
rn9    holdn9  n9  50meg
cn9    n9     0  8.6p

* ============================================================================
* Selects, buffer and ADC load
* ============================================================================
* Each select comes through 10 kOhm with the 10 fF wire of the array.
rs0    s0    sel0  10k
cs0    sel0  0      10f
rs1    s1    sel1  10k
cs1    sel1  0      10f
rs2    s2    sel2  10k
cs2    sel2  0      10f
rs3    s3    sel3  10k
cs3    sel3  0      10f
rs4    s4    sel4  10k
cs4    sel4  0      10f
rs5    s5    sel5  10k
cs5    sel5  0      10f
rs6    s6    sel6  10k
cs6    sel6  0      10f
rs7    s7    sel7  10k
cs7    sel7  0      10f
rs8    s8    sel8  10k
cs8    sel8  0      10f
rs9    s9    sel9  10k
cs9    sel9  0      10f

xbuf   p0  n0  p1  n1  p2  n2  p3  n3  p4  n4  p5  n5  p6  n6  p7  n7  p8  n8  p9  n9
+      sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8  sel9
+      aoutp  aoutn  ibm  vddbuf  0  trefa_muxbuf
vbuf   vdd    vddbuf  0
cadcp  aoutp  0  1p
cadcn  aoutn  0  1p
