..
   ----------------------------------------------------------------------------
   failures.rst   Design failures met and how each was fixed
   ----------------------------------------------------------------------------

==================
TREFA design notes
==================

Each entry gives a failure met while the channel was designed, its cause and
its fix. Figures are from schematic runs at the corner named.

1. Open-loop gain of 37 dB with thin-oxide NMOS loads
=====================================================

The first cut used sg13_lv_nmos composite loads (8/8 um under 8/1 um). The
closed-loop gain at tt was 32.8 dB against 38.5 dB. The thin-oxide NMOS
reaches a gm/gds of only 31 at L = 1 um and 63 at L = 16 um in weak inversion
at 100 nA, so the loads gave about 28 MOhm and the OTA about 37 dB. The loads
and the CMFB diode became sg13_hv_nmos composites (8/32 um under 16/4 um),
which give 1.7 GOhm at 0.27 V, and the gain rose to 39.5 dB.

2. Short top device in the input composite
==========================================

With a 0.5 um top device the hv input composite gave under 1 GOhm. The top
device was lengthened to twice the bottom W/L ratio (now 80/2 um over
80/4 um).

3. Input common mode too low at slow_cold
=========================================

An hv input composite of W/L 1.6 needed a VSG of 0.76 V at ss and 0 C, which
left VCM at 0.13 V, below the NMOS loads' headroom. The bottom device was
made W/L 20, which brings VSG to 0.64 V and VCM to 0.26 V.

4. DC error at GP from the MIM series resistors
===============================================

With the MIM units' PLUS plates on GP, the operating point put GP 0.32 V away
from OUTN across a 1.5 TOhm pseudo-resistor, as if 215 fA flowed. No current
flows: the kit's 55 mOhm resistor in series with PLUS, repeated 200 times on
a node held only by teraohms, cancels out of the matrix with a rounding error
larger than the node's own conductance (KLU and Sparse gave different wrong
answers). Every unit now has its MINUS plate on GP or GN, and GP sits within
0.01 mV of OUTN.

5. CMFB pair out of headroom at slow_cold
=========================================

A thin-oxide PMOS sensing pair sat 0.7 V above ground at slow_cold, exactly
where the hv VCMFB diode needs its gate, so the VCM-side devices had no drain
voltage left and the output common mode sat 100 mV above VCM. The pairs are
now hv composites at the input pair's current density, so their sources sit
at the OTA tail level and leave 0.2 V across each VCM-side device.

6. Flicker noise near the limit
===============================

With 80 um2 of bottom gate in each input composite the input-referred noise
was 6.1 uVrms at tt, mostly hv PMOS flicker. The input devices were made four
times larger in area at the same W/L, which gave 4.0 uVrms at tt.

7. Common-mode loop not breakable inside the OTA
================================================

With the CMFB instance inside trefa_ota, no deck could open the common-mode
loop at the CMFB output, which the loop bench needs. The CMFB is now
instantiated by trefa_channel beside the OTA, the VCMFB diode moved into
trefa_ota, and VCMFB became a port of both.

8. Common-mode phase margin of 51 degrees
=========================================

The loop bench gave 51 degrees at tt and 50 degrees at fast_hot, set by the
pole at VCMFB (diode against the load gates). A 1 pF feedforward capacitor
from each output to VCMFB raised it to 68 degrees at tt at no cost in
current. The band-limiting capacitors were reduced by the same amount.
