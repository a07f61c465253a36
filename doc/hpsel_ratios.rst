..
   ----------------------------------------------------------------------------
   hpsel_ratios.rst   Lower-corner codes and the attempts on their ratios
   ----------------------------------------------------------------------------

============================
TREFA lower-corner selection
============================

1. Design
=========

HPSEL1:HPSEL0 scale the replica current by 1, 4, 16 and 64, and each
pseudo-resistor device carries the replica current divided by the replica's
finger count, so the lower corner should step by 4 from one code to the next.
Rows of the project's own hold each adjacent ratio between 2.8 and 5.2 at
every corner. Only code 00 carries a limit of the TREFA specification (at
most 1 Hz).

The ratios are bounded from two sides. At slow_cold VCM is 0.26 V and the
gate of the pseudo-resistors cannot go below VSS, so code 11 needs a device
wide enough to carry 64 units at a VSG of 0.26 V. At 70 C a pseudo-resistor
device keeps a conductance that its gate cannot remove, about 0.43 pS for
6.4/0.5 um at ff (a one-device DC sweep of the kit's model with the gate
taken to 1.2 V), and this floor grows with the width. Code 00 needs about
1.8 pS a device at fast_hot, so a wide device lifts code 00 and the 01 to 00
ratio falls.

2. Attempts
===========

Each attempt was run with ``signoff sim signoff/trefa.toml ac --corner
CORNER --samples 0`` on the schematic of that attempt. The starting point is
the channel with the pseudo-resistor wells on the outputs and the replica
wells on VCM: 0.4/0.5 um devices, a replica of 160 fingers with a
self-cascode partner xmk, and a source current of an eighth of the code leg.
The attempts changed the following.

=======  =====================================================================
Attempt  Change
=======  =====================================================================
Start    as described above
1        devices 3.2 um wide, replica 20 fingers of 3.2 um, source current
         divided by 64
2        devices 6.4 um wide, replica 20 fingers of 6.4 um, xmk doubled to
         1536 um, loop amplifier pair 0.5/16 um in place of 4/2 um, so that
         vgpr reaches 0.92 V at fast_hot
3        as 2, with the replica drain on VSS and xmk removed (kept)
=======  =====================================================================

The lower corners (Hz) and the adjacent-code ratios of each attempt are
listed in the following table. A ratio outside 2.8 to 5.2 is marked with an
asterisk.

=======  ==========  ======  ======  =====  =====  =====  =====  =====
Attempt  Corner      00      01      10     11     01/00  10/01  11/10
=======  ==========  ======  ======  =====  =====  =====  =====  =====
Start    tt          0.1764  0.8098  3.707  14.40  4.59   4.58   3.88
Start    slow_cold   0.1194  0.4952  1.163  1.589  4.15   2.35*  1.37*
Start    fast_hot    0.2984  1.030   4.352  16.54  3.45   4.23   3.80
1        tt          0.1727  0.7855  3.593  14.02  4.55   4.57   3.90
1        slow_cold   0.1218  0.5793  2.437  5.689  4.76   4.21   2.33*
1        fast_hot    0.5703  1.177   4.225  15.64  2.06*  3.59   3.70
2        tt          0.1733  0.7834  3.581  13.98  4.52   4.57   3.90
2        slow_cold   0.1221  0.5837  2.655  7.793  4.78   4.55   2.93
2        fast_hot    0.5342  1.254   4.338  15.65  2.35*  3.46   3.61
3        tt          0.1509  0.6847  3.133  12.28  4.54   4.58   3.92
3        slow_cold   0.1086  0.5196  2.383  7.258  4.78   4.59   3.05
3        fast_hot    0.4326  1.044   3.705  13.55  2.41*  3.55   3.66
=======  ==========  ======  ======  =====  =====  =====  =====  =====

In attempt 1 the replica loop also ran out of range at fast_hot, because vgpr
met the top of the amplifier's output range and vsrc fell 14 mV below VCM.
The longer amplifier pair of attempt 2 cured that. In
attempt 2 the junctions of xmk fed 3 pA into the replica drain at fast_hot,
which held the replica VSD at 37 mV at code 00 and 74 mV at code 11. Removing
xmk in attempt 3 moved the 01 to 00 ratio only from 2.35 to 2.41, which shows
that the device floor sets it.

3. Result
=========

Attempt 3 is kept. It meets every ratio at tt and slow_cold and two of three
at fast_hot, where the 01 to 00 ratio was 2.41 on the schematic of that
attempt. The bias sinks were later lengthened to hold the tail headroom
under mismatch, which brought IREP down to its design value at fast_hot
(5.1 nA from 7.7 nA), so the leakage floor weighs more at code 00. The
sign-off on the extracted core now gives 4.55, 4.80 and 2.20 for the 01 to
00 ratio at tt, slow_cold and fast_hot, and the crossings give 2.20 at
ff_low_hot and 2.23 at ss_low_hot. No device width meets both ends, so
meeting the ratio needs a change of the pseudo-resistor scheme, which needs
a review of its own. Gain, upper corner, code 00 lower corner, noise, power
and start-up hold their locked rows.
