..
   ----------------------------------------------------------------------------
   failures.rst   Design failures met and how each was fixed
   ----------------------------------------------------------------------------

==================
TREFA design notes
==================

Each entry gives a failure met while the channel and the array were
designed, its cause and its fix. Figures are from schematic runs at the
corner named, unless the entry names another run. The array's entries, from
section 50 on, are from runs of the array's configuration, in which the
channels' five leaf blocks are simulated from their extraction and the
distributor, the buffer and the controller from their schematics.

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

9. Thin-oxide pseudo-resistors leak into GP
===========================================

A 0.15/0.5 um sg13_lv_pmos pseudo-resistor leaked 75 to 110 fA of gate
current at fast_hot, against 30 fA allowed at GP. The pseudo-resistors and
every low-current device of trefa_pseudores are thick oxide, and the
current through each pseudo-resistor is now 1.4 fA at fast_hot.

10. Fast settle too weak to settle the inputs
=============================================

With the pseudo-resistor gates pulled to VSS the fast settle still left about
1 GOhm, a 40 ms time constant on Cin, and the startup bench found GP 234 mV
from its final value after the 12 ms window. Thick-oxide NMOS switches, on
only during the window, now take GP and GN to the outputs in under 1 ms.

11. Fast settle over before a slow supply ramp ends
===================================================

With the detector alone, a 100 ms supply ramp at fast_hot released the timer
at 0.53 V, and VCM rose by 0.3 V after the window closed. The timer is now
also held while the supply still rises, through a capacitor from VDD whose
current is mirrored onto the timer.

12. False operating points
==========================

Three operating points failed Newton and gmin stepping and fell back on
ngspice's transient operating point, which ramps the sources for a moment and
stops. With a timer and a ramp detector in the circuit that fallback returns
a channel with its fast settle still on (gain -29 dB at HPSEL 01, and a
slow_cold mismatch sample whose CMRR read 64.5 dB with no differential gain).
The simulator options now carry gmin=1e-18 and noopiter, and both cases
converge to the true operating point (CMRR 97.4 dB for that sample).

13. Transients crawl at femtoamp tolerance
==========================================

abstol=1e-17, which the pseudo-resistor replica needs for its operating
point, made a 50 ms transient run for over ten minutes. The options use
abstol=1e-15, and the startup starts, which begin from zero and need no
operating point, run with abstol=1e-12.

14. Wire-load capacitors refused by LVS
=======================================

LVS of the first drawn core refused both cells, because their schematics
still held the estimated wire-load capacitors, which are ideal elements. The
capacitors were removed from trefa_ota and trefa_cmfb, which are now
simulated from their extraction.

15. Notches at the feedforward MIM plates
=========================================

The kit's DRC deck flagged MIM.e and TM1.b on trefa_cmfb: the TopMetal1 tab
onto each feedforward capacitor was narrower than the 2.1 um TopMetal1 pad of
its via stack, which left 0.05 um notches at the MIM edge. The tab was
widened to cover the pad.

16. pSD spacing at the corners of the substrate ring
====================================================

The pSD of the side and bottom substrate-tie strips of trefa_ota came within
0.24 um of each other at the ring corners (pSD.b). The gap between the strips
was increased.

17. Long load gates beyond the reach of the substrate ties
==========================================================

The project's rule script found the middle of the 32 um NMOS load gates
21.9 um from the nearest substrate tie, against 20 um for LU.b. The kit's
deck passed the same layout, because it asks only that some part of each N+
area lies within 20 um of a tie. The middle and output tracks were moved over
the devices so that the ties could sit right next to the rows, and the worst
distance is now 19.3 um.

18. Pseudo-resistor wells pulled by their substrate junction
============================================================

With the kit's NWell-to-substrate junction estimated on every femtoamp well,
the pseudo-resistor middle-node wells pulled GP 213 mV below OUTN at
fast_hot, and f_lower at code 00 fell to 0.024 Hz. Each pair's well is now
tied to its output-side terminal, where the OTA supplies the leakage, and GP
sits within 2.1 mV of OUTN.

19. Replica drain pulled down by its partner's junctions
========================================================

At fast_hot the replica VSD was already 415 mV before any well junction was
added, because the drain junction of its self-cascode partner leaked 6.3 pA
out of the replica drain. With the partner's well moved to VCM the VSD fell
to 1.5 to 2.2 UT and moved with the code, because its junctions then fed
3 pA into that node. The partner was removed, and the replica runs saturated
with its drain on VSS.

20. Codes 10 and 11 compressed at slow_cold
===========================================

At slow_cold the pseudo-resistor gate bias reached VSS at codes 10 and 11,
and the replica source rose 21 to 47 mV above VCM, so the two codes gave
1.16 and 1.59 Hz. The pseudo-resistors and the replica were widened from
0.4 to 6.4 um, which brought the 11 to 10 ratio to 3.05.

21. Replica loop out of range at fast_hot
=========================================

With 3.2 um pseudo-resistors the replica loop amplifier's output met the top
of its range at fast_hot, and the replica source fell 14 mV below VCM. A
0.5/16 um amplifier pair raised the amplifier tail from 0.91 to 1.10 V.

22. Tail headroom under mismatch at slow_cold
=============================================

On the extracted core the worst of 30 mismatch samples at slow_cold left
149.9 mV across the OTA tail, against 150 mV. Runs with the mismatch of
single devices switched off showed that the NMOS sinks fed from IREF set most
of the spread (xsp alone 5.5 mV of 7.7 mV), because an error in IBP moves
the tail current, the VCM stack and the CMFB balance in the same direction.
Every sink and the reference diode were made twice as wide and twice as
long, which cut the spread to 3.8 mV. The longer sinks no longer ran a few
percent above the reference at high drain voltage, which lowered the
nominal drop by 10 mV, so xva was lengthened from 20 to 24 um. The worst
sample is now 157.0 mV.

23. Wider VCM follower gave less headroom
=========================================

A 28 um xvb, meant to lower its VSG, raised it instead: in the kit's lv PMOS
model a single finger wider than about 20 um needs more VSG at the same
current (0.285 V at 20 um and 0.321 V at 28 um, at ss, 0 C and 10 nA). xvb
stays at 20 um and the drop is set through xva.

24. Operating point lost in one mismatch sample
===============================================

With every bias sink doubled in W and L, but xva still 20 um long, sample 2
at slow_cold failed gmin and source stepping, and ngspice's fallback
transient operating point ended in NaN. The same netlist converges with
gmin=1e-15, or with a nodeset on any one block, so the circuit has a
solution and only the convergence path failed. The committed design
converges in every sample of ac at the three corners and of cmrr at
slow_cold, but a later change can bring the failure back.

25. Operating point lost on a change of HPSEL code
==================================================

On the schematic, slow_cold mismatch sample 22 of the ac bench failed its
operating point after HPSEL changed from 01 to 10: gmin and source stepping
failed, and the transient fallback stopped with the timestep too small. The
noopiter option, which sends ngspice straight to gmin stepping, was dropped
from the simulator options, and the sample converged. Every other figure of
every bench at the three corners, schematic and extracted, stayed within
0.2% (within 0.2 mV for the sub-millivolt pseudo-resistor voltages, and
84.6 dB against 84.7 dB for the worst PSRR), so no false operating point of
the kind in note 12 came back.

26. First timepoint of a start-up with the inputs at VDD
========================================================

At the ff, 1.32 V, 0 C crossing the startup bench's start with the inputs
at VDD failed its first timepoint with a 50 us step, on the extracted core.
The 100 us ramp had been covered by two steps. The two 100 us starts now take
a 1 us first step, and the start settles in 21.7 ms.

27. Command bench decks without the kit's device models
=======================================================

The model bench's own ngspice runs loaded no PSP models, because a command
bench's run folder holds no .spiceinit. The bench writes its own .spiceinit
into its run folder, naming the kit's compiled models and one thread.

28. Feedback capacitance counted twice in the model's load
==========================================================

The first output-load figure took the admittance of the held outputs, which
holds C_fb, and the model adds C_fb again through Cf_eff. C_fb is now taken
out of c_load, and the bench's test on linear stand-in cells covers it.

29. Icarus string and plusarg handling in the model
===================================================

Icarus 13 read a carriage return escape as the letter r, which cut the first
letter off parameter names, and accepted a non-numeric seed plusarg with only
a warning. The model compares characters by byte code and parses plusargs as
strings with $sscanf, so either slip now stops the run.

30. Aliasing in the model's noise record
========================================

A plain decimation of the 100 kHz model output to 1 kHz would fold the noise
above 500 Hz into the band. The record testbench filters the output with a
sixth-order 400 Hz Butterworth section before it writes the samples.

31. Edge in the window before the electrode step
================================================

The recovery script found the step one sample late, so the window before the
step held part of the edge and read 0.27 dB high on a test case. The step now
starts at the last sample still on the tone, and each window fits an offset,
a slope and a curvature along with the tone.


32. Sign of the pseudo-resistor conductance
===========================================

The first probe of the pseudo-resistor bench took the through conductance
from the current of the holding source, which ngspice counts into its plus
node, and gave a negative resistance. The decks now print the current into
each held node, and the bench's test on linear stand-in cells fixes the sign.

33. Noise band one grid step short
==================================

A .noise sweep of ten points a decade from 1 Hz ends at 199.5 Hz, so the
fit's check that the spectrum spans 1 to 200 Hz failed. The check allows one
grid step at each end of the band.

34. Bench fixture with the leaf schematics broke the model's stand-in test
==========================================================================

The leaf schematics were first included from the electrode fixture, which
the model bench's channel deck also includes. Its test on linear stand-in
cells then met kit devices with no models and stopped. The leaf includes
moved to a file of their own, included by each channel deck beside the
fixture.

35. Device probes vanish on an extracted pseudo-resistor block
==============================================================

The ac bench printed the pseudo-resistor currents from device probes of
the schematic. Once the block is extracted its devices are renumbered, the
probes do not exist and the run is void. The currents moved to the bench
pr_currents, which runs on the schematic only.

36. Tone held on the output by the settle switches
==================================================

The first settle pulse fell at an arbitrary phase of the 10 Hz tone. The
input held at that instant stayed on the output as a -33 mV differential
offset, which read as charge injection. The tone is now phased to cross
zero as SETTLE falls.

37. Latch-up rule on a cell of wiring and MIM only
==================================================

The project's rule script failed trefa_caps as not measurable, because the
cell holds no Activ. A cell with metal and no Activ has no N+ area to
judge, so it now passes LU.b with that reason, and a cell with neither
still fails.

38. MIM unit in mid-column splits the top-plate chain
=====================================================

Each Cf unit in the centre row of the capacitor array cut its column's
TopMetal1 chain, and no TopMetal1 wire fits between units. A TopMetal2
bypass beside each Cf spine rejoins the two halves.

39. Layout scripts that fail silently
=====================================

Under ``klayout -zz -r``, ``sys.exit("message")`` returns 0 and prints
nothing, so a script that found a bad netlist looked successful. The
scripts print to standard error and exit with 1. Without KLAYOUT_PATH the
kit's PCells are not found, and the scripts now say so.

40. pSD notch beside the lv PMOS PCell
======================================

The lv PMOS PCell draws its own pSD 0.3 um beside the device, while the
row's pSD started 0.2 um out, which left a 0.1 um notch (pSD.b, 2 errors).
The row's pSD now starts 0.45 um out.

41. Drawn bias units moved VCM
==============================

The bias layout draws every sink and master as 1 um units in common
centroid. The kit's narrow-width effect had skewed the schematic's 4, 2 and
1 um fingers by up to 25%, so the drawn block carried different currents
and put VCM 31 mV lower at tt and 37 mV lower at slow_cold. The lower-corner
ratio of codes 11 and 10 fell to 1.92 at slow_cold. The schematic now gives
each device its drawn finger count, and xva was widened from 0.5 to 1.25 um
to put VCM back (ratio 2.95, tail VSD 152 mV in the worst of 30 samples at
slow_cold).

42. LU.a and NW.e1 in the pseudo-resistor wells
===============================================

With one tie at the end of each long well, the kit's deck found P+ Activ
more than 20 um from a well tie in the 37 um tail well and the 75 um VDD
well. Ties are placed within a well wherever a run would pass 24 um. The
tail well was sized to its 0.5 um devices and enclosed its 1 um tie by
0.12 um against the 0.62 um that thick oxide needs, and it was grown.

43. nBuLay of facing well ties
==============================

The kit's well-tie cell draws nBuLay. The two pseudo-resistor pairs' ties
faced each other across the block centre 2.76 um apart on different nets,
against 3.2 um (NBL.c). The centre gap was widened.

44. Timestep too small as SETTLE rises
======================================

The settle_pulse transient stopped at 'timestep too small' a few
microseconds after SETTLE began to rise, in most runs tried, with the
trouble named on a well junction, an electrode node or a diode, whichever
held the last error. A DC sweep of SETTLE converged at every point, and the
run passed when the pull-up that lifts the settle node was left out, so the
fast edge on the settle switches and the replica gate is what the
second-order integration could not follow. More iterations, a looser
tolerance, trapezoidal integration, KLU and a larger gmin up to 1e-15 each
failed. First-order integration (maxord=1) passed at every corner and is
used in that bench.

45. Tail headroom and code 11 with every block drawn
====================================================

With every block extracted, the OTA tail VSD at slow_cold fell to 158.7 mV
nominal and 146.9 mV in the worst of 30 samples, against 150 mV, while the
ratio of codes 11 and 10 stood at 2.91 against 2.8. VCM sets both in
opposite directions: code 11 needs VCM for the pseudo-resistors' VSG, and
the tail needs it low. VCM was therefore kept, and the input pair's VSG was
lowered instead by shortening the bias's PMOS masters from 10 to 8 um, which
takes the OTA tail current down by about a fifth (worst sample 159.3 mV).
Masters of 13 um, tried first, raised the tail current and took the tail to
140 mV, because a longer master sets a higher gate voltage for the same
current.

46. Upper corner at the fast, low-supply, hot crossing
======================================================

The lower tail current put the upper corner at 242 Hz at fast_hot and
200.7 Hz at the ff, 1.08 V, 70 C crossing. One of the four band-limiting MIM
units a side was left out of the OTA, in its schematic and its drawing,
which gives 298 Hz at fast_hot and 249 Hz at that crossing.

47. Operating point of the held OTA bench
=========================================

In the planted capacitor fault's run, the model's held-OTA deck found no
operating point at slow_cold (gmin and source stepping failed), and the
transient fallback left a wrong bias, so the model bench stopped on a
negative gm and the fault went uncaught. The same deck converged in the
clean run, with held levels that differed in the eighth digit. The deck now
solves its operating point with a 1 pA absolute tolerance, because it takes
only small-signal admittances.

48. Operating point at the ff, 1.32 V, 0 C crossing
===================================================

After the band-limiting change, the ac bench at the ff, 1.32 V, 0 C crossing
found no operating point (gmin stepping, source stepping and the transient
fallback all failed). The same bench had converged there with four MIM
units a side. The case is listed in the crossings record and was not mended
then. Section 61 mends it.

49. Run time of the 1 s SETTLE hold
===================================

The settle_hold bench at 50 us steps and first-order integration passed
signoff's 30-minute limit at every corner. Its steps may now grow to 1 ms
and its limit is 60 minutes, which tt and slow_cold meet. At fast_hot it
did not finish within 60 minutes (an earlier run was stopped unfinished
after 42 minutes), so that case has no figure. The
bench stays outside CI, in ``make settle-edges``.

50. Operating point of the array with SETTLE low
================================================

The array's small-signal benches (array_cmrr, array_xtalk, array_noise)
found no operating point at tt with SETTLE low: dynamic and true gmin
stepping, source stepping and ngspice's transient fallback all failed, at
gmin 1e-18 and at 1e-15 alike. Newton's iteration did not converge from a
nodeset of every channel node at the channel's own operating point, nor in
1000 iterations, and 100 gmin steps and 200 source steps failed too. A 5 ms
transient start (optran) was stopped unfinished after 20 minutes of CPU. Cut
down, the same fixture converged by gmin stepping with one, two and five
channels on ideal reference currents, and failed with ten. With SETTLE high
the whole array converges. The benches now solve their operating point at a
relative tolerance of 1e-3 (gmin 1e-18 unchanged), at which dynamic gmin
stepping converges; they take only the admittances at that point, and the
channel outputs come within 0.2 mV of the channel's own operating point.

51. Deselected buffer pairs with a tail switch
==============================================

The buffer's first form switched each input pair's tail and left its drains
on the shared mirror and output nodes. A pair that lost its tail kept the
charge of its common source, which drained through the pair into the shared
nodes and pulled the next sample toward the previous channel, as the plan's
review foresaw (TREFA design review, DR-18). A floating common source was
also lifted by each output step through the gates on the output and leaked
back for hundreds of microseconds, which the output followed. Every pair
now sits on the shared tail and reaches the shared nodes through two
thick-oxide drain switches, which also serve as the selected pair's
cascodes; a deselected pair has its drains cut and carries no current.

52. Operating point of the scanned array
========================================

``array_scan`` found no operating point with SETTLE low, as the small-signal
benches did (section 50), and a transient needs a true operating point
rather than one at a looser tolerance. With SETTLE high the whole array
converges in about 15 s of CPU. The bench holds SETTLE high through the
operating point and releases it at 10 us with a 10 us edge, as a user pulses
it after power-up; the replica loop takes the gate bias back within about a
millisecond, and scanning starts at 1.5 ms.

53. Unknown clock through the input bridge of the controller's core
===================================================================

The controller's core in d_cosim first took CLK and RST_N through an
adc_bridge with a band between two thresholds. Every clock edge then passed
through an unknown level, and the kit's flip-flop models turn a clock edge
through an unknown level into an unknown state, so every output went
unknown after the first edge. The bridge now has one threshold, at half the
corner's supply.

54. Outputs of the controller's core at the operating point
===========================================================

d_cosim holds the core's outputs low until its first step, so at the
operating point SEL0, which is high under reset, came out low and the
buffer had no selected pair. The splitting script now inverts each net that
is high under reset on its way out of the core and restores it with a
digital inverter, so that the operating point sees the reset levels
(``make scan-cosim``, with ``SCAN_RESET_HIGH`` naming SEL0).

55. One Icarus run for the whole scan
=====================================

The Icarus simulation behind d_cosim cannot be started a second time in one
ngspice run, so the planned second run of ``array_scan`` with channel 0
stepped alone stopped at its start. The quiet frame, the frame with channel
0 stepped alone and the frame with every electrode stepped are now three
phases of one transient, each scanned at least 2.1 ms after its step, with
the clock stopped low between them.

56. Run time of the scan at an absolute tolerance of 1e-15
==========================================================

``array_scan`` at the configuration's absolute current tolerance of 1e-15 A
ran its first 0.1 ms for over 13 CPU minutes without finishing. The bench
integrates at first order and sets the tolerance to 1e-13 A, at which the
same 0.1 ms took 139 s and channel 0's output at 20, 50 and 99 us stayed
within 0.2 uV of a run at 1e-12 A.

57. The controller's gates at slow_cold
=======================================

The ``scan_gates`` bench, the controller's 58 cells as transistors clocked
over a frame and a slot, stops at 'timestep too small' on a clock edge at
slow_cold, with the trouble named at CLK and the step cut to 1.25e-19 s, so
its three rows at that corner have no figure. At tt and fast_hot it runs to
the end with first-order steps. Seven attempts at slow_cold, each with its
stop: the absolute current tolerance at 1e-13 A (a clock edge at 100 us);
the clock's edges moved 1.3 ns off the output grid (400 us); with that, 100
iterations a timepoint (400 us) or a truncation tolerance of 1 (112.5 us);
KLU at first order (87.5 us); trapezoidal integration (243.75 us); and KLU
at second order, which ran to the end at slow_cold (11 samples in scan
order, 11 select rises, 23.7 nA) but stopped on an edge at tt (100 us) and
fast_hot (375 us). The bench keeps first-order steps, and the three rows at
slow_cold stay open. The array benches run the same output cells through
every edge at every corner, with the core in Icarus.

58. Run time of the scan on first-order steps
=============================================

``array_scan`` at first order did not finish within signoff's 60 minutes at
any corner. A 2.05 ms slice took 1,273 s of CPU for 9,465 timepoints, and
a 16-period run with SETTLE held high showed why: a clock period in which
no output moved took 36 timepoints, and the two periods in which SAMPLE,
SEL and CH switched took 309 and 505, most of them picosecond steps across
each output cell's edge; the run took 398 s of CPU for 2,873 timepoints,
and 306 s with KLU at first order. With KLU and second-order steps it took
85 s for 1,099 timepoints, and the whole bench now runs in about 10 to 12
CPU minutes a corner. At slow_cold the second-order
steps then stopped as SETTLE fell over 10 us; SETTLE now falls over 100 us.
A truncation tolerance of 70 changed nothing (292 s). KLU is kept out of
``array_cmrr``: its operating point at a relative tolerance of 1e-3 gave a
nominal CMRR of 82.7 dB with KLU against 84.9 dB without.

59. The controller's netlist missing on a clean clone
=====================================================

On a clean clone, ``make test`` built the controller's core for d_cosim but
not its gate netlist as transistors, so every array bench that includes it
(array_cmrr, array_xtalk, array_noise and scan_gates) failed with a missing
include, while the runs in a working tree, which held the netlist from an
earlier build, passed. The sign-off target named the netlist by a variable
defined further down the Makefile, which make expands to nothing when it
reads a rule's prerequisites. The target now names the phony target
``scan-netlist``.

60. CI time with the array
==========================

With the array's configuration, ``.ci/run`` on a clean clone took 40
minutes of wall time and 259 CPU minutes on 8 cores, against an aim of 30
minutes and about 200 CPU minutes; on 2 cores it would pass the 120-minute
cut. ``array_cmrr`` at slow_cold took 96 of those minutes: each of its five
samples solves the array's operating point twice, at a relative tolerance
of 1e-3, by dynamic gmin stepping, about ten minutes each. One attempt is
recorded. KLU found one nominal operating point at slow_cold in 33 s
against 194 s, and the five samples at slow_cold in 211 to 232 s each
(worst 81.03 dB), but at tt two of the five samples lost their operating
point with KLU (gmin stepping and source stepping failed, and the
transient fallback ran past 11 minutes), and KLU moved the nominal tt
figure from 84.92 to 82.74 dB. The bench keeps the default solver, and the
CI time stays open.

61. Layout fault patches after the primitives moved
===================================================

The layout faults of the core and of the pseudo-resistor block patch their
drawing scripts with a few lines of context. Once the four block scripts
called the shared drawing primitives with the target cell as their first
argument, the pseudo-resistor patch no longer applied, because its context
held the old calls, and the core's applied only with fuzz. The faults check
would have failed on a fault that could not be planted. Both patches were
written afresh against the new scripts, and each is still caught by LVS of
its own configuration.

62. Bottom pins past the macro's edge
=====================================

The first drawn macro measured 550.0 by 348.2 um. HPSEL0, HPSEL1, SETTLE and
IREF were drawn as Metal3 wires from the bottom edge, and a wire ends half
its width past each of its end points, so every bottom pin reached 0.2 um
below the edge. The pins now start half their width above it, and the macro
measures 550.0 by 348.0 um.

63. A mismatch sample of the ac bench without its operating point
=================================================================

In ``signoff sim signoff/trefa.toml ac --corner tt`` with the channel
extracted as one macro, sample 2 of 30 found no operating point at HPSEL 00
at a gmin of 1e-18: dynamic gmin stepping, true gmin stepping and source
stepping failed, and ngspice went on from its fallback with VCM at 0.224 V,
both outputs at 7 mV, a gain of -0.93 dB and a tail VSD of 1188 mV. The tail
headroom row took that sample as met. The same deck at a gmin of 1e-15 finds
VCM at 0.457 V, the outputs at 0.448 V and a tail VSD of 197 mV, so the
circuit has its operating point and the solver loses it, as at the ff,
1.32 V, 0 C crossing (TREFA design review, DR-21). With each block extracted
on its own, samples 1 and 2 converge, but the flat netlist of the macro
draws other mismatch values for the same seed. The start of section 67,
a first solution at gmin 1e-16 whose outputs and VCM become nodesets,
mends it: in CI's sign-off run on the macro, sample 2 gives a tail VSD of
193.4 mV at tt, and no run of the channel takes the transient fallback.

64. A model offset of zero from the nominal devices
===================================================

The model took its output offset from the operating point of its OTA
bench, which with nominal devices gave 0 mV at every corner, so every
model instance, the ten of the array's model among them, carried the same
zero offset. The offset of a real channel comes from mismatch alone. The
``offset`` bench now prints v(OUTP) - v(OUTN) at the operating point, ``make
offset`` runs it over 30 mismatch samples at each corner with every block
extracted (standard deviation 0.38 to 0.43 mV, mean within 0.02 mV of
zero), and the model draws each instance's offset from that corner's mean
and standard deviation, with a seed of its own.

65. Magic's box around a drawn block
====================================

Magic's LEF abstract of trefa_bias, written straight from its GDS, gave a
size of 75.64 by 70.37 um, where the GDS measures 75.64 by 70.27 um,
because Magic's own box reaches 0.1 um below the drawing through a layer
that it derives as it reads the GDS. The LEF script now reads the cell's
box from the GDS with KLayout and gives it to Magic as the cell's fixed
box, which the abstract takes as its size.

66. Resolution of the well bench
================================

The well bench solves two copies of the channel in one operating point,
one with the three well-junction estimates and one without. At fast_hot
the wells moved OUTP by -7.1 uV and OUTN by -5.1 uV, a differential shift
of -1.95 uV, while the copy without wells, which is symmetric, showed an
output offset of its own of 0.67 uV. A relative tolerance of 1e-5 or
tighter, to resolve the difference, lost the operating point (gmin
stepping, source stepping and the transient fallback failed). The bench
keeps the configuration's tolerance and prints the bare copy's offset, so
the differential shift is read against it. The common-mode shifts of about
6 uV lie above it.

67. Operating point at the ff, 1.32 V, 0 C crossing, mended
============================================================

The loss of the operating point that section 48 records was rerun on the ac
bench with every block extracted (the three well-junction estimates in
place): dynamic and true gmin stepping, source stepping and the transient
fallback failed twice, after 568 s of CPU. The same deck, run by ngspice 45
with its operating point alone, showed the following.

- ``option gmin=1e-15`` inside ``.control`` takes effect: the operating
  point converged by dynamic gmin stepping in 2.9 s, with OUTP and OUTN at
  0.601 V and VCM at 0.613 V.
- A second ``op`` does not start from the first one's solution. After
  ``option gmin=1e-18`` it began gmin stepping from zero and failed as
  before.
- Nodesets on every node at the 1e-15 solution gave the solution at 1e-18 in
  14 iterations, and the ac analysis that followed needed no stepping. Nodesets
  on OUTP, OUTN and VCM at that solution, or on OUTP and OUTN alone at
  0.6 V, let dynamic gmin stepping converge.
- Nodesets of 0.3 V on OUTP and OUTN made gmin and source stepping fail,
  and the transient fallback then returned a false operating point with
  both outputs at 8 mV. At gmin 1e-15 the same 0.3 V nodesets did no harm.

The nodesets are therefore taken from a solution, never from a fixed guess.
Every channel bench includes ``benches/start.spice``, whose own control
block runs before the bench's: it solves the operating point at a larger
gmin, passes chosen nodes to their nodesets by ``alterparam``, and calls
``reset``, which restores the configuration's options (gmin 1e-18) and
clears the saves, so every bench saves its nodes after it. ngspice 45 reads
an ``.include`` inside ``.control`` and runs the control blocks in the order
of the deck.

The first form of the start took its first solution at gmin 1e-15. In
``make crossings`` that solution failed at ff_high_cold with 15 nA of
reference current, and the transient fallback left both outputs at 6 mV and
VCM at 0.24 V. The bench's own operating point still converged from those
nodesets, but only by chance. At that point the first solution failed at
gmin 1e-15, 1e-14, 1e-13 and 1e-12 alike, with 0.45 or 0.6 V nodesets or
none, and converged at 1e-16. Over the three corners and the four crossings
at 15, 20 and 25 nA, a first solution at 1e-16 converged at every one of the
21 points without the fallback. The start now solves at gmin 1e-16, and it
stops the run with an error when either output of its first solution lies
within 0.1 V of a rail, since only the fallback leaves it there.

With nodesets on the outputs alone, the ac bench's 30 mismatch samples at
slow_cold then lost sample 27: its first solution converged, but the
operating point at 1e-18 fell to the transient fallback, with VCM at
0.16 V instead of 0.26 V, where the same sample converges without any
nodeset. The operating point alone was then run for the 21 points above
and the ac bench's 90 samples at the three corners. With nodesets on OUTP,
OUTN and VCM, or on OUTP, OUTN and IREF, every one of the 111 converged
without the fallback, and with the outputs alone all but that sample. The
loop bench at ff_high_cold told the two apart: with OUTP, OUTN and IREF its
first solution failed at 15 nA and its operating point at 20 nA, while with
OUTP, OUTN and VCM both converged at 15, 20 and 25 nA.

The failures point at the kit's isolbox: without the three estimates the
deck converges, and when a start from zero failed (section 69) ngspice named
the isolbox's inner diode as the trouble. Each isolbox holds six diodes
between its shorted isosub and NWell terminals, one of them with a 500 kOhm
series resistance and so an internal node, and ngspice starts every diode at
its critical voltage, far in forward bias, whatever the nodes around it
hold. The start therefore holds the three nodes that carry the estimates
(OUTP, OUTN and VCM) while Newton's iteration begins. The loop bench places
the blocks itself, so it carries the same lines on its own VCM net. The
benches then converge at the crossing with and without the well-junction
estimates, at 15, 20 and 25 nA, the ac bench in about 20 s.

68. Noise plots renumbered by the start
=======================================

Once the start was included, the noise bench lost its integrated figures
at every corner, because the ``reset`` in the start made ngspice number the
noise plots 2 and 3, and ``setplot noise2`` chose the spectra. The noise
bench now reads the integrated plot that the analysis leaves current, and
the density bench takes the plot before it.

69. Output nodesets in the starts from zero
===========================================

In the first run of ``make crossings`` with the start, the 100 ms supply
ramp of the startup bench at ss, 1.32 V, 0 C stopped at 'timestep too
small' at 15 and 25 nA of reference current. A transient with ``uic``
begins each node that has a nodeset at that nodeset, so the outputs started
at their operating point with the supply at 0 V. The startup and settle_ramp
benches now set every nodeset to 0 V, and reset, after their operating
point and before the starts from zero. Every node then begins at 0 V as
before. At tt the startup bench gives the figures of the bench without the
start to every printed digit, and settle_ramp's errors from its operating
point move by under 0.07 mV, as in section 67.

70. Upper corner with the reference current 25% low
===================================================

The upper corner follows the OTA's tail current, and so the reference
current. With three 38 um band-limiting units a side it spanned 192.2 Hz
(ff, 1.08 V, 70 C, 15 nA) to 513.4 Hz (ss, 1.32 V, 0 C, 25 nA) over the
three corners and the four crossings, every block extracted, below the
window's 200 Hz at one end. The spread (a ratio of 2.67) fits the window (a
ratio of 3) only when centred. Units of 35.5 um (1.9 pF, 13% less) give
211.4 to 563.1 Hz, a margin of 6% at each end, and put the upper corner at
tt from 320.5 to 352.1 Hz at 20 nA. The drawing keeps its 40 um sites, and
LVS and DRC of the core still pass.

71. Operating point of the array with the channel drawn as one macro
=====================================================================

Once the array simulated each channel from the extracted macro,
``array_cmrr`` at slow_cold lost its operating point with SETTLE low even
at a relative tolerance of 1e-3: dynamic gmin stepping, true gmin stepping
and source stepping failed, and the transient fallback ran past the
bench's 30 minutes (``signoff sim signoff/trefa_array.toml array_cmrr
--corner slow_cold --samples 0``). The circuit has its operating point,
as the channel's benches showed at the ff, 1.32 V, 0 C crossing. The
array benches with SETTLE low (``array_cmrr``, ``array_xtalk`` and
``array_noise``) now include ``benches/array_start.spice``, which solves
the array once at gmin 1e-16 and gives the twenty channel outputs of that
solution as nodesets for the solution at gmin 1e-18. A first solution at
gmin 1e-15 with the configuration's tolerance of 1e-4, and one at gmin
1e-12, each lost a tt mismatch sample. With the start, ``array_cmrr``
takes about 470 s of CPU at slow_cold (nominal run), where a sample took 1,100 to
1,200 s before the macro.

72. The array's CMRR bench in CI with the macro
===============================================

In ``.ci/run`` on a clean clone with the array start of section 71, which
seeds only the twenty channel outputs, ``array_cmrr`` gave no value in 6 of
its 15 runs, and ``signoff run signoff/trefa_array.toml`` failed. Mismatch
sample 5 at tt lost the bench's own operating point at gmin 1e-18 after a
good first solution (gmin stepping and source stepping failed, and the
transient fallback ran past 30 minutes). The five samples at slow_cold each
solved the first solution and then spent the rest of their 30 minutes in
the gmin stepping of the bench's operating point, on a machine that ran
eight benches at once; the nominal run alone had taken 469 s. Samples 1 to
3 at tt, tried alone before, had converged. The channel's benches showed
the same loss with nodesets on the outputs alone (section 67), and held
every sample once VCM was seeded as well. Seeding each channel's VCM in the
array start as well (``signoff sim signoff/trefa_array.toml array_cmrr
--corner tt --samples 5``) mended sample 5 at tt but lost sample 3 the same
way, and the slow_cold samples were still in gmin stepping after 18
minutes, so that change was taken back. The bench stayed without a start
that holds every sample, and CI failed on it (mended in section 73).

73. The array's operating point seeded at every node
====================================================

Four more starts were tried on ``array_cmrr`` (``signoff sim
signoff/trefa_array.toml array_cmrr --samples 5``), each from the first
solution at gmin 1e-16.

- Nodesets on each channel's ten nets (outputs, reference current, VCM,
  GP, GN, VCMFB, IBP, IBPC and IREP, a hundred in all): samples 1, 2, 4
  and 5 at tt converged, each operating point still by gmin stepping, and
  sample 3 at tt failed gmin and source stepping.
- The same with a conductance of 1e-18 S from every node to ground
  (``option gshunt=1e-18``) for the bench's operating points: sample 3 at
  tt failed the same way.
- Nodesets on every node (6,191 nodes, written by ``wrnodev``) at the first
  solution of sample 3 at tt: the operating point at gmin 1e-18 converged
  without any stepping. Subsets of them did not: the channels' 530 named
  nets alone, or the 100 nets above with every node outside the channels,
  or the named nets with the controller's nodes but without the buffer's
  and the distributor's, each fell back to gmin stepping. In the first
  solution 43 inner nodes of the controller's cells sat away from both
  rails, at 0.05 to 0.2 V or near 1.0 V, as nodes that only leakage sets
  do.

No fixed list of nets can name every node of the extracted macro and of
the synthesised controller, so ``benches/array_start.spice`` now writes
every node voltage of the first solution and the expanded circuit
(``listing r``) into the run folder, joins them with each ``.ic`` made a
``.nodeset``, and loads that circuit with ``source``. The expanded circuit
carries each device's mismatch draw as a number: sample 1 at tt gave
87.2559 dB from the loaded circuit against 87.2604 dB from the bench's
own, every channel within 0.03 dB, the difference the tolerance of 1e-3
leaves. ``listing r`` drops ``.temp``, so the start reads the temperature
from a probe source (``temper``) and sets it again; the loaded circuit ran
at 0 C at slow_cold. A first try of ``source`` with two files failed,
since ngspice joins them in a temporary folder under HOME, which may be
missing, so one ``sed`` pass writes one file.

The first solution at slow_cold took about 10 minutes of CPU with the
Sparse solver (708 s for the whole of sample 1) and still more than 6
minutes at gmin 1e-14 or 1e-12. With KLU it took about 2 minutes (163 to
202 s for the whole of each of the five samples at slow_cold), but at tt sample 1 its
gmin and source stepping failed and ngspice went on to its transient
fallback (stopped after 8 minutes in it), where Sparse had found the first solution in each of 33 runs
over the three corners, that sample among them. KLU also can't hold a nodeset on a node without a diagonal entry
(with it the loaded circuit's analyses failed, and the CMRR read 0 dB).
The start therefore keeps Sparse. With it, ``signoff sim
signoff/trefa_array.toml array_cmrr --samples 5`` at each corner gave a
value in all 15 runs, the bench's own two operating points without
stepping: the worst channel's CMRR was 86.53 to 88.27 dB at tt, 85.42 to
87.51 dB at slow_cold and 87.71 to 89.18 dB at fast_hot, in 142 to 197,
420 to 667 and 142 to 185 s of CPU a sample. ``array_xtalk`` gave -69.17,
-71.80 and -67.20 dB and ``array_noise`` 4.39, 4.09 and 4.87 uVrms at tt,
slow_cold and fast_hot with the same start, as before it. In the next
``.ci/run`` on a clean clone every one of these runs gave the same figures,
and ``signoff run signoff/trefa_array.toml`` ended SIGNOFF OPEN with only
the rows of ``signoff/pending`` open.

ngspice's ``rusage time`` counts the analyses of the loaded circuit only,
so the start prints the first circuit's time before the load, and
``benches/cpu_time.py`` adds the last figure of each circuit.
