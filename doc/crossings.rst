..
   ----------------------------------------------------------------------------
   crossings.rst   Channel figures at the crossings of its ranges
   ----------------------------------------------------------------------------

==============================
TREFA channel at the crossings
==============================

1. Crossings
============

The signed-off corners put slow devices with the low supply, cold and high
MIM capacitance, and fast devices with the high supply, hot and low MIM
capacitance. The specification's ranges also allow the four crossings listed
below, which are run outside CI by ``make crossings``. Each runs the ac,
noise, loop and startup benches once on the extracted core, without
mismatch samples, and judges the locked rows of the TREFA specification.

================  =======  ======  ======  ===================
Crossing          Process  VDD     Temp    MIM capacitance
================  =======  ======  ======  ===================
ff_low_hot        ff       1.08 V  70 C    wcs (+10%)
ss_high_cold      ss       1.32 V  0 C     bcs (-10%)
ss_low_hot        ss       1.08 V  70 C    wcs (+10%)
ff_high_cold      ff       1.32 V  0 C     bcs (-10%)
================  =======  ======  ======  ===================

2. Results
==========

Every figure in this section is from the run of ``make crossings``
(``signoff sim crossings/trefa_crossings.toml ac noise loop startup``, no
mismatch samples), with trefa_ota and trefa_cmfb simulated from their
extraction and the other blocks on their schematic. Every locked row holds at
every crossing.

2.1 Gain, corners and operating point
-------------------------------------

The ac bench gave the following figures, at HPSEL 00 unless a code is named.

=============================  ==========  ============  ==========  ============  ============
Figure                         ff_low_hot  ss_high_cold  ss_low_hot  ff_high_cold  Locked row
=============================  ==========  ============  ==========  ============  ============
Gain at 20 Hz (dB)             39.524      39.560        39.469      39.567        38.5 to 40.5
Upper corner (Hz)              283.1       441.5         285.8       399.1         200 to 600
Lower corner, 00 (Hz)          0.3296      0.1384        0.2497      0.1729        at most 1
Lower corner, 01 (Hz)          0.7242      0.6649        0.5565      0.8400
Lower corner, 10 (Hz)          2.455       3.156         1.856       4.013
Lower corner, 11 (Hz)          8.901       12.497        6.751       15.766
Ratio 01 to 00                 2.197       4.805         2.228       4.859
Ratio 10 to 01                 3.390       4.746         3.336       4.777
Ratio 11 to 10                 3.626       3.960         3.636       3.929
v(GP) - v(OUTN) (mV)           -1.142      -0.323        -1.206      -0.364
v(GN) - v(OUTP) (mV)           -1.117      -0.232        -1.169      -0.241
Channel current, xrp1 (fA)     0.619       0.105         0.444       0.149
Channel current, xrn1 (fA)     0.605       0.076         0.430       0.098
DC current into GP (fA)        1.097       0.105         0.883       0.149
DC current into GN (fA)        1.073       0.076         0.855       0.098
Replica VSD, 00 (mV)           416.4       498.6         324.3       601.1
Replica VSD, 11 (mV)           416.8       498.8         324.6       601.3
VCM (V)                        0.4179      0.4986        0.3247      0.6014
Output common mode (V)         0.4050      0.4918        0.3168      0.5902
OTA tail VSD, 00 (mV)          228.5       167.5         218.3       174.0
OTA tail VSD, 11 (mV)          227.4       167.2         217.2       173.7
=============================  ==========  ============  ==========  ============  ============

VCM does not move with the code.

2.2 Noise and loops
-------------------

The noise and loop benches gave the following figures.

=============================  ==========  ============  ==========  ============  ============
Figure                         ff_low_hot  ss_high_cold  ss_low_hot  ff_high_cold  Locked row
=============================  ==========  ============  ==========  ============  ============
Input noise, 1-200 Hz (uVrms)  4.389       3.805         4.616       3.681         at most 7
Output noise (uVrms)           401.6       357.1         421.1       344.3
Electrode Rs share (uVrms)     0.217       0.193         0.217       0.193
Differential unity gain (Hz)   270.8       424.2         271.8       383.6
Differential margin (deg)      92.9        92.5          93.2        92.6          at least 45
Common-mode unity gain (kHz)   12.49       17.21         12.21       16.28
Common-mode margin (deg)       70.8        64.8          72.2        64.2          at least 45
Common-mode gain margin (dB)   42.0        40.7          42.2        40.7
=============================  ==========  ============  ==========  ============  ============

2.3 Start-up
------------

The startup bench gave the following settling times, counted from the end of
the supply ramp, and the 10 Hz gain after each start. Start 1 and 2 follow a
100 us ramp with the inputs at 0 V and at VDD, and start 3 a 100 ms ramp with
the inputs at 0 V.

=============================  ==========  ============  ==========  ============  ============
Figure                         ff_low_hot  ss_high_cold  ss_low_hot  ff_high_cold  Locked row
=============================  ==========  ============  ==========  ============  ============
Settling, start 1 (ms)         23.75       32.36         37.03       21.73         at most 200
Settling, start 2 (ms)         23.73       32.38         37.02       21.74         at most 200
Settling, start 3 (ms)         19.03       29.63         32.58       18.83         at most 200
Gain after start (dB)          39.514      39.559        39.448      39.564
Final output common mode (V)   0.4050      0.4918        0.3168      0.5902
=============================  ==========  ============  ==========  ============  ============

The gain after start is the same for all three starts at each crossing. The
start with the inputs at VDD at ff_high_cold first failed its first
timepoint, and the two 100 us starts now take a 1 us first step.

3. Open item
============

The ratio of the lower corners at HPSEL 01 and 00 is 2.20 at ff_low_hot and
2.23 at ss_low_hot, against 4 within 30%. Both crossings are hot, as is
fast_hot, where the sign-off gives 2.20 on the extracted core. At 70 C each
pseudo-resistor device keeps a conductance floor that its gate cannot remove
and that grows with its width, so code 00 sits above a quarter of code 01.
This ratio is a row of the project's own and carries no specification limit.

3. Every block drawn
====================

After trefa_caps, trefa_pseudores and trefa_bias were drawn, the bias was
re-centred and one band-limiting MIM unit a side was left out, the ac bench
alone was rerun at the crossings, with every block simulated from its
extraction (``signoff sim crossings/trefa_crossings.toml ac --corner
ff_low_hot,ss_high_cold,ss_low_hot,ff_high_cold``, no mismatch samples).
The figures of sections 1 and 2 are from the design before these changes.
The results are listed in the following table.

=============================  ==========  ============  ==========  ============  ============
Figure                         ff_low_hot  ss_high_cold  ss_low_hot  ff_high_cold  Locked row
=============================  ==========  ============  ==========  ============  ============
Gain at 20 Hz (dB)             39.493      39.529        39.475      not run       38.5 to 40.5
Upper corner (Hz)              248.8       418.7         271.9       not run       200 to 600
Lower corner, 00 (Hz)          0.3366      0.2306        0.2937      not run       at most 1
Ratio 11 to 10                 3.584       3.822         3.643       not run
v(GP) - v(OUTN) (mV)           -1.144      -0.142        -1.048      not run
OTA tail VSD (mV)              223.0       168.8         213.6       not run
=============================  ==========  ============  ==========  ============  ============

At ff_high_cold ngspice found no operating point. Gmin stepping, source
stepping and the transient fallback each failed, and the run was stopped.
The same bench converged there before the band-limiting change. The case is
listed in ``signoff/pending`` and was not mended. The noise, loop and
start-up benches were not rerun at the crossings.

