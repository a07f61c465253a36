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
about 350 Hz for 419 nW from one 1.2 V supply. Two select pins set the lower
corner.

Every figure names its run and whether it is extracted, schematic or model.
Extracted means trefa_ota and trefa_cmfb simulated from their Magic
extraction, with the other blocks on their schematic. The sign-off run is
``signoff run signoff/trefa.toml``. No figure in this datasheet comes from
silicon.

2. Pins
=======

The channel's pins are listed in the following table.

======  =========  =================================================================
Pin     Type       Function
======  =========  =================================================================
INP     input      Positive electrode, AC coupled through Cin
INN     input      Negative electrode, AC coupled through Cin
OUTP    output     Positive output, drives up to 1 pF (ADC sampling capacitor)
OUTN    output     Negative output, drives up to 1 pF
HPSEL0  input      Lower-corner select, bit 0, CMOS level (0 or VDD)
HPSEL1  input      Lower-corner select, bit 1, CMOS level (0 or VDD)
IREF    input      Reference current, 20 nA drawn from VDD into the pin
VDD     supply     1.08 to 1.32 V
VSS     supply     Ground and substrate
======  =========  =================================================================

3. Operating conditions
=======================

The channel is specified under the following conditions. Each input is driven
through a Randles electrode model (12.3 kOhm in series with 17 GOhm parallel
to 205 nF) and each output is loaded with 1 pF.

=====================  =====================  ==================================
Condition              Value                  Note
=====================  =====================  ==================================
Supply                 1.08 to 1.32 V         1.2 V typical
Temperature            0 to 70 C              27 C typical
Reference current      20 nA                  from VDD into IREF
Output load            1 pF per output
HPSEL levels           0 or VDD               driven through 10 kOhm in benches
=====================  =====================  ==================================

The lower corner at each HPSEL code (HPSEL1 HPSEL0) is given below, from the
ac bench of the sign-off run on the extracted core.

=====  =======  =========  ========  ====
Code   tt       slow_cold  fast_hot  Unit
=====  =======  =========  ========  ====
00     0.128    0.108      0.403     Hz
01     0.584    0.520      0.887     Hz
10     2.68     2.42       3.02      Hz
11     10.6     7.89       10.9      Hz
=====  =======  =========  ========  ====

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, MIM +10%) and
fast_hot (ff, 1.32 V, 70 C, MIM -10%).

4. Electrical characteristics
=============================

The characteristics below come from the sign-off run on the extracted core,
nominal devices, with the specification's limits beside them.

=========================================  ============  ======  =========  ========  ======
Characteristic                             Limit         tt      slow_cold  fast_hot  Unit
=========================================  ============  ======  =========  ========  ======
Mid-band gain at 20 Hz                     38.5 to 40.5  39.55   39.48      39.52     dB
Upper -3 dB corner                         200 to 600    346     360        342       Hz
Lower -3 dB corner, HPSEL 00               at most 1     0.128   0.108      0.403     Hz
Input-referred noise, 1 to 200 Hz          at most 7     4.04    3.81       4.40      uVrms
10 Hz gain, tone transient                 38.5 to 40.5  39.56   39.42      39.51     dB
Differential phase margin                  at least 45   92.6    93.2       92.9      deg
Common-mode phase margin                   at least 45   68.2    68.4       67.4      deg
Settling after a supply ramp, worst start  at most 200   29      42         19        ms
Output common mode                                       0.443   0.257      0.643     V
Power                                      at most 500   419                          nW
=========================================  ============  ======  =========  ========  ======

The noise includes both electrodes. Power is judged at tt only and comes
from the mean supply current of a 50 ms transient.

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
residue), on the extracted core, in the sign-off run. The worst sample at
each corner is given below.

=============================================  ============  ======  =========  ========  ====
Figure                                         Limit         tt      slow_cold  fast_hot  Unit
=============================================  ============  ======  =========  ========  ====
CMRR at 50 Hz                                  at least 60   87.7    87.1       87.7      dB
PSRR at 50 Hz                                  at least 50   87.6    84.6       89.7      dB
50 Hz residue below the 10 Hz output           at least 30   63.3    66.8       66.0      dB
OTA tail source-drain voltage, HPSEL 00        at least 150  184.4   157.0      224.2     mV
OTA tail source-drain voltage, HPSEL 11        at least 150  183.9   156.8      223.0     mV
=============================================  ============  ======  =========  ========  ====

The PSRR limit is a stretch goal of the specification. The tail rows are the
project's own.

6. Crossings
============

``make crossings`` runs ac, noise, loop and startup once at the four crossings
of the specification's ranges (ff_low_hot, ss_high_cold, ss_low_hot,
ff_high_cold) on the extracted core. Every locked row holds there. The gain
at 20 Hz lies between 39.47 and 39.57 dB, the upper corner between 283 and
442 Hz, the lower corner at HPSEL 00 between 0.14 and 0.33 Hz, the noise
between 3.68 and 4.62 uVrms and the common-mode phase margin between 64.2
and 72.2 deg. The full tables are in the TREFA crossings record.

7. Supply current by branch
===========================

The supply current of each block comes from its own bench in the model run
(``make model``, mean of a transient, core extracted).

=================  ======  =========  ========  ====
Branch             tt      slow_cold  fast_hot  Unit
=================  ======  =========  ========  ====
Reference (IREF)   20.0    20.0       20.0      nA
trefa_bias         76.9    76.9       82.2      nA
trefa_ota          202.3   208.3      208.2     nA
trefa_cmfb         45.4    45.7       48.1      nA
trefa_pseudores    4.9     4.0        6.3       nA
Total              349.5   354.9      364.7     nA
=================  ======  =========  ========  ====

At tt the total is 419.4 nW at 1.2 V, which matches the power bench of the
sign-off run (419.4 nW).

8. Noise
========

The input-referred noise density from ``.noise`` at the three corners
(bench ``noise_density``, extracted, electrodes included) is plotted below
with the density of a 60 s noise record of the model at tt (``make
records``, model, electrodes not included). The record gives 3.99 uVrms over
1 to 200 Hz, against 4.02 uVrms from the model's own equation and 4.04 uVrms
from ``.noise`` with the electrodes.

.. image:: datasheet_noise.png

The density from ``.noise`` is given below at three frequencies.

=========  =====  =========  ========  =======
Frequency  tt     slow_cold  fast_hot  Unit
=========  =====  =========  ========  =======
1 Hz       1767   1692       1921      nV/rtHz
10 Hz      509    485        548       nV/rtHz
100 Hz     196    181        217       nV/rtHz
=========  =====  =========  ========  =======

9. Linear input range
=====================

A 10 Hz differential tone of 1 to 10 mV peak is applied at HPSEL 00 and the
third-harmonic distortion (HD3) of the differential output is measured over
whole periods after the start transient (bench ``linearity``, ``make
datasheet``, extracted). The range is set by the NMOS loads, which leave
saturation as the outputs swing down. It is narrowest at slow_cold, where
the outputs sit at 0.26 V.

==========================  ======  =========  ========  ====
Input peak                  tt      slow_cold  fast_hot  Unit
==========================  ======  =========  ========  ====
1 mV                        0.019   0.240      0.044     %
2 mV                        0.080   2.69       0.241     %
3 mV                        0.234   8.15       1.06      %
5 mV                        5.67    15.3       7.76      %
7 mV                        13.4    17.8       12.3      %
10 mV                       18.8    16.8       16.0      %
Largest input at 1% HD3     3.79    1.51       2.95      mV
==========================  ======  =========  ========  ====

The largest input is interpolated in log-log between the two amplitudes that
bracket 1%. HD2 stays below 0.7% at every amplitude and corner.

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
10 Hz gain before the step      39.56   39.42      39.53     dB
Recovery to within 1 dB         0.3     1.4        0.1       s
10 Hz gain at the end (9.4 s)   39.56   39.41      39.53     dB
==============================  ======  =========  ========  ====

The recovery is much faster than the tens of seconds that a femtoamp
pseudo-resistor current would take. Once an output swings, the
pseudo-resistor is driven hard on, and v(GP) - v(GN) falls from 21 mV to
under 1 mV within about 50 ms. The remaining time is the decay of the output
offset, which is slowest at slow_cold. Steps in the other direction and at
other codes were not run.

.. image:: datasheet_recovery.png

11. Model
=========

``model/trefa_channel.sv`` is a real-number SystemVerilog model of the channel
for Icarus Verilog, with a fixed 10 us step. It computes the mid-band gain
(Cin/Cf_eff) / (1 + (Cin + Cf_eff + Cp)/(Cf_eff A0)), the upper corner from
the OTA's gm against its load, the lower corner at each code from the
pseudo-resistor's resistance, white and flicker noise, the output offset and
the supply current. Cf_eff is Cf plus the OTA's own capacitance from each
input to the opposite output. The ``model`` bench measures every parameter
on a bench of its own block at the corner, then compares the model's 20 Hz
gain with the transistors' (``make model``; OTA and CMFB extracted).

==========================================  ======  =========  ========  ======
Figure                                      tt      slow_cold  fast_hot  Unit
==========================================  ======  =========  ========  ======
OTA open-loop gain A0                       71.5    68.4       70.5      dB
OTA gm, one side                            2.42    2.71       2.18      uS
OTA input to opposite output, C_fb          7.37    7.21       7.57      fF
OTA input capacitance, Cp                   893     880        917       fF
Cin                                         40.04   44.01      36.08     pF
Cf, bank and pseudo-resistor                402.8   442.6      362.6     fF
Pseudo-resistor, HPSEL 00                   2.93    3.15       1.02      TOhm
Model gain at 20 Hz                         39.54   39.47      39.50     dB
Transistor gain at 20 Hz                    39.55   39.48      39.52     dB
Difference (limit at most 0.3)              0.011   0.009      0.019     dB
Model upper corner                          339     349        335       Hz
Model lower corner, HPSEL 00                0.132   0.112      0.422     Hz
Model noise, 1 to 200 Hz, no electrodes     4.02    3.79       4.38      uVrms
==========================================  ======  =========  ========  ======

12. Layout
==========

trefa_ota and trefa_cmfb are drawn by ``layout/trefa_core.py`` and pass the
kit's KLayout DRC with no error and LVS by netgen (``signoff run
signoff/trefa_core.toml``). Area is reported only.

==========  =================  ==========
Cell        Size               Area
==========  =================  ==========
trefa_ota   162.6 x 130.3 um   21,182 um2
trefa_cmfb  66.1 x 56.8 um     3,758 um2
==========  =================  ==========

The capacitor banks, the pseudo-resistors and the bias are not drawn.

.. image:: trefa_ota.png
.. image:: trefa_cmfb.png
