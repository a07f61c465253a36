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
below, which ``make crossings`` runs outside CI. Each crossing runs the ac,
noise, loop and startup benches without mismatch samples and judges the
locked rows of the TREFA specification.

================  =======  ======  ======  ===================
Crossing          Process  VDD     Temp    MIM capacitance
================  =======  ======  ======  ===================
ff_low_hot        ff       1.08 V  70 C    wcs (+10%)
ss_high_cold      ss       1.32 V  0 C     bcs (-10%)
ss_low_hot        ss       1.08 V  70 C    wcs (+10%)
ff_high_cold      ff       1.32 V  0 C     bcs (-10%)
================  =======  ======  ======  ===================

The reference current comes from outside the IP, so each crossing is run at
15, 20 and 25 nA. The benches take it from the fixture's ``iref``
parameter, and the run sets it with ``--at iref=15n,20n,25n``.

2. Operating point
==================

At ff_high_cold, with every block extracted, ngspice's own gmin stepping
loses the operating point at the configuration's gmin of 1e-18, although
the circuit has one there. Every channel bench therefore includes
``benches/start.spice``, which solves the operating point once at gmin
1e-16 and gives the two outputs and VCM of that solution to the solver as
nodesets, and the loop bench carries the same lines. The bench's own
analyses then run at gmin 1e-18. Before a transient that starts from zero,
the startup and settle_ramp benches set the nodesets to 0 V. The
experiments behind the start are in TREFA design notes, section 61.

3. Results
==========

Every figure in this section is from one run of ``make crossings``, which
runs ``signoff sim crossings/trefa_crossings.toml ac noise loop startup
--corner ff_low_hot,ss_high_cold,ss_low_hot,ff_high_cold --at
iref=15n,20n,25n --samples 0 -j 2``, on the design at the commit that holds
this record. In that run all five leaf blocks (trefa_ota, trefa_cmfb,
trefa_caps, trefa_pseudores and trefa_bias) were simulated from their
extraction (Magic, capacitance). The level above them was
``spice/trefa_channel.spice`` as a schematic, with its three isolbox
well-junction estimates (on OUTP, OUTN and VCM) and its nine estimated wire
capacitors, and the loop bench places the same blocks and estimates itself.
Each output carries 1 pF, and each input is driven through the Randles
electrode model. The run took 1,223 s of CPU and 621 s of wall time on two
cores.

Every locked row holds at every crossing and every reference current. The
figures are given at HPSEL 00 unless a code is named. Start 1 and 2 follow a
100 us supply ramp with the inputs at 0 V and at VDD, and start 3 a 100 ms
ramp with the inputs at 0 V; settling counts from the end of the ramp. VCM
does not move with the code.

3.1 ff, 1.08 V, 70 C (ff_low_hot)
---------------------------------

The benches gave the following figures at ff_low_hot.

==============================  ========  ========  ========  ============
Figure                             15 nA     20 nA     25 nA  Locked row
==============================  ========  ========  ========  ============
Gain at 20 Hz (dB)                39.488    39.497    39.497  38.5 to 40.5
Upper corner (Hz)                  211.4     273.6     335.3  200 to 600
Lower corner, 00 (Hz)             0.3088    0.3367    0.3665  at most 1
Lower corner, 01 (Hz)             0.6517    0.7778    0.9030
Lower corner, 10 (Hz)              2.164     2.714     3.262
Lower corner, 11 (Hz)              7.643     9.750    11.836
Ratio 01 to 00                     2.111     2.310     2.464
Ratio 10 to 01                     3.320     3.489     3.612
Ratio 11 to 10                     3.532     3.592     3.629
v(GP) - v(OUTN) (mV)              -1.282    -1.124    -1.026
v(GN) - v(OUTP) (mV)              -1.240    -1.146    -1.030
Replica VSD, 00 (mV)               454.4     438.2     424.3
Replica VSD, 11 (mV)               455.1     438.6     424.6
VCM (V)                           0.4563    0.4395    0.4254
Output common mode (V)            0.4431    0.4265    0.4126
OTA tail VSD, 00 (mV)              219.0     223.0     226.9
OTA tail VSD, 11 (mV)              217.8     221.9     225.9
Input noise (uVrms)                5.184     4.834     4.596  at most 7
Output noise (uVrms)               460.5     438.8     421.7
Electrode Rs share (uVrms)         0.218     0.217     0.216
Differential unity gain (Hz)       201.8     261.3     319.9
Differential margin (deg)           92.7      92.8      92.9  at least 45
CM unity gain (kHz)                10.04     12.42     14.68
CM margin (deg)                     77.1      74.7      72.7  at least 45
CM gain margin (dB)                 40.5      39.9      39.4
Settling, start 1 (ms)             27.81     21.88     18.11  at most 200
Settling, start 2 (ms)             27.81     21.85     18.08  at most 200
Settling, start 3 (ms)             23.18     16.93     12.62  at most 200
Gain after start 1 (dB)           39.495    39.487    39.476
Gain after start 2 (dB)           39.494    39.487    39.475
Gain after start 3 (dB)           39.495    39.487    39.475
Final output common mode (V)      0.4431    0.4265    0.4126
==============================  ========  ========  ========  ============

3.2 ss, 1.32 V, 0 C (ss_high_cold)
----------------------------------

The benches gave the following figures at ss_high_cold.

==============================  ========  ========  ========  ============
Figure                             15 nA     20 nA     25 nA  Locked row
==============================  ========  ========  ========  ============
Gain at 20 Hz (dB)                39.532    39.530    39.525  38.5 to 40.5
Upper corner (Hz)                  351.7     459.2     563.1  200 to 600
Lower corner, 00 (Hz)             0.1743    0.2305    0.2854  at most 1
Lower corner, 01 (Hz)             0.8497    1.1163    1.3781
Lower corner, 10 (Hz)              4.028     5.278     6.504
Lower corner, 11 (Hz)             15.450    20.233    24.904
Ratio 01 to 00                     4.875     4.843     4.828
Ratio 10 to 01                     4.740     4.728     4.720
Ratio 11 to 10                     3.836     3.834     3.829
v(GP) - v(OUTN) (mV)              -0.260    -0.193    -0.172
v(GN) - v(OUTP) (mV)              -0.259    -0.149    -0.080
Replica VSD, 00 (mV)               522.3     506.8     493.8
Replica VSD, 11 (mV)               522.5     506.9     494.0
VCM (V)                           0.5223    0.5067    0.4938
Output common mode (V)            0.5155    0.5000    0.4870
OTA tail VSD, 00 (mV)              163.9     168.9     173.5
OTA tail VSD, 11 (mV)              163.7     168.7     173.4
Input noise (uVrms)                4.341     4.093     3.935  at most 7
Output noise (uVrms)               402.3     382.3     368.5
Electrode Rs share (uVrms)         0.193     0.193     0.192
Differential unity gain (Hz)       338.0     440.7     540.5
Differential margin (deg)           92.4      92.5      92.6  at least 45
CM unity gain (kHz)                14.38     17.90     21.20
CM margin (deg)                     70.5      67.8      65.7  at least 45
CM gain margin (dB)                 38.9      38.4      38.1
Settling, start 1 (ms)             26.10     20.00     16.32  at most 200
Settling, start 2 (ms)             26.09     20.03     16.31  at most 200
Settling, start 3 (ms)             23.18     16.88     12.78  at most 200
Gain after start 1 (dB)           39.533    39.521    39.507
Gain after start 2 (dB)           39.532    39.520    39.506
Gain after start 3 (dB)           39.533    39.521    39.507
Final output common mode (V)      0.5155    0.5000    0.4870
==============================  ========  ========  ========  ============

3.3 ss, 1.08 V, 70 C (ss_low_hot)
---------------------------------

The benches gave the following figures at ss_low_hot.

==============================  ========  ========  ========  ============
Figure                             15 nA     20 nA     25 nA  Locked row
==============================  ========  ========  ========  ============
Gain at 20 Hz (dB)                39.491    39.478    39.446  38.5 to 40.5
Upper corner (Hz)                  227.9     299.1     369.3  200 to 600
Lower corner, 00 (Hz)             0.2593    0.2937    0.3262  at most 1
Lower corner, 01 (Hz)             0.6044    0.7395    0.8707
Lower corner, 10 (Hz)              2.081     2.666     3.239
Lower corner, 11 (Hz)              7.477     9.733    11.918
Ratio 01 to 00                     2.331     2.518     2.669
Ratio 10 to 01                     3.442     3.605     3.720
Ratio 11 to 10                     3.594     3.651     3.680
v(GP) - v(OUTN) (mV)              -1.266    -1.064    -0.901
v(GN) - v(OUTP) (mV)              -1.209    -1.051    -0.907
Replica VSD, 00 (mV)               359.6     341.2     326.0
Replica VSD, 11 (mV)               359.8     341.5     326.3
VCM (V)                           0.3599    0.3415    0.3263
Output common mode (V)            0.3520    0.3336    0.3184
OTA tail VSD, 00 (mV)              208.7     213.6     218.1
OTA tail VSD, 11 (mV)              207.5     212.5     217.3
Input noise (uVrms)                5.320     4.969     4.738  at most 7
Output noise (uVrms)               477.5     453.5     434.7
Electrode Rs share (uVrms)         0.217     0.217     0.216
Differential unity gain (Hz)       217.9     285.0     350.4
Differential margin (deg)           92.7      92.9      93.2  at least 45
CM unity gain (kHz)                10.45     13.05     15.47
CM margin (deg)                     78.0      75.3      73.2  at least 45
CM gain margin (dB)                 40.5      39.9      39.5
Settling, start 1 (ms)             33.77     26.05     21.26  at most 200
Settling, start 2 (ms)             33.75     26.04     21.26  at most 200
Settling, start 3 (ms)             29.12     21.07     15.88  at most 200
Gain after start 1 (dB)           39.495    39.462    39.409
Gain after start 2 (dB)           39.495    39.461    39.408
Gain after start 3 (dB)           39.495    39.462    39.409
Final output common mode (V)      0.3520    0.3336    0.3184
==============================  ========  ========  ========  ============

3.4 ff, 1.32 V, 0 C (ff_high_cold)
----------------------------------

The benches gave the following figures at ff_high_cold.

==============================  ========  ========  ========  ============
Figure                             15 nA     20 nA     25 nA  Locked row
==============================  ========  ========  ========  ============
Gain at 20 Hz (dB)                39.528    39.532    39.532  38.5 to 40.5
Upper corner (Hz)                  286.8     380.7     473.2  200 to 600
Lower corner, 00 (Hz)             0.1531    0.2047    0.2556  at most 1
Lower corner, 01 (Hz)             0.7586    1.0066    1.2526
Lower corner, 10 (Hz)              3.630     4.807     5.969
Lower corner, 11 (Hz)             13.874    18.368    22.812
Ratio 01 to 00                     4.955     4.919     4.900
Ratio 10 to 01                     4.785     4.775     4.765
Ratio 11 to 10                     3.822     3.821     3.822
v(GP) - v(OUTN) (mV)              -0.332    -0.251    -0.245
v(GN) - v(OUTP) (mV)              -0.331    -0.187    -0.150
Replica VSD, 00 (mV)               627.4     612.3     599.7
Replica VSD, 11 (mV)               627.5     612.5     599.9
VCM (V)                           0.6277    0.6126    0.6000
Output common mode (V)            0.6161    0.6012    0.5887
OTA tail VSD, 00 (mV)              171.5     175.6     179.6
OTA tail VSD, 11 (mV)              171.2     175.4     179.4
Input noise (uVrms)                4.351     4.052     3.860  at most 7
Output noise (uVrms)               398.2     376.2     360.6
Electrode Rs share (uVrms)         0.193     0.193     0.193
Differential unity gain (Hz)       275.3     365.4     453.9
Differential margin (deg)           92.5      92.5      92.6  at least 45
CM unity gain (kHz)                12.50     15.76     18.86
CM margin (deg)                     70.7      67.9      65.9  at least 45
CM gain margin (dB)                 39.1      38.6      38.2
Settling, start 1 (ms)             24.34     18.59     15.10  at most 200
Settling, start 2 (ms)             24.33     18.62     15.13  at most 200
Settling, start 3 (ms)             21.43     15.53     11.72  at most 200
Gain after start 1 (dB)           39.536    39.529    39.520
Gain after start 2 (dB)           39.535    39.529    39.519
Gain after start 3 (dB)           39.536    39.529    39.520
Final output common mode (V)      0.6161    0.6012    0.5887
==============================  ========  ========  ========  ============

4. Upper corner and the reference current
=========================================

The upper corner follows the OTA's tail current, which the bias takes from
the reference current. The table below gives it in hertz at the three
signed-off corners and the four crossings, every block extracted. The
38 um figures are from ``signoff sim crossings/trefa_crossings.toml ac
--corner tt,slow_cold,fast_hot,ff_low_hot,ss_high_cold,ss_low_hot,ff_high_cold
--at iref=15n,20n,25n --samples 0`` on the design with 38 um units and the
start of section 2. The 35.5 um figures at the crossings are from the run of
section 3, and at the three corners from the nominal runs of ``signoff sim
signoff/trefa.toml ac --corner tt,slow_cold,fast_hot``, whose rows at 15
and 25 nA run the ac bench there too.

================  ======  ======  ======  ======  ======  ======
\                 38 um units             35.5 um units
----------------  ----------------------  ----------------------
Corner            15 nA   20 nA   25 nA   15 nA   20 nA   25 nA
================  ======  ======  ======  ======  ======  ======
tt                243.4   320.5   396.0   267.4   352.1   435.0
slow_cold         262.1   343.7   424.3   288.3   378.1   466.7
fast_hot          230.7   298.3   365.3   253.0   327.2   400.7
ff_low_hot        192.2   248.8   304.9   211.4   273.6   335.3
ss_high_cold      320.6   418.7   513.4   351.7   459.2   563.1
ss_low_hot        207.2   271.9   335.7   227.9   299.1   369.3
ff_high_cold      261.5   347.0   431.4   286.8   380.7   473.2
================  ======  ======  ======  ======  ======  ======

With 38 um units the spread over the corners and the reference current ran
from 192.2 to 513.4 Hz, below the 200 to 600 Hz window at ff_low_hot and
15 nA. The spread (a ratio of 2.67) is set by the tail current and the
process, so the 35.5 um units centre it in the window instead, from 211.4
to 563.1 Hz, with 6% to spare at each end.

5. Open item
============

The ratio of the lower corners at HPSEL 01 and 00 lies between 2.11 and
2.67 at ff_low_hot and ss_low_hot, against 4 within 30%. Both crossings are
hot, as is fast_hot, where the sign-off gives 2.32. At 70 C each
pseudo-resistor device keeps a conductance that its gate cannot remove,
which lifts code 00. The ratio is a row of the project's own, and its
pending entry covers fast_hot.
