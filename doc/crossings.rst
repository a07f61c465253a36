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
noise, loop and startup benches once on the schematic, without mismatch
samples, and judges the locked rows of the TREFA specification.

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

Every figure in this section is from the schematic, in the run of
``signoff sim crossings/trefa_crossings.toml ac noise loop startup --corner
ff_low_hot,ss_high_cold,ss_low_hot,ff_high_cold --samples 0``. Every locked
row holds at every crossing, so no block was changed for them.

2.1 Gain, corners and operating point
-------------------------------------

The ac bench gave the following figures, at HPSEL 00 unless a code is named.

=============================  ==========  ============  ==========  ============  ============
Figure                         ff_low_hot  ss_high_cold  ss_low_hot  ff_high_cold  Locked row
=============================  ==========  ============  ==========  ============  ============
Gain at 20 Hz (dB)             39.391      39.415        39.338      39.404        38.5 to 40.5
Peak gain (dB)                 39.403      39.419        39.352      39.410
Upper corner (Hz)              290.5       478.0         303.35      429.9         200 to 600
Lower corner, 00 (Hz)          0.3541      0.1414        0.2527      0.2321        at most 1
Lower corner, 01 (Hz)          0.8507      0.6779        0.5736      1.1217
Lower corner, 10 (Hz)          3.009       3.209         1.933       5.324
Lower corner, 11 (Hz)          11.005      12.697        7.040       20.746
Ratio 01 to 00                 2.403       4.795         2.270       4.832
Ratio 10 to 01                 3.537       4.734         3.370       4.747
Ratio 11 to 10                 3.657       3.956         3.643       3.897
v(GP) - v(OUTN) (mV)           -1.002      -0.286        -1.140      -0.216
v(GN) - v(OUTP) (mV)           -0.998      -0.280        -1.148      -0.215
Channel current, xrp1 (fA)     0.630       0.097         0.442       0.121
Channel current, xrn1 (fA)     0.628       0.095         0.445       0.120
DC current into GP (fA)        1.050       0.097         0.857       0.121
DC current into GN (fA)        1.046       0.095         0.863       0.120
Replica VSD, 00 (mV)           404.4       494.8         322.3       584.9
Replica VSD, 11 (mV)           404.7       495.0         322.5       585.1
VCM (V)                        0.4055      0.4948        0.3226      0.5852
Output common mode (V)         0.3859      0.4813        0.3079      0.5672
OTA tail VSD, 00 (mV)          247.4       175.8         225.2       195.1
OTA tail VSD, 11 (mV)          246.4       175.5         224.1       194.9
=============================  ==========  ============  ==========  ============  ============

The peak gain at codes 01, 10 and 11 lies within 0.03 dB of that at 00, and
VCM does not move with the code.

2.2 Noise and loops
-------------------

The noise and loop benches gave the following figures.

=============================  ==========  ============  ==========  ============  ============
Figure                         ff_low_hot  ss_high_cold  ss_low_hot  ff_high_cold  Locked row
=============================  ==========  ============  ==========  ============  ============
Input noise, 1-200 Hz (uVrms)  4.393       3.773         4.584       3.660         at most 7
Output noise (uVrms)           396.1       348.7         413.1       336.4
Electrode Rs share (uVrms)     0.217       0.193         0.217       0.193
Differential unity gain (Hz)   273.2       450.8         283.6       404.7
Differential margin (deg)      93.8        93.6          94.1        93.7          at least 45
Common-mode unity gain (kHz)   13.14       18.94         13.26       17.72
Common-mode margin (deg)       71.2        64.4          72.2        64.0          at least 45
Common-mode gain margin (dB)   41.7        40.3          41.8        40.3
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
Settling, start 1 (ms)         16.48       26.24         30.74       13.47         at most 200
Settling, start 2 (ms)         16.45       26.26         30.73       13.48         at most 200
Settling, start 3 (ms)         10.83       23.38         26.13       9.93          at most 200
Gain after start (dB)          39.374      39.411        39.302      39.394
Final output common mode (V)   0.3859      0.4813        0.3079      0.5672
=============================  ==========  ============  ==========  ============  ============

The gain after start is the same for all three starts at each crossing.

3. Open item
============

The ratio of the lower corners at HPSEL 01 and 00 is 2.40 at ff_low_hot and
2.27 at ss_low_hot, against 4 within 30%. Both crossings are hot, as is
fast_hot, where the ac run of the sign-off configuration gives 2.41 on the
schematic. At 70 C each pseudo-resistor device keeps a
conductance floor that its gate cannot remove and that grows with its width,
so code 00 sits above a quarter of code 01. This ratio is a row of the
project's own and carries no specification limit.
