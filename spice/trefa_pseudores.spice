* ----------------------------------------------------------------------------
* trefa_pseudores.spice   Pseudo-resistors with replica gate bias
* ----------------------------------------------------------------------------

.subckt trefa_pseudores GP GN OUTP OUTN VCM IREP HPSEL0 HPSEL1 SETTLE VDD VSS

* ============================================================================
* Pseudo-resistors
* ============================================================================
* Thick-oxide devices, because lv gate tunnelling at fast_hot is several
* times the 30 fA allowed at GP and GN. Each pair shares one well, tied to
* its output-side terminal, because the well leaks hundreds of femtoamps to
* the substrate at 70 C and only the OTA output can supply that. The devices
* are 6.4 um wide, so that code 11 needs no more VSG than VCM leaves at
* slow_cold. Wider ones would lose code 00 at fast_hot, where each device
* keeps a floor of about 70 fS per um of width however high its gate goes.
xrp1  GP     vgpr    midp   OUTN  sg13_hv_pmos  w=6.4u   l=0.5u          as=2.176p   ad=2.176p   ps=13.48u   pd=13.48u
xrp2  OUTN   vgpr    midp   OUTN  sg13_hv_pmos  w=6.4u   l=0.5u          as=2.176p   ad=2.176p   ps=13.48u   pd=13.48u
xrn1  GN     vgpr    midn   OUTP  sg13_hv_pmos  w=6.4u   l=0.5u          as=2.176p   ad=2.176p   ps=13.48u   pd=13.48u
xrn2  OUTP   vgpr    midn   OUTP  sg13_hv_pmos  w=6.4u   l=0.5u          as=2.176p   ad=2.176p   ps=13.48u   pd=13.48u

* ============================================================================
* Replica current
* ============================================================================
* Input diode for IREP, 312 pA per unit device
xmp0  IREP   IREP    VDD    VDD   sg13_hv_pmos  w=8u     l=4u            as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
xmp1  nbias  IREP    VDD    VDD   sg13_hv_pmos  w=0.5u   l=4u            as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* NMOS units of 19.5 pA
xmn0  nbias  nbias   VSS    VSS   sg13_hv_nmos  w=8u     l=4u            as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u

* Code legs of 1, 3, 15 and 45 units give 1, 4, 16 and 64
xmc0  pcode  nbias   VSS    VSS   sg13_hv_nmos  w=0.5u   l=4u            as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xmc1  leg1   nbias   VSS    VSS   sg13_hv_nmos  w=1.5u   l=4u            as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u
xms1  pcode  HPSEL0  leg1   VSS   sg13_hv_nmos  w=0.5u   l=0.5u          as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xmc2  leg2   nbias   VSS    VSS   sg13_hv_nmos  w=7.5u   l=4u            as=2.55p    ad=2.55p    ps=15.68u   pd=15.68u
xms2  pcode  HPSEL1  leg2   VSS   sg13_hv_nmos  w=0.5u   l=0.5u          as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xmc3  leg3   nbias   VSS    VSS   sg13_hv_nmos  w=22.5u  l=4u            as=7.65p    ad=7.65p    ps=45.68u   pd=45.68u
xms3  leg3b  HPSEL1  leg3   VSS   sg13_hv_nmos  w=0.5u   l=0.5u          as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xms4  pcode  HPSEL0  leg3b  VSS   sg13_hv_nmos  w=0.5u   l=0.5u          as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* Divide by 64 into the replica source
xmp2  pcode  pcode   VDD    VDD   sg13_hv_pmos  w=32u    l=4u    ng=4    as=9.12p    ad=9.12p    ps=50.28u   pd=50.28u
xmp3  vsrc   pcode   VDD    VDD   sg13_hv_pmos  w=0.5u   l=4u            as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* ============================================================================
* Replica and gate loop
* ============================================================================
* Replica of one pseudo-resistor device, 20 fingers of the same width
* The drain goes straight to VSS, so the replica is saturated at every code
* and corner, and its DIBL lowers every code's corner by the same factor. A
* self-cascode partner is not used, because its large junctions leaked
* picoamps into the replica drain at 70 C.
* The well sits on VCM, which vsrc follows, because on vsrc its leakage
* would take the replica current. VCM supplies it from its 10 nA sink.
xmr   VSS    vgpr    vsrc   VCM   sg13_hv_pmos  w=128u   l=0.5u  ng=20   as=26.752p  ad=26.752p  ps=149.16u  pd=149.16u

* Amplifier holds vsrc at VCM through vgpr
* The long, narrow pair sets the tail high enough for vgpr to reach the
* 0.92 V that code 00 needs at fast_hot.
* The pair's well on tail, 39.0 by 2.24 um as drawn, leaks about 1 pA to the
* substrate at 70 C, 0.3% of the tail current, so no junction estimate is
* placed on it.
xmt   tail   IREP    VDD    VDD   sg13_hv_pmos  w=0.5u   l=4u            as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xma   amir   VCM     tail   tail  sg13_hv_pmos  w=0.5u   l=16u           as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xmb   vgpr   vsrc    tail   tail  sg13_hv_pmos  w=0.5u   l=16u           as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xml1  amir   amir    VSS    VSS   sg13_hv_nmos  w=2u     l=4u            as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
xml2  vgpr   amir    VSS    VSS   sg13_hv_nmos  w=2u     l=4u            as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* ============================================================================
* Power-on fast settle
* ============================================================================
* Supply detector
* The trip follows the hv thresholds (0.81 V at tt, 1.0 V at slow_cold), so the
* timer is held until the VCM stack can regulate.
xmd1  det    det     VDD    VDD   sg13_hv_pmos  w=0.5u   l=8u            as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xmd3  det    nbias   VSS    VSS   sg13_hv_nmos  w=0.5u   l=4u            as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* Timer reset while the supply is low
xmq1  rst    IREP    VDD    VDD   sg13_hv_pmos  w=0.5u   l=12u           as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xmq2  rst    det     VSS    VSS   sg13_hv_nmos  w=1u     l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmq3  tmr    rst     VSS    VSS   sg13_hv_nmos  w=1u     l=1u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* Timer capacitor, charged with about 50 pA
xmq4  tmr    IREP    VDD    VDD   sg13_hv_pmos  w=0.5u   l=24u           as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xct   tmr  VSS  cap_cmim  w=40u  l=40u

* Timer reset while the supply still rises
* The displacement current of xcr1 and xcr2 beyond one 19.5 pA unit flows in
* the diode xrd, and xrm mirrors it four times onto the timer. A 100 ms ramp
* (13 V/s at 1.32 V) so holds the timer until the supply, and with it VCM,
* has stopped moving. A 0.2 s ramp at fast_hot does not, and the detector
* alone then lets the timer go near 0.5 V.
xcr1  VDD  rise  cap_cmim  w=40u  l=40u
xcr2  VDD  rise  cap_cmim  w=40u  l=40u
xrd   rise   rise    VSS    VSS   sg13_hv_nmos  w=1u     l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xrs   rise   nbias   VSS    VSS   sg13_hv_nmos  w=0.5u   l=4u            as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xrm   tmr    rise    VSS    VSS   sg13_hv_nmos  w=4u     l=4u            as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u

* Pull vgpr low until the timer trips
* Every low-current device is thick oxide, because lv NMOS leaks nanoamps at
* fast_hot with its gate at zero.
xmq5  fast   IREP    VDD    VDD   sg13_hv_pmos  w=0.5u   l=12u           as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xmq6  fast   tmr     hold   VSS   sg13_hv_nmos  w=1u     l=1u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmq7  vgpr   fast    VSS    VSS   sg13_hv_nmos  w=2u     l=0.5u          as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* Settle on demand
* SETTLE high opens the timer's pull-down and lifts fast, which does what
* the power-on settle does. No device draws current while SETTLE sits at a
* rail.
xsi_p settleb SETTLE VDD    VDD   sg13_hv_pmos  w=0.5u   l=0.5u          as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xsi_n settleb SETTLE VSS    VSS   sg13_hv_nmos  w=0.5u   l=0.5u          as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xse_p fast   settleb VDD    VDD   sg13_hv_pmos  w=1u     l=0.5u          as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xse_n hold   settleb VSS    VSS   sg13_hv_nmos  w=1u     l=0.5u          as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* Settle switches across the pseudo-resistors
* A pseudo-resistor with its gate at VSS still gives about 1 GOhm, a 40 ms
* time constant on Cin. These switches take GP and GN to the outputs within
* microseconds. Off, their gates sit at VSS, below both terminals.
xsp   GP     fast    OUTN   VSS   sg13_hv_nmos  w=1u     l=0.5u          as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xsn   GN     fast    OUTP   VSS   sg13_hv_nmos  w=1u     l=0.5u          as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

.ends trefa_pseudores
