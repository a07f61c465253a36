..
   ----------------------------------------------------------------------------
   datasheet.rst   TREFA recording channel datasheet
   ----------------------------------------------------------------------------

========================================
TREFA fully differential recording channel
========================================

1. Description
==============

TREFA is a fully differential recording channel for local field potentials in
IHP SG13G2, for battery-less implantable neural-interface chips. Each input
is coupled through a 40 pF capacitor to a self-cascode OTA, and a 400 fF
feedback capacitor with a series-PMOS pseudo-resistor closes the loop to the
opposite output. The channel gives 39.5 dB from a fraction of a hertz to
about 350 Hz for 352 nW from one 1.2 V supply. Two select pins set the lower
corner, and a third clears the input capacitors on demand.

The channel is delivered as one hard macro of 550.0 by 348.0 um
(0.19 mm2). Every figure names its run and whether it is extracted,
schematic or model. Extracted means the drawn macro ``trefa_channel``
simulated from its Magic extraction, the wires between its five blocks
included. The sign-off run is ``signoff run signoff/trefa.toml``. No figure
in this datasheet comes from silicon.

The plots of sections 4 and 8 to 10 and the tables of sections 8 to 10
come from ``make datasheet`` on the extracted macro (``signoff sim
signoff/trefa.toml BENCH --corner CORNER --samples 0``, nominal devices),
and the model's noise record of section 8 from ``make records``. Section 7
comes from ``make model``, whose block benches take each block from its
own extraction (section 12), and section 11 from the sign-off run in CI.

2. Pins
=======

The channel's pins are listed in the following table, in the port order of
the netlist and the symbol. Every signal pin sits on the macro's edge that
the table names, and VDD and VSS are the two Metal4 rings round the macro
(VSS outermost).

======  =========  ======  =========  ============================================================
Pin     Type       Edge    Layer      Function
======  =========  ======  =========  ============================================================
INP     input      left    TopMetal1  Positive electrode, AC coupled through Cin
INN     input      left    TopMetal1  Negative electrode, AC coupled through Cin
OUTP    output     right   TopMetal2  Positive output, drives up to 1 pF (ADC sampling capacitor)
OUTN    output     right   TopMetal2  Negative output, drives up to 1 pF
HPSEL0  input      bottom  Metal3     Lower-corner select, bit 0, CMOS level (0 or VDD)
HPSEL1  input      bottom  Metal3     Lower-corner select, bit 1, CMOS level (0 or VDD)
SETTLE  input      bottom  Metal3     Fast settle on demand, active high, CMOS level (0 or VDD)
IREF    input      bottom  Metal3     Reference current, 20 nA (15 to 25 nA) drawn from VDD into the pin
VDD     supply     ring    Metal4     1.08 to 1.32 V
VSS     supply     ring    Metal4     Ground and substrate
======  =========  ======  =========  ============================================================

3. Operating conditions
=======================

The channel is specified under the following conditions. Each input is driven
through a Randles electrode model (12.3 kOhm in series with 17 GOhm parallel
to 205 nF) and each output is loaded with 1 pF.

=======================  =====================  ==================================
Condition                Value                  Note
=======================  =====================  ==================================
Supply                   1.08 to 1.32 V         1.2 V typical
Supply ramp, 0 V to VDD  at most 100 ms         power-on fast settle
Temperature              0 to 70 C              27 C typical
Reference current        15 to 25 nA            from VDD into IREF, 20 nA typical
Output load              1 pF per output
HPSEL, SETTLE levels     0 or VDD               driven through 10 kOhm in benches
=======================  =====================  ==================================

The power-on fast settle needs VDD to reach its final value within 100 ms.
After a slower ramp it can let go before VCM is up, and a 0.2 s ramp at
fast_hot was seen to leave the channel without gain (extracted macro,
nominal devices, a start-up run outside the sign-off run).

The reference current may lie anywhere from 15 to 25 nA. The upper corner,
which follows it most, is judged at 15 and 25 nA at the three corners in the
sign-off run (section 4), and ``make crossings`` judges every locked row at
15, 20 and 25 nA at the four crossings (section 6). The other rows of the
sign-off run are judged at 20 nA.

The lower corner at each HPSEL code (HPSEL1 HPSEL0) is given below, from the
ac bench of the sign-off run, extracted.

=====  =======  =========  ========  ====
Code   tt       slow_cold  fast_hot  Unit
=====  =======  =========  ========  ====
00     0.174    0.182      0.409     Hz
01     0.800    0.877      0.949     Hz
10     3.67     3.99       3.32      Hz
11     14.0     11.6       11.9      Hz
=====  =======  =========  ========  ====

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, MIM +10%) and
fast_hot (ff, 1.32 V, 70 C, MIM -10%).

4. Electrical characteristics
=============================

The characteristics below come from the sign-off run, extracted, nominal
devices, with the specification's limits beside them.

=========================================  ============  ======  =========  ========  ======
Characteristic                             Limit         tt      slow_cold  fast_hot  Unit
=========================================  ============  ======  =========  ========  ======
Mid-band gain at 20 Hz                     38.5 to 40.5  39.53   39.49      39.48     dB
Upper -3 dB corner                         200 to 600    351     377        326       Hz
Upper -3 dB corner, IREF 15 nA             200 to 600    267     288        252       Hz
Upper -3 dB corner, IREF 25 nA             200 to 600    434     466        399       Hz
Lower -3 dB corner, HPSEL 00               at most 1     0.174   0.182      0.409     Hz
Input-referred noise, 1 to 200 Hz          at most 7     4.38    4.08       4.86      uVrms
10 Hz gain, tone transient                 38.5 to 40.5  39.53   39.46      39.47     dB
Differential phase margin                  at least 45   92.5    92.8       92.9      deg
Common-mode phase margin                   at least 45   71.5    71.4       71.3      deg
Settling after a supply ramp, worst start  at most 200   22      26         18        ms
Output common mode                                       0.457   0.265      0.664     V
Power                                      at most 500   352                          nW
=========================================  ============  ======  =========  ========  ======

The noise includes both electrodes. Power is judged at tt only and comes
from the mean supply current of a 50 ms transient. The settling row covers
three starts with every node at 0 V: a 100 us supply ramp with the inputs
at 0 V and at VDD, and a 100 ms ramp with the inputs at 0 V. Settling
counts from the end of the ramp.

The gain against frequency at the three corners and at the four codes is
plotted below, from ``make datasheet`` (bench ``ac_curves``, extracted).

.. image:: datasheet_gain_corners.png
.. image:: datasheet_gain_codes.png

The 1 mV, 10 Hz tone over a 20 mV, 50 Hz common-mode tone at tt is plotted
below (bench ``tone_trace``, extracted).

.. image:: datasheet_tone.png

5. Mismatch
===========

The mismatch rows run 30 fixed-seed samples at every corner (5 for the
residue), extracted, in the sign-off run. The worst sample at
each corner is given below.

=============================================  ============  ======  =========  ========  ====
Figure                                         Limit         tt      slow_cold  fast_hot  Unit
=============================================  ============  ======  =========  ========  ====
CMRR at 50 Hz                                  at least 60   86.5    86.6       86.2      dB
PSRR at 50 Hz                                  at least 50   89.8    87.4       91.4      dB
50 Hz residue below the 10 Hz output           at least 30   66.1    64.0       62.8      dB
OTA tail source-drain voltage, HPSEL 00        at least 150  176.4   151.2      213.5     mV
OTA tail source-drain voltage, HPSEL 11        at least 150  175.9   151.1      212.2     mV
=============================================  ============  ======  =========  ========  ====

The PSRR limit is a stretch goal of the specification. The tail rows are the
project's own.

At DC the pseudo-resistors close a unity-gain loop round the OTA, so the
differential output offset is the OTA's own input offset. It is taken as
v(OUTP) - v(OUTN) at the operating point, with both electrodes at 0 V and
HPSEL 00, in each of the same 30 fixed-seed samples (bench ``offset``,
``make offset``, extracted). Its mean and standard deviation at each corner
are given below.

=====================================  ==============  ==============  ==============  ====
Output offset                          tt              slow_cold       fast_hot        Unit
=====================================  ==============  ==============  ==============  ====
Mean                                   0.071           0.080           0.083           mV
Standard deviation                     0.383           0.377           0.398           mV
Least and greatest sample              -0.79, 0.94     -0.73, 0.84     -0.84, 0.90     mV
=====================================  ==============  ==============  ==============  ====

The model draws each instance's offset from these figures (section 12).

6. Crossings
============

The specification's ranges also allow four crossings of the corners:
ff_low_hot (ff, 1.08 V, 70 C, MIM +10%), ss_high_cold (ss, 1.32 V, 0 C,
MIM -10%), ss_low_hot (ss, 1.08 V, 70 C, MIM +10%) and ff_high_cold (ff,
1.32 V, 0 C, MIM -10%). ``make crossings`` runs the ac, noise, loop and
start-up benches at each, at 15, 20 and 25 nA of reference current, on the
extracted macro with nominal devices. Every locked row holds at every
crossing and every reference current, with the extremes given below.

=================================  ============  ==================  ====================================
Figure                             Limit         Range               Worst at
=================================  ============  ==================  ====================================
Mid-band gain at 20 Hz             38.5 to 40.5  39.45 to 39.53 dB   ss_low_hot, 25 nA
Upper -3 dB corner                 200 to 600    210.9 to 561.3 Hz   ff_low_hot 15 nA, ss_high_cold 25 nA
Lower -3 dB corner, HPSEL 00       at most 1     0.153 to 0.367 Hz   ff_low_hot, 25 nA
Input-referred noise, 1 to 200 Hz  at most 7     3.86 to 5.32 uVrms  ss_low_hot, 15 nA
Differential phase margin          at least 45   92.4 to 93.2 deg    ss_high_cold, 15 nA
Common-mode phase margin           at least 45   65.7 to 78.0 deg    ss_high_cold, 25 nA
Settling after a supply ramp       at most 200   11.7 to 33.7 ms     ss_low_hot, 15 nA
=================================  ============  ==================  ====================================

The settling figure covers the three starts of section 4, the 100 us and
100 ms supply ramps from 0 V. The TREFA crossings record gives every figure
of these runs.

7. Supply current by branch
===========================

The supply current of each block comes from its own bench in the model run
(``make model``, mean of a transient, every block extracted).

=================  ======  =========  ========  ====
Branch             tt      slow_cold  fast_hot  Unit
=================  ======  =========  ========  ====
Reference (IREF)   20.0    20.0       20.0      nA
trefa_bias         79.0    79.5       82.6      nA
trefa_ota          152.8   162.0      148.5     nA
trefa_cmfb         34.3    35.6       34.4      nA
trefa_pseudores    7.0     6.9        7.2       nA
Total              293.1   304.0      292.8     nA
=================  ======  =========  ========  ====

At tt the total is 351.7 nW at 1.2 V, which matches the power bench of the
sign-off run (351.7 nW, extracted).

8. Noise
========

The input-referred noise density from ``.noise`` at the three corners
(bench ``noise_density``, extracted, electrodes included) is plotted below
with the density of a 60 s noise record of the model at tt (``make
records``, model, electrodes not included). The record gives 4.24 uVrms over
1 to 200 Hz, against 4.27 uVrms from the model's own equation and 4.38 uVrms
from ``.noise`` with the electrodes.

.. image:: datasheet_noise.png

The density from ``.noise`` is given below at three frequencies.

=========  =====  =========  ========  =======
Frequency  tt     slow_cold  fast_hot  Unit
=========  =====  =========  ========  =======
1 Hz       1866   1783       2027      nV/rtHz
10 Hz      541    512        590       nV/rtHz
100 Hz     219    199        249       nV/rtHz
=========  =====  =========  ========  =======

9. Linear input range
=====================

A 10 Hz differential tone of 1 to 10 mV peak is applied at HPSEL 00 and the
third-harmonic distortion (HD3) of the differential output is measured over
whole periods after the start transient (bench ``linearity``, ``make
datasheet``, extracted). The range is set by the NMOS loads, which leave
saturation as the outputs swing down. It is narrowest at slow_cold, where
the outputs sit at 0.265 V.

==========================  ======  =========  ========  ====
Input peak                  tt      slow_cold  fast_hot  Unit
==========================  ======  =========  ========  ====
1 mV                        0.021   0.126      0.043     %
2 mV                        0.085   1.73       0.240     %
3 mV                        0.263   7.10       1.07      %
5 mV                        4.62    15.1       7.79      %
7 mV                        12.6    18.1       12.3      %
10 mV                       18.6    17.6       16.0      %
Largest input at 1% HD3     3.81    1.73       2.94      mV
==========================  ======  =========  ========  ====

The largest input is interpolated in log-log between the two amplitudes that
bracket 1%. HD2 stays below 1% at every amplitude and corner.

.. image:: datasheet_hd3.png

10. Recovery after an electrode step
====================================

A 50 mV differential step with 1 ms edges is applied to the electrodes under
the 1 mV, 10 Hz tone at HPSEL 00, and the 10 Hz gain is measured in 0.1 s
windows after the step (bench ``recovery``, 10 s runs, ``make datasheet``,
extracted). The recovery time is the end of the first window after which
every window stays within 1 dB of the gain before the step.

==============================  ======  =========  ========  ====
Figure                          tt      slow_cold  fast_hot  Unit
==============================  ======  =========  ========  ====
10 Hz gain before the step      39.54   39.47      39.48     dB
Recovery to within 1 dB         0.2     0.7        0.1       s
10 Hz gain at the end (9.4 s)   39.54   39.46      39.48     dB
==============================  ======  =========  ========  ====

The recovery is much faster than the tens of seconds that a femtoamp
pseudo-resistor current would take. Once an output swings, the
pseudo-resistor is driven hard on, and at tt v(GP) - v(GN) falls from 25 mV
to under 1 mV within 32 ms of the step's start. The remaining time is the decay of the output
offset, which is slowest at slow_cold. Steps in the other direction and at
other codes were not run.

.. image:: datasheet_recovery.png

11. Fast settle on demand
=========================

While SETTLE is high, the pseudo-resistor gates are pulled to VSS and two hv
NMOS switches join GP to OUTN and GN to OUTP, as the power-on fast settle
does after the supply ramp. When SETTLE falls, the replica loop takes the
gate bias back within about a millisecond and the switches open. A 1 ms
pulse clears an electrode step in place of the recovery of section 10.

A 50 mV differential step with 1 ms edges is applied to the electrodes under
the 1 mV, 10 Hz tone at HPSEL 00. SETTLE is driven high for 1 ms from 5 ms
after the step, through 10 kOhm with 10 us edges, and falls as the tone
crosses zero. The 10 Hz gain over one period from 50 to 150 ms after SETTLE
falls is compared with the gain before the step (bench ``settle_pulse`` in
the sign-off run, extracted).

==============================================  ======  =========  ========  ====
Figure                                          tt      slow_cold  fast_hot  Unit
==============================================  ======  =========  ========  ====
10 Hz gain before the step                      39.54   39.48      39.49     dB
10 Hz gain 50 to 150 ms after SETTLE falls      39.54   39.48      39.51     dB
Change (project's limit at most 1)              0.005   0.001      0.012     dB
Differential output offset after SETTLE         0.41    1.49       2.74      mV
==============================================  ======  =========  ========  ====

The offset left by the switches' charge as they open is a few millivolts, a
small part of the 100 mV peak that the gain row's tone needs at the output,
and it decays with the lower corner. The edges of SETTLE's use (held through
the supply ramp, held for 1 s, pulsed at HPSEL 11) are recorded in the TREFA
plan review, section 5.

12. Model
=========

``model/trefa_channel.sv`` is a real-number SystemVerilog model of the channel
for Icarus Verilog, with a fixed 10 us step. It computes the mid-band gain
(Cin/Cf_eff) / (1 + (Cin + Cf_eff + Cp)/(Cf_eff A0)), the upper corner from
the OTA's gm against its load, the lower corner at each code from the
pseudo-resistor's resistance, white and flicker noise, the output offset and
the supply current. Cf_eff is Cf plus the OTA's own capacitance from each
input to the opposite output. The ``model`` bench measures every parameter
on a bench of its own block at the corner, then compares the model's 20 Hz
gain with the transistors' (``make model``). Each block bench, and the
transistor channel that the model is compared with, takes every block from
its own extraction, joined by the schematic of the top level with no wires
between the blocks, because the block benches cannot run inside the macro.

The output offset is the one parameter that no block bench can give,
because the nominal devices have none. ``make offset`` runs the ``offset``
bench over 30 mismatch samples at each corner and records the mean and
standard deviation of section 5 in ``benches/model/offset.txt``, from which
the ``model`` bench takes its corner's pair. Each model instance draws its
own offset once from that normal distribution, seeded by its parameter
``SEED``. The array's testbench gives each of its ten channels its own seed
(1 to 10), so every channel carries an offset of its own from the same
figures.

==========================================  ======  =========  ========  ======
Figure                                      tt      slow_cold  fast_hot  Unit
==========================================  ======  =========  ========  ======
OTA open-loop gain A0                       71.9    69.8       70.6      dB
OTA gm, one side                            1.85    2.14       1.58      uS
OTA input to opposite output, C_fb          7.37    7.20       7.57      fF
OTA input capacitance, Cp                   875     863        898       fF
Cin                                         40.40   44.36      36.44     pF
Cf, bank and pseudo-resistor                408.2   448.1      368.2     fF
Pseudo-resistor, HPSEL 00                   2.14    1.86       0.99      TOhm
Model gain at 20 Hz                         39.52   39.48      39.46     dB
Transistor gain at 20 Hz                    39.53   39.49      39.48     dB
Difference (limit at most 0.3)              0.012   0.009      0.018     dB
Model upper corner                          356     379        331       Hz
Model lower corner, HPSEL 00                0.179   0.188      0.428     Hz
Model noise, 1 to 200 Hz, no electrodes     4.27    3.99       4.73      uVrms
Model output offset, mean                   0.071   0.080      0.083     mV
Model output offset, standard deviation     0.383   0.377      0.398     mV
==========================================  ======  =========  ========  ======

13. Layout
==========

Every leaf block is drawn by a klayout.db script and passes the kit's
KLayout DRC with no error and LVS by netgen, each in its own configuration
(``signoff run signoff/trefa_core.toml`` and likewise ``trefa_caps``,
``trefa_pseudores`` and ``trefa_bias``). Area is the bounding box, reported
only.

===============  =================  ==========
Cell             Size               Area
===============  =================  ==========
trefa_ota        162.6 x 130.7 um   21,247 um2
trefa_cmfb       66.1 x 56.8 um     3,758 um2
trefa_caps       294.8 x 330.2 um   97,343 um2
trefa_pseudores  127.2 x 125.3 um   15,933 um2
trefa_bias       75.6 x 70.3 um     5,315 um2
Sum                                 143,596 um2
===============  =================  ==========

``layout/trefa_channel.py`` assembles the five blocks into the macro
``trefa_channel``, 550.0 by 348.0 um (191,400 um2), with straight wires at
given coordinates and two Metal4 supply rings. GP and GN run side by side
in Metal3 between the capacitor array and the OTA and pseudo-resistor
inputs, and no switching net runs beside or across them. The macro passes
the kit's KLayout DRC with no error and LVS by netgen (502 devices), and
its planted fault (OUTP and OUTN crossed on their way to the
pseudo-resistors) is caught by LVS, in ``signoff run
signoff/trefa_channel.toml``. The wires of the assembly add 409 fF of
wiring to the blocks' own 3,836 fF. Its input-referred noise, judged on the
extracted macro in that run, is given in section 8.

.. image:: trefa_channel.png
.. image:: trefa_ota.png
.. image:: trefa_cmfb.png
.. image:: trefa_caps.png
.. image:: trefa_pseudores.png
.. image:: trefa_bias.png

14. Views
=========

The channel is delivered in the views listed below.

===============  ===================================  =====================================================
View             File                                 Source
===============  ===================================  =====================================================
Schematic        ``spice/trefa_channel.spice``        hand-written ngspice subcircuits, one block a file
Layout           ``build/gds/trefa_channel.gds``      klayout.db scripts in ``layout/``, built by
                                                      ``make layout``
LEF abstract     ``build/lef/trefa_channel.lef``      written from the GDS by Magic (``make views``)
Symbol           ``spice/trefa_channel.sym``          xschem symbol, hand-written
Model            ``model/trefa_channel.sv``           real-number SystemVerilog for Icarus Verilog
===============  ===================================  =====================================================

The LEF abstract is a CLASS BLOCK macro of the GDS's own bounding box. It
holds the ten pins, each on the metal that carries its label in the top
cell, and on every layer an obstruction over the rest of that layer's
shapes. A net labelled only for probing is kept inside. ``make views``
reads the abstract back into OpenROAD with the kit's technology LEF and
checks its size against the GDS, its ten pins by name and each signal pin
at its edge (INP and INN left, OUTP and OUTN right, HPSEL0, HPSEL1, SETTLE
and IREF bottom). The unit tests repeat that check.

The symbol's pins are drawn in the port order of the ``.subckt`` line
(INP INN OUTP OUTN HPSEL0 HPSEL1 SETTLE IREF VDD VSS), with the inputs on
the left, the outputs on the right, the select pins, IREF and VSS at the
bottom and VDD at the top. Its instance line takes the pins in that order
(``@pinlist``). The unit tests netlist a schematic holding one instance
with xschem in batch and compare the instance line's nodes with the port
order.
