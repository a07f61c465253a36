..
   ----------------------------------------------------------------------------
   design_review.rst   Plan review findings and the runs that cover them
   ----------------------------------------------------------------------------

=====================
TREFA plan review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
The table below keeps each finding that held, its severity, the fix taken and
the bench or run that covers it, with what that run showed at tt. Every
figure is from the schematic, run with ``signoff sim signoff/trefa.toml
BENCH --corner tt`` unless another run is named. ``cmstep`` and
``tone_step`` carry no row, so the sign-off skips them, and ``make records``
runs them. The corner parts of these runs come with the corners.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result at tt
   * - DR-1
     - Thin-oxide PMOS leaks tens of picoamps into GP and GN, so the pseudo-resistor corner moves to hundreds of hertz.
     - high
     - Input composites, their VCM replica and the CMFB pairs are sg13_hv_pmos. The pseudo-resistors moved to sg13_hv_pmos too, because a thin-oxide 0.15/0.5 um device leaked 75 to 110 fA at fast_hot.
     - ``ac`` printed the DC current through each pseudo-resistor (``ipr_p_fa`` 0.23 fA, 1.42 fA at fast_hot) and v(GP) - v(OUTN) (``vpr_p_mv`` -0.55 mV) on the first channel. The currents now come from ``pr_currents``, run on the schematic by ``make schematic``, because an extracted block renumbers its devices. It gives 0.24, 0.066 and 0.86 fA through the device, and 0.24, 0.066 and 1.54 fA into GP, at tt, slow_cold and fast_hot. ``noise`` prints each device's share.
   * - DR-2
     - VCM has no defined drop and is loaded by IREP, so VCM and the tail headroom collapse at slow_cold with HPSEL 11.
     - high
     - VCM is VDD less the VSG difference of two PMOS at a density ratio of 400, less one hv input replica. The pseudo-resistor replica makes its own VCM-level node, and VCM drives gates only.
     - ``ac`` prints VCM and the tail VSD at HPSEL 00 and 11: 0.443 V and 205 mV at both. ``tone_step`` steps HPSEL 00, 11, 00 during the tone: 205 mV tail VSD at 11, then 39.38 dB gain and 52.3 dB residue. The rows ``tail_headroom_00`` and ``tail_headroom_11`` hold the tail VSD at 150 mV (6 UT) or more over 30 mismatch samples at every corner. On the extracted core the worst sample gives 184.4, 156.9 and 224.2 mV at HPSEL 00 and 183.9, 156.8 and 223.0 mV at 11, at tt, slow_cold and fast_hot (``signoff sim signoff/trefa.toml ac``). The first run missed at slow_cold by 0.1 mV, and the bias sinks were lengthened (TREFA design notes, section 22).
   * - DR-3
     - Inputs charge through femtoamps for minutes after power-up, and a settle time on the output common mode alone cannot see it.
     - high
     - A power-on fast settle closes hv NMOS switches across the pseudo-resistors and pulls their gates low. Its timer is held while the supply is under the detector level and while the supply still rises, then runs for about 10 ms.
     - ``startup`` takes its targets from a separate operating point and counts settling only once the fast settle has let go: 21 ms with the inputs at 0 V and at VDD, and 17 ms after the end of a 100 ms ramp. The 10 Hz gain after settling is 39.48 dB in all three starts.
   * - DR-4
     - A voltage break at VCMFB hides the common-mode loop's second pole.
     - medium
     - Both loops are measured by Tian's double injection: the differential loop at the OTA outputs, the common-mode loop in series with the CMFB output pin, which leaves the load gates on their diode. A 1 pF feedforward capacitor from each output to VCMFB was added after the first run gave 51 degrees.
     - ``loop``: 93.6 degrees differential, 68.2 degrees common mode. ``cmstep``: 5.4% overshoot for a step into VCMFB and 21.9% for a step into both outputs.
   * - DR-5
     - A diode replica cannot saturate at femtoamp density, so the lower corner is set by leakage and the codes merge.
     - medium
     - The replica is held about 4 UT below its own VCM-level source by a stronger self-cascode, and a small loop sets its gate.
     - CI's ``signoff run signoff/trefa.toml``, the macro extracted: 0.174, 0.801, 3.68 and 14.1 Hz at tt (ratios 4.60, 4.59 and 3.83). At slow_cold the ratios are 4.81, 4.55 and 2.91, within 30%. The first cut's ratios at slow_cold (4.4, 2.6 and 1.4) are of the pseudo-resistors before the attempts of the TREFA lower-corner selection, section 2, which widened the devices and the replica; that cut was not rerun. At fast_hot the ratios are 2.32, 3.50 and 3.59, and at the two hot crossings 01 over 00 lies between 2.11 and 2.67 (``make crossings``, TREFA channel at the crossings, section 3): at 70 C each pseudo-resistor device keeps a conductance that its gate cannot remove, which lifts code 00. That ratio stays open in ``signoff/pending``.
   * - DR-6
     - Cgd across Cf and a wrong slope factor move the gain and the upper corner.
     - medium
     - Cf is two 200 fF units and Cin 200 units. The band-limiting capacitors were sized on the simulated gm.
     - CI's ``signoff run signoff/trefa.toml``, the macro extracted: 39.53, 39.49 and 39.48 dB, and an upper corner of 351, 377 and 326 Hz. ``make crossings`` runs ac, noise, loop and startup at the four crossings of the specification's ranges with 15, 20 and 25 nA of reference current, the macro extracted, and every locked row holds at each of them: gain 39.45 to 39.53 dB, upper corner 210.9 to 561.3 Hz, input noise at most 5.32 uVrms, margins of at least 92.4 and 65.7 degrees, settling within 33.8 ms (TREFA channel at the crossings, section 3).
   * - DR-7
     - NMOS load flicker was missing from the noise budget.
     - medium
     - The loads have 256 um2 of bottom gate each, and the input devices 320 um2.
     - ``noise``: 4.01 uVrms. The flicker shares are 1.52 uVrms for each input bottom device and 1.61 uVrms for each load bottom device, so the loads now weigh as much as the input pair.

2. Second review
================

A second reading of the plan raised the cases below. Each was run as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, and result
   * - 2.1
     - The startup figure passes although the fast settle never works, because the final values come from the end of a run too short for femtoamp currents to move anything.
     - The targets come from a separate operating point of the same netlist, corner and supply. A start that has not settled by the end of its 300 ms window prints 300 ms, and the 10 Hz gain after settling is a row of the project's own (``startup_gain``, 38.5 to 40.5 dB).
     - Shown with 1.5 TOhm resistors standing in for the pseudo-resistors: ``settle_ms`` 300 in every start. With the block in place: 21 ms at tt.
   * - 2.2
     - On a 100 ms supply ramp the fast settle ends before VCM exists.
     - The timer is held discharged below the detector level and while the supply still rises. ``startup`` runs a 100 ms ramp too, timed from its end.
     - Without the ramp hold the 100 ms ramp did not settle at fast_hot (the detector let go at 0.53 V). With it: 17 ms at tt, 31 ms at slow_cold and 8 ms at fast_hot after the end of the ramp.

3. Review of the first channel and the layout plan
==================================================

The first channel was read and rerun, and the layout plan reviewed, after
the first cut. The table below keeps each finding, the fix taken and the run
that covers it. Figures marked schematic are from the whole channel on its
schematic; figures marked extracted are from the channel with trefa_ota and
trefa_cmfb simulated from their extraction and the other blocks on their
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-8
     - The MOS models leave out the junction of an n-well to the substrate, and the wells of the pseudo-resistor middle nodes and of the replica sit on nodes carried by femtoamps.
     - high
     - Every n-well on a node carried by less than 1 nA has an estimate of its junction in the schematic (the kit's isolbox, isosub tied to NWell, sized as drawn). Each pseudo-resistor pair's well is tied to its output-side terminal (OUTN for the GP side) and the replica's well to VCM.
     - ``signoff sim signoff/trefa.toml ac --corner fast_hot --samples 0``, schematic. Without junctions: v(GP) - v(OUTN) -3.28 mV, 1.47 fA into GP, tail VSD 252.0 mV, f_lower 0.192, 0.830, 3.76 and 14.6 Hz at the four codes. Junctions added, wells unmoved: -212.6 mV, 0.86 fA, 461.0 mV, 0.0237, 0.558, 3.94 and 14.9 Hz, and 0.28 dB less gain. Wells moved: -2.06 mV, 1.48 fA, 251.0 mV, 0.298, 1.03, 4.35 and 16.5 Hz, 39.405 dB. ``startup`` after the move: 21.2, 34.2 and 13.2 ms at tt, slow_cold and fast_hot.
   * - DR-9
     - A 50 mV electrode step leaves the channel saturated for seconds.
     - medium
     - None within the pins. The recovery is measured and stated in the datasheet.
     - ``recovery`` (``make datasheet``, extracted, 10 s runs): the 10 Hz gain is back within 1 dB 0.2, 0.7 and 0.1 s after the step at tt, slow_cold and fast_hot, every block extracted. The saturated output drives the pseudo-resistor hard on, and at tt v(GP) - v(GN) falls from 26 mV to under 1 mV within 31 ms, so the case's seconds do not occur. SETTLE (section 5) now clears such a step in about a millisecond.
   * - DR-10
     - The linear input range is a few millivolts at slow_cold.
     - medium
     - None now. The distortion against amplitude is measured and stated in the datasheet.
     - ``linearity`` (``make datasheet``, extracted): HD3 reaches 1% at 3.81, 1.73 and 2.94 mV peak at tt, slow_cold and fast_hot, every block extracted.
   * - DR-11
     - A model gain with Cf from the bank alone misses the OTA's own capacitance across Cf.
     - high
     - The model uses Cf plus the OTA's input-to-opposite-output capacitance, taken from a bench of the extracted OTA.
     - ``model`` (``make model``): C_fb is 7.37, 7.20 and 7.57 fF on the extracted OTA at tt, slow_cold and fast_hot, and with every block extracted the model's 20 Hz gain differs from the transistors' by 0.012, 0.010 and 0.019 dB.
   * - DR-12
     - A circuit fault that patches the CMFB schematic changes nothing that is simulated once the CMFB is drawn.
     - high
     - The channel's circuit fault doubles the width of the IBP sink in trefa_bias. The CMFB slip is a layout fault of the core: its patch swaps the sensing pairs' drains in the drawing script, and its build reruns the script.
     - The doubled IBP sink gave f_upper 678.5 Hz at fast_hot on the schematic, outside 200 to 600 Hz. A second circuit fault drops the last unit of every bank in the capacitor generator (Cf of one unit), which gives a model gain of 45.07 dB at tt and fails the project's own row on the model's gain. The faults checks of both configurations run in CI. Once every block was drawn, the faults moved as DR-20 describes.
   * - DR-13
     - The replica's self-cascode partner sits in a leaking well of its own, which pulls the replica drain down.
     - low
     - The partner was removed and the replica runs saturated with its drain on VSS (the lower-corner record holds the three attempts that led there).
     - ``ac`` prints the replica VSD: 442, 262 and 641 mV at tt, slow_cold and fast_hot, schematic.
   * - DR-14
     - On the extracted core the per-device noise vectors no longer exist, and ngspice only warns.
     - low
     - ``noise.sp`` no longer names schematic devices. ``make noise-shares`` runs the noise bench on the schematic at the three corners, and ``noise_shares.py`` sums the shares by device group, failing on an empty group or on shares that do not add up to the total.
     - See section 4.

4. Review of the whole channel drawn and SETTLE
===============================================

The plan for drawing the three remaining blocks and for the SETTLE pin was
reviewed by one more reviewer with no part in it. The findings that concern
the channel are kept below (DR-16 to DR-18 concern the ten-channel array and
get their rows with it). Extracted here means every leaf block simulated from
its extraction, with the estimated wires between the blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-15
     - Flipping the MIM plates in the drawn banks would put the kit's series resistors of the PLUS plates on GP and GN, which gave a false operating point before.
     - high
     - Every unit keeps its MINUS (Metal5) plate on GP or GN, as the schematic has it, and the drawing script says why.
     - ``signoff run signoff/trefa_caps.toml`` (ac, trefa_caps alone extracted): v(GP) - v(OUTN) -0.61, -0.15 and -1.63 mV at tt, slow_cold and fast_hot, and the 20 Hz gain 39.40, 39.37 and 39.33 dB. With every block extracted (``signoff run signoff/trefa.toml``): -0.56, -0.13 and -1.57 mV. The banks add 272 fF from GP to the substrate, as extracted.
   * - DR-19
     - The well-junction estimates cannot stay inside a drawn trefa_pseudores, because its extraction has no well junction and LVS finds nothing drawn to match them.
     - low
     - The estimates on OUTP, OUTN and VCM moved into ``trefa_channel``, sized from the drawn wells (4.9 by 7.64 um for each pair, 20.94 by 7.64 um for the replica). The amplifier's tail well (39.0 by 2.24 um) leaks about 1 pA at 70 C, 0.3% of its 312 pA, which the schematic states beside the device.
     - ``signoff sim signoff/trefa_pseudores.toml ac --corner fast_hot``. Schematic (``--schematic``): v(GP) - v(OUTN) -1.62 mV, lower corner 0.388, 0.863, 2.92 and 10.6 Hz at the four codes. trefa_pseudores extracted: -1.65 mV, 0.382, 0.855, 2.91 and 10.4 Hz.
   * - DR-20
     - Both earlier circuit faults patch blocks that are now drawn, so they would change nothing that is simulated.
     - high
     - Each circuit fault is a slip that the drawing follows. The capacitor generator fault drops one unit of every bank, and its build regenerates the netlist and redraws trefa_caps from it. The bias fault doubles the IBP sink in the netlist, from which trefa_bias is redrawn. Both stay LVS-clean. The core keeps its layout fault (CMFB drains swapped), and trefa_pseudores gains one (each pair's well tie drawn to the middle node).
     - The capacitor fault fails ``model_gain_band`` in ``signoff/trefa.toml``, a figure of the model (44.92 to 45.03 dB at the three corners, against 38.5 to 40.5 dB). The bias fault fails ``bias_power`` in ``signoff/trefa_bias.toml`` (554.8 nW at tt, against 500 nW). LVS catches both layout faults, in ``signoff/trefa_core.toml`` and ``signoff/trefa_pseudores.toml``. Every faults check runs in CI.

5. SETTLE at the edges of its use
=================================

SETTLE was run outside CI at the edges of its use, with every block
extracted, by ``make settle-edges``. The results are listed below.

Each case is run at tt, slow_cold and fast_hot. The ramp case ties SETTLE
to the supply through its 100 us ramp from zero and releases it 50 ms later,
under the 10 Hz tone, and compares the levels 150 to 250 ms after the release
with a separate operating point (bench ``settle_ramp``). The hold case holds
SETTLE high for 1 s under the tone (bench ``settle_hold``). The HPSEL 11
case is ``settle_pulse`` with both select pins high (``--at hpsel=1``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Ramp: 10 Hz gain after release
     - 39.54
     - 39.48
     - 39.50
     - dB
   * - Ramp: output common mode against its final value
     - -1.5
     - -1.3
     - -1.6
     - mV
   * - Ramp: v(GP) - v(OUTN) against its final value
     - 2.3
     - 2.2
     - 5.5
     - mV
   * - Hold: 10 Hz output while held, over the input
     - -58.9
     - -58.8
     - not finished
     - dB
   * - Hold: 10 Hz gain change, 50 to 150 ms after release
     - 0.012
     - 0.015
     - not finished
     - dB
   * - HPSEL 11: 10 Hz gain before the step
     - 34.47
     - 35.45
     - 35.42
     - dB
   * - HPSEL 11: 10 Hz gain change after the pulse
     - 0.024
     - 0.044
     - 0.077
     - dB

In every case the channel settles within the 10 mV of the start-up row and
returns to its gain. While SETTLE is held, the tone reaches the output about
59 dB below the gain path, so the channel is off as intended. The 10 Hz
gain at HPSEL 11 is low because that code puts the lower corner at 12 to
14 Hz. The hold case at fast_hot did not finish within signoff's 60-minute
limit (an earlier run was stopped unfinished after 42 minutes), so it has no
figure there and was not checked at that corner.

6. Noise shares
===============

The shares below come from ``make noise-shares``, the noise bench on the
schematic of the whole channel at each corner, summed by device group by
``noise_shares.py``. Each figure is the input-referred noise of the group
over 1 to 200 Hz in uVrms, with its share of the total noise power.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Group
     - tt
     - slow_cold
     - fast_hot
   * - Input pair, bottom devices
     - 2.58 (40.7%)
     - 2.48 (42.4%)
     - 2.74 (38.6%)
   * - Input pair, top devices
     - 1.53 (14.3%)
     - 1.49 (15.4%)
     - 1.61 (13.3%)
   * - NMOS loads
     - 2.67 (43.6%)
     - 2.44 (40.9%)
     - 2.98 (45.9%)
   * - Pseudo-resistors
     - 0.40 (1.0%)
     - 0.33 (0.8%)
     - 0.58 (1.7%)
   * - Electrode resistors
     - 0.29 (0.5%)
     - 0.27 (0.5%)
     - 0.31 (0.5%)
   * - CMFB, bias and the rest
     - under 0.001
     - under 0.001
     - 0.003
   * - Total
     - 4.04
     - 3.81
     - 4.40

The loads weigh as much as the input pair, as DR-7 expected. The extracted
core gives the same totals (4.04, 3.81 and 4.40 uVrms in the sign-off run),
but names no devices, so its shares are not taken.

7. Review of the array plan
===========================

The array's plan was reviewed with the channel's drawing plan (section 4),
and three findings concern the array. Each is kept below with its fix and
the runs that cover it. Every run is ``signoff sim
signoff/trefa_array.toml BENCH --corner CORNER`` unless CI's ``signoff
run`` is named, with the channels' five
leaf blocks simulated from their extraction and the distributor, the buffer
and the controller's output cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-16
     - In the first timing table the ADC sampled at the fall of SAMPLE, the edge that moves SEL and CH, and a reset in cycle 3 made a sample of its own.
     - high
     - The ADC samples and reads CH at the rising edge of SAMPLE at the start of cycle 3, 37.5 us after SEL moved, and SEL and CH hold through cycle 3. SAMPLE has a flip-flop of its own and leaves reset low; a reset only lowers it. The channel count is a Johnson counter, so no select glitches at a slot edge.
     - ``scan_bench`` (Icarus, ten channel models and a buffer model): 250 samples checked at the rises of SAMPLE, 0 failed; the planted fault (SAMPLE one cycle early) fails it. ``scan_reset`` (Icarus): 8 resets, cycle 3 among them, 0 unknown outputs, 0 SAMPLE rises made by reset, 0 level errors. ``scan_gates`` (the 58 cells as transistors) at tt: 11 SAMPLE rises, 11 select rises, 0 sequence errors, 37.8 nA; at slow_cold it stops on a clock edge and stays open (TREFA design notes, section 57).
   * - DR-17
     - The array benches as first planned would cost about five CPU-hours, each run past signoff's 30 minutes.
     - high
     - The controller is clocked only over the scanned frames, with its core in Icarus through d_cosim and its 15 output cells as transistors; the three scanned frames are phases of one transient. The scan integrates at second order with KLU, at an absolute current tolerance of 1e-13 A, because first-order steps spent hundreds of picosecond steps on each output edge (TREFA design notes, sections 55, 56 and 58).
     - A 2.05 ms slice of ``array_scan`` at first order (0.55 ms of it scanned) took 1,273 s of CPU for 9,465 timepoints, and the whole bench at first order did not finish in 60 minutes at any corner. As built, with the channel drawn as one macro, ``array_scan`` takes 673, 618 and 696 s at tt, slow_cold and fast_hot in CI's ``signoff run``. In the same run ``array_cmrr`` takes 152 to 177 s a sample at tt, 433 to 653 s at slow_cold and 134 to 159 s at fast_hot (5 samples a corner), and the timed array benches 134 CPU minutes in all (181 before the macro, when each sample found two operating points by gmin stepping). The whole of ``.ci/run`` took 37 minutes of wall time and 231 CPU minutes on 8 cores, over the aim of 30 minutes and about 200 CPU minutes, and stays open (README, section 5); array_cmrr at slow_cold, whose samples each find their first solution at 0 C by gmin stepping, is the largest share (47 minutes).
   * - DR-18
     - A pair that only loses its tail drains its common-source charge into the shared nodes and pulls the next sample about -50 dB toward the previous channel; the reference electrode's Rs adds crosstalk that a step read 2.3 ms later cannot see.
     - medium
     - Each pair sits on the shared tail and reaches the shared nodes through two thick-oxide drain switches; a deselected pair has its drains cut. Crosstalk of one aggressor is a row of the project's own, in the transient and by .ac.
     - ``muxbuf_pull`` at tt: -102.3 dB. ``muxbuf_leak``: a deselected pair leaks 0.0012 pA at tt and 0.100 pA at fast_hot. ``array_xtalk`` at tt: -69.37 dB at 200 Hz and -77.26 dB at 50 Hz from one aggressor, met; nine in phase -51.62 dB, reported. ``array_scan``, channel 0 stepped alone: -58.67 dB at tt, -58.82 dB at slow_cold and -51.43 dB at fast_hot, missed and open: every unstepped channel's sample moves by 15 to 33 uV at tt, alike in every channel and falling over about a millisecond, which the buffer's own pull does not explain.

8. Review of the drawn channel
==============================

The channel was rerun with every leaf block extracted at tt and at the four
crossings of the specification's ranges, with benches written for the
review. Its findings and the runs that cover them are listed below.
Extracted here means the drawn macro ``trefa_channel`` simulated from its
Magic extraction, the wires between its blocks included.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-21
     - At ff, 1.32 V, 0 C every bench of the channel stopped before its first point with every block extracted, although the circuit has its operating point there.
     - high
     - Every channel bench includes ``benches/start.spice``, which solves the operating point once at gmin 1e-16 and gives OUTP, OUTN and VCM of that solution as nodesets for the solution at the configuration's gmin of 1e-18, at which every figure is taken. The array benches with SETTLE low (``benches/array_start.spice``) seed every node of the array from their first solution and load the expanded circuit with those nodesets, because seeding chosen nets left mismatch samples in failed gmin stepping. The circuit is unchanged (TREFA design notes, sections 67, 71 to 73).
     - ``make crossings`` on the extracted macro: ac, noise, loop and startup give every figure at all four crossings at 15, 20 and 25 nA of reference current, ff_high_cold among them, and every locked row holds (TREFA crossings record). In CI's ``signoff run signoff/trefa.toml`` every one of the 30 mismatch samples of the ac bench converges at each corner, the tt sample that had taken ngspice's fallback with the macro (TREFA design notes, section 63) among them. ``array_cmrr`` with the array start (``signoff sim signoff/trefa_array.toml array_cmrr --samples 5``, each corner): every one of the 15 samples converges, the operating points of its two analyses without gmin stepping: worst channel 86.53 to 88.27 dB at tt, 85.42 to 87.51 dB at slow_cold and 87.71 to 89.18 dB at fast_hot, in 142 to 197, 420 to 667 and 142 to 185 s of CPU a sample. ``array_xtalk`` and ``array_noise`` with the same start give their figures at the three corners.
   * - DR-22
     - With 20 nA of reference current the upper corner spanned 249 to 441 Hz over the crossings, and 192 to 513 Hz from 15 to 25 nA, below the 200 to 600 Hz window at 15 nA.
     - high
     - The band-limiting MIM units shrank from 38 to 35.5 um (13% less capacitance), which centres the upper corner in its window. The reference current is a parameter of the benches' fixture, and the datasheet states the window of 15 to 25 nA.
     - CI's ``signoff run signoff/trefa.toml``, rows of the project's own: the upper corner at 15 nA is 267, 288 and 252 Hz and at 25 nA 434, 466 and 399 Hz at tt, slow_cold and fast_hot, all met. ``make crossings``: 210.9 Hz (ff_low_hot, 15 nA) to 561.3 Hz (ss_high_cold, 25 nA). Every other row is still met, and the known miss of the HPSEL 01 to 00 ratio at fast_hot is unchanged (2.32).
   * - DR-23
     - Once the channel is one drawn macro, LVS finds nothing drawn to match the three well-junction estimates and the nine estimated wire capacitors of ``trefa_channel``.
     - medium
     - ``trefa_channel`` lost its wire estimates, which the drawn wires replace, and its well-junction estimates, which moved to the schematic-only bench ``wells``. Wells on femtoamp nodes stay forbidden, which the drawing keeps.
     - CI's ``signoff run signoff/trefa_channel.toml``: zero DRC errors, LVS match, noise 4.38, 4.08 and 4.86 uVrms at the three corners, and the crossed-output fault caught by LVS. ``make wells`` (schematic, fast_hot): the wells on OUTP and OUTN leak 0.327 pA each against the 74.2 nA of an OTA output branch, and the well on VCM 0.833 pA against the 11.54 nA of the VCM stack. They move VCM by -5.9 uV and the outputs by -7.1 and -5.1 uV.
   * - 8.1
     - A 0.2 s supply ramp at fast_hot let the fast settle go with the supply near 0.56 V, leaving no gain.
     - medium
     - The datasheet limits the ramp to 100 ms.
     - ``startup``'s 100 ms ramp, in CI's sign-off run.
