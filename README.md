<!--
  ----------------------------------------------------------------------------
  README.md   TREFA recording channel
  ----------------------------------------------------------------------------
-->

# TREFA

TREFA is a fully differential recording channel for local field potentials,
sold as IP for battery-less implantable neural-interface chips. It gives
40 dB of gain from 1 to 200 Hz for under 500 nW in IHP SG13G2 from one 1.2 V
rail. Each input reaches the OTA through a 40 pF input capacitor, and a
400 fF feedback capacitor with a series-PMOS pseudo-resistor closes the loop
to the opposite output. The OTA's input pair and loads are self-cascode
(composite) devices in weak inversion, which hold the capacitor-ratio gain
without stacked cascodes.

## 1. Blocks

The channel is five hand-written ngspice subcircuits in `spice/`, wired by
`trefa_channel.spice`.

```
        Cin                 Cf || Rpr
 INP ---||---+-- GP --------[ Z ]---------+
             |                            |
             |   +--------------------+   |
             +---| +  trefa_ota     - |---+------------ OUTN
              +--| -  + trefa_cmfb  + |--------+------- OUTP
              |  +--------------------+        |
 INN ---||----+- GN --------[ Z ]--------------+
        Cin                 Cf || Rpr

 trefa_bias:      IREF -> IBP (OTA tail), IBPC (CMFB tails), VCM, IREP
 trefa_pseudores: IREP, HPSEL1:HPSEL0, SETTLE -> pseudo-resistor gate bias, fast settle
```

The blocks and their ports are listed in the following table.

| Block | Ports | Contents |
|---|---|---|
| trefa_ota | GP GN OUTP OUTN VCMFB IBP VDD VSS | hv PMOS composite input pair, hv NMOS composite loads and their VCMFB diode, self-cascode tail, band-limiting MIM capacitors |
| trefa_cmfb | OUTP OUTN VCM VCMFB IBPC VDD VSS | Differential-difference pair sensing the output common mode against VCM, with 1 pF feedforward capacitors |
| trefa_caps | INP INN GP GN OUTP OUTN | Cin (200 units) and Cf (2 units) of one 200 fF MIM unit, typed out by `make_caps.py` |
| trefa_pseudores | GP GN OUTP OUTN VCM IREP HPSEL0 HPSEL1 SETTLE VDD VSS | Two hv PMOS in series per side, replica gate-bias loop, HPSEL scaling, power-on and on-demand fast settle |
| trefa_bias | IREF IBP IBPC VCM IREP VDD VSS | Composite mirrors from the 20 nA reference, VCM stack, replica current |

The top-level pins are INP, INN, OUTP, OUTN, HPSEL0, HPSEL1, SETTLE, IREF,
VDD and VSS, in that order. IREF sinks a 20 nA reference current drawn from
VDD.

SETTLE is an active-high CMOS input. While it is high, the pseudo-resistor
gates are pulled low and two hv NMOS switches join GP to OUTN and GN to
OUTP, as the power-on fast settle does after the supply ramp. When it falls,
the replica loop takes the gate bias back and the switches open. A host that
knows when a stimulation pulse or an electrode artifact has driven the
outputs away pulses SETTLE for about 1 ms, which clears the input
capacitors in place of up to 0.7 s of recovery (datasheet, section 10). Every bench but the settle
benches ties SETTLE low through 10 kOhm, so every row is judged with it off.

## 2. Results

Every figure below is the worst over the runs at its corner: the nominal run
and, for the mismatch rows, 30 fixed-seed samples (5 for the residue). Each
input is driven through a Randles electrode model and each output carries
1 pF. Three runs are shown side by side.

- Schematic: `make schematic` (`signoff sim signoff/trefa.toml` over every
  row's bench with `--schematic`), the whole channel on its schematic, with
  no wire loads between the blocks.
- Extracted: `signoff run signoff/trefa.toml` in CI, with the channel
  simulated from the Magic extraction (capacitance) of the drawn macro, the
  wires between its five blocks included. The loop bench opens both loops
  between the blocks, so it takes each block from its own extraction.
- Model: `make model`, the real-number model with parameters from block
  benches at each corner, every block extracted. Its noise leaves out the
  electrodes, and its power is its supply current at 1.2 V.

All three runs are of the design at the commit that holds this table.

| Figure | Limit | Schematic tt | slow_cold | fast_hot | Extracted tt | slow_cold | fast_hot | Model tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain at 20 Hz | 38.5 to 40.5 | 39.42 | 39.39 | 39.35 | 39.53 | 39.49 | 39.48 | 39.52 | 39.48 | 39.46 | dB |
| Upper -3 dB corner | 200 to 600 | 374 | 400 | 349 | 351 | 377 | 326 | 356 | 379 | 331 | Hz |
| Lower -3 dB corner, HPSEL 00 | at most 1 | 0.150 | 0.153 | 0.388 | 0.174 | 0.182 | 0.409 | 0.179 | 0.188 | 0.428 | Hz |
| Input-referred noise, 1 to 200 Hz | at most 7 | 4.29 | 4.01 | 4.75 | 4.38 | 4.08 | 4.86 | 4.27 | 3.99 | 4.73 | uVrms |
| CMRR at 50 Hz, worst of 30 samples | at least 60 | 92.6 | 92.1 | 92.9 | 86.5 | 86.6 | 86.2 |  | |  | dB |
| PSRR at 50 Hz, worst of 30 samples | at least 50 (stretch) | 86.9 | 84.6 | 88.2 | 89.8 | 87.4 | 91.4 |  | |  | dB |
| Power | at most 500 | 352 | | | 352 | | | 352 | |  | nW |
| 10 Hz gain, tone transient | 38.5 to 40.5 | 39.42 | 39.35 | 39.35 | 39.53 | 39.46 | 39.47 |  | |  | dB |
| 50 Hz residue below 10 Hz, worst of 5 samples | at least 30 | 66.0 | 62.6 | 63.1 | 66.1 | 64.0 | 62.8 |  | |  | dB |
| Phase margin, differential loop | at least 45 | 93.5 | 93.7 | 94.0 | 92.5 | 92.8 | 92.9 |  | |  | deg |
| Phase margin, common-mode loop | at least 45 | 71.7 | 71.4 | 71.7 | 71.5 | 71.4 | 71.3 |  | |  | deg |
| Settling after a 100 us or 100 ms supply ramp from 0 V, worst start | at most 200 | 21 | 25 | 17 | 22 | 26 | 18 |  | |  | ms |
| 10 Hz gain after start-up | 38.5 to 40.5 | 39.42 | 39.35 | 39.33 | 39.53 | 39.46 | 39.45 |  | |  | dB |
| 10 Hz gain change after a SETTLE pulse | at most 1 | not measured | not measured | not measured | 0.005 | 0.001 | 0.012 |  | |  | dB |
| Upper -3 dB corner at 15 nA of IREF | 200 to 600 | 284 | 305 | 270 | 267 | 288 | 252 |  | |  | Hz |
| Upper -3 dB corner at 25 nA of IREF | 200 to 600 | 462 | 494 | 427 | 434 | 466 | 399 |  | |  | Hz |
| OTA tail VSD, HPSEL 00, worst of 30 samples | at least 150 | 181.8 | not measured | 218.2 | 176.4 | 151.2 | 213.5 |  | |  | mV |
| OTA tail VSD, HPSEL 11, worst of 30 samples | at least 150 | 181.3 | not measured | 216.6 | 175.9 | 151.1 | 212.2 |  | |  | mV |
| Lower corner ratio, HPSEL 01 to 00 | 2.8 to 5.2 | 4.54 | 4.77 | 2.22 | 4.60 | 4.81 | 2.32 |  | |  | |
| Lower corner ratio, HPSEL 10 to 01 | 2.8 to 5.2 | 4.58 | 4.55 | 3.39 | 4.59 | 4.55 | 3.50 |  | |  | |
| Lower corner ratio, HPSEL 11 to 10 | 2.8 to 5.2 | 3.92 | 2.96 | 3.62 | 3.83 | 2.91 | 3.59 |  | |  | |

The last eight rows are the project's own. Power is judged at tt only. The ratio of the lower corners at HPSEL 01
and 00 misses at fast_hot, because at 70 C each pseudo-resistor device keeps
a conductance that its gate cannot remove, which lifts code 00 (TREFA
lower-corner selection, section 2, holds the three attempts). It stands in
`signoff/pending`, and `make schematic` exits non-zero while the ratio
misses. Three schematic cells were not measured, and are listed in
`signoff/pending` (key `schematic_runs`). On the schematic the settle
transient stopped at 'timestep too small' at every corner, and mismatch
sample 9 at slow_cold lost its operating point at HPSEL 10 (ngspice's
transient fallback), so that run gave no figures and the tail rows there
were not judged. The other 29 samples give 158.0 and 157.8 mV. The
extracted runs of both benches converged at every corner and sample. The
model takes its parameters from block benches with every block extracted,
and differs from the transistors by 0.012, 0.009 and 0.018 dB at tt,
slow_cold and fast_hot.

## 3. Drawn blocks

Every leaf block is drawn by a short klayout.db script in `layout/` from
the kit's SG13_dev PCells, placed one at a time and joined by straight wires
at given coordinates. `make layout` writes the five GDS files under
`build/gds/`, which are never committed. The scripts of trefa_caps,
trefa_pseudores and trefa_bias take their unit counts and device sizes from
the block's netlist, so a change to the netlist redraws the block.

- trefa_ota and trefa_cmfb (`layout/trefa_core.py`). Each input composite
  is split into four equal units per device level, placed ABBA BAAB with a
  dummy at each end in one n-well on the tail. The NMOS loads and the VCMFB
  diode are interdigitated 5:5:1 with end dummies inside a substrate-tie
  ring, and the CMFB pairs are interdigitated, each pair in its own n-well on
  its tail. Three band-limiting MIM units a side sit beside the devices.
- trefa_caps (`layout/trefa_caps.py`). One array of 11.5 um MIM units, 20
  columns by 21 rows at a 13.4 um pitch, holds both sides in whole columns
  ordered P N N P, so both banks share the array centre. Each side's two Cf
  units sit in the centre row, and a ring of shorted dummy units surrounds
  the array. Every unit keeps its MINUS (Metal5) plate on GP or GN, because
  the kit's series resistor on the PLUS plate must not sit on the femtoamp
  node (design review DR-15).
- trefa_pseudores (`layout/trefa_pseudores.py`). Each pseudo-resistor pair
  is one two-finger PMOS in its own n-well tied to its output-side terminal,
  beside its settle switch at the top edge, so GP and GN are each a 1.7 um
  strap that no switching net runs beside. The replica sits in its own well
  on VCM, the loop amplifier's pair in a well on its tail, and the three
  40 um timer MIMs along the bottom.
- trefa_bias (`layout/trefa_bias.py`). The six IREF-gated NMOS sinks are one
  mirrored row of 1 um units with a dummy at each end, so every leg shares
  one centroid, and the PMOS masters form a second such row.

The drawn blocks are listed in the following table, from `signoff run` of
each block's own configuration (`signoff/trefa_core.toml`,
`signoff/trefa_caps.toml`, `signoff/trefa_pseudores.toml`,
`signoff/trefa_bias.toml`). Area is the bounding box, reported only.

| Cell | Size | Area | Wiring capacitance | DRC (kit deck) | LVS |
|---|---|---|---|---|---|
| trefa_ota | 162.6 x 130.7 um | 21,247 um2 | 481 fF | 0 errors | match |
| trefa_cmfb | 66.1 x 56.8 um | 3,758 um2 | 144 fF | 0 errors | match |
| trefa_caps | 294.8 x 330.2 um | 97,343 um2 | 2,247 fF | 0 errors | match |
| trefa_pseudores | 127.2 x 125.3 um | 15,933 um2 | 629 fF | 0 errors | match |
| trefa_bias | 75.6 x 70.3 um | 5,315 um2 | 335 fF | 0 errors | match |

Each block's configuration holds one row on the channel with that block
alone extracted and the others on their schematic, given below.

| Configuration | Row | Limit | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|
| trefa_core | Common-mode phase margin, OTA and CMFB alone (bench `core`) | at least 45 | 71.4 | 71.3 | 71.3 | deg |
| trefa_caps | Gain at 20 Hz (bench `ac`) | 38.5 to 40.5 | 39.40 | 39.37 | 39.33 | dB |
| trefa_pseudores | Lower -3 dB corner, HPSEL 00 (bench `ac`) | at most 1 | 0.147 | 0.151 | 0.382 | Hz |
| trefa_bias | Power (bench `power`) | at most 500 | 352 | | | nW |

The project's own rule script (`make rules`) measures LU.b and the
wide-metal spacing rules on the five built GDS files and finds no
violation. trefa_cmfb holds no N+ area outside a well, and trefa_caps holds
no Activ at all.

### 3.1 The channel macro

An integrator places the channel as one hard macro, `trefa_channel`.
`layout/trefa_channel.py` places the five drawn blocks as instances of their
own GDS and joins them with straight wires at given coordinates, with no
router. The four block scripts draw with the small set of primitives in
`layout/primitives.py` (rectangle, wire, via, PCell instance, label). `make
layout` writes `build/gds/trefa_channel.gds` after the five blocks, and
`make views` writes its LEF abstract, `build/lef/trefa_channel.lef`, with
Magic. Neither is committed. The xschem symbol `spice/trefa_channel.sym`
holds the ten pins in the port order of the netlist.

The macro measures 550.0 by 348.0 um (191,400 um2). The floorplan is shown
below (um). The pseudo-resistor block is turned by 90 degrees and the OTA is
mirrored, so that both face the capacitor array's GP and GN edge. GP and GN
run side by side in Metal3 at a 1 um pitch through the 5 um gap between the
array and those two blocks, and no other wire enters that gap. A VSS ring
(Metal4, 3 um wide) runs along the edge, and a VDD ring (Metal4) runs 4 um
inside it, with straps into each block.

```
 348 +--------------------------------------------------------+
     |                            trefa_ota         |         |
 INP-|                            163 x 131         | trefa_  |-OUTP
     |   trefa_caps        GP GN                    | cmfb    |
     |   295 x 330          | |  -------------------+ 66 x 57 |
     |                      | |  trefa_pseudores   |          |
     |                      | |  125 x 127         | trefa_   |
 INN-|                      | |  (turned 90 deg)   | bias     |-OUTN
   0 +----------------------+-+--------------------+----------+
     0                    304 309                434 438  514  550
              SETTLE 350, HPSEL0 360, HPSEL1 374, IREF 513 (bottom edge)
```

The pins are listed in the following table, from `layout/trefa_channel.py`
and the LEF abstract.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| INP | left | TopMetal1 | y 331.2 to 334.2 |
| INN | left | TopMetal1 | y 14.0 to 17.0 |
| OUTP | right | TopMetal2 | y 336.2 to 339.2 |
| OUTN | right | TopMetal2 | y 9.0 to 12.0 |
| HPSEL0 | bottom | Metal3 | x 359.8 to 360.2 |
| HPSEL1 | bottom | Metal3 | x 373.8 to 374.2 |
| SETTLE | bottom | Metal3 | x 349.81 to 350.19 |
| IREF | bottom | Metal3 | x 513.28 to 513.68 |
| VDD | ring | Metal4 | 4 to 7 um inside the edge |
| VSS | ring | Metal4 | 0 to 3 um inside the edge |

`signoff run signoff/trefa_channel.toml` judges the macro alone: zero
errors in the kit's DRC deck, an LVS match (502 devices, 10 ports), the
LEF abstract, and the input-referred noise of the extracted macro at the
three corners (section 2). Its planted fault crosses OUTP and OUTN on their
way to the pseudo-resistors in the assembly script, and LVS catches it. The
project's rule script (`make rules`) finds no violation on the macro.

The wires of the assembly add 409 fF to the 3,836 fF of the five blocks'
own wiring (Magic's extraction of the macro, 4,245 fF). They replaced the
estimated loads that `trefa_channel` carried before the macro was drawn, as
listed in the following table.

| Net | Drawn wires | Former estimate |
|---|---|---|
| GP | 13.7 fF | 13 fF |
| GN | 11.5 fF | 13 fF |
| OUTP | 53.1 fF | 20 fF |
| OUTN | 52.6 fF | 20 fF |
| VCM | 30.3 fF | 25 fF |
| VCMFB | 1.3 fF | 6 fF |
| IBP | 12.8 fF | 8 fF |
| IBPC | 8.2 fF | 20 fF |
| IREP | 19.9 fF | 20 fF |

GP and GN couple no measurable capacitance (under 1 aF) to HPSEL0, HPSEL1
and SETTLE.

![trefa_channel](doc/trefa_channel.png)

![trefa_ota](doc/trefa_ota.png)
![trefa_cmfb](doc/trefa_cmfb.png)
![trefa_caps](doc/trefa_caps.png)
![trefa_pseudores](doc/trefa_pseudores.png)
![trefa_bias](doc/trefa_bias.png)

## 4. Ten-channel array

`trefa_array` records ten electrodes against one shared reference electrode
and hands the channels one at a time, buffered, to an ADC outside the IP.
Each channel is `trefa_channel` unchanged, with INP on its own electrode and
INN on the shared REF pin. `trefa_irefdist` sinks the array's 20 nA
reference from IREF and sources 20 nA into each channel's IREF and into the
buffer's bias IBM. `trefa_muxbuf` merges the multiplexer into the ADC
driver: two unity-gain buffers, one for the P and one for the N outputs, each
with ten input pairs on one shared tail. SEL connects one pair's drains to the
shared mirror and output nodes through two thick-oxide switches, and every
other pair has its drains cut, so that it carries no current and drains no
charge into the next sample (TREFA design review, DR-18). `trefa_scan`
(`logic/trefa_scan.sv`, synthesisable SystemVerilog) selects the channels in
turn and strobes the ADC. The array is a first cut on the schematic: none of
its own blocks is drawn yet, and the channels' five leaf blocks are simulated
from their extraction, as in the channel's sign-off.

```
 IN0 --[ trefa_channel 0 ]== OUTP0/OUTN0 ==+
 IN1 --[ trefa_channel 1 ]== OUTP1/OUTN1 ==+      +--------------+
  ...                                      +=====>| trefa_muxbuf |==> AOUTP / AOUTN (1 pF ADC each)
 IN9 --[ trefa_channel 9 ]== OUTP9/OUTN9 ==+      +--------------+
 REF --+-- INN of every channel                         ^  SEL9:SEL0
 IREF --[ trefa_irefdist ]--> IREF of each channel, IBM |
 CLK, RST_N --[ trefa_scan ]----------------------------+--> CH3:CH0, SAMPLE
 HPSEL1:HPSEL0, SETTLE --> every channel
```

The array's pins are IN0 to IN9, REF, AOUTP, AOUTN, CLK, RST_N, HPSEL0,
HPSEL1, SETTLE, CH0 to CH3, SAMPLE, IREF, VDD and VSS, in that order
(`spice/trefa_array.spice`). `spice/trefa_muxbuf.spice` is typed out by
`spice/make_muxbuf.py`, which writes its ten repeated input stages.

Yosys maps the controller to the kit's sg13g2 standard cells with the
typical Liberty (`logic/synth.tcl`): 58 cells, 920 um2. `make scan-netlist`
types the gate netlist out as a SPICE subcircuit of the kit's standard-cell
netlists (`logic/gates_to_spice.py`, into `build/scan/trefa_scan.spice`),
and the `scan_gates` bench clocks it alone as transistors. The array benches
use `build/scan/trefa_scan_cosim.spice` (`make scan-cosim`,
`logic/split_core.py`), in which the 15 cells that drive SEL, CH and SAMPLE
are the kit's cells as transistors and the other 43 run as one d_cosim
instance of their gate netlist in Icarus, with the kit's Verilog cell models
(TREFA design review, DR-17). Every array bench drives each electrode
through its own Randles model and REF through one more, loads AOUTP and
AOUTN with 1 pF each, and feeds CLK and RST_N through 10 kOhm with 5 ns
edges.

### 4.1 Results

Every figure below is from the `signoff run signoff/trefa_array.toml` of
the last CI run (section 5), at tt unless a corner is named. In that run
each channel is simulated from the extraction (Magic, capacitance) of the
drawn macro, and the distributor, the buffer and the controller's output
cells from their schematics, with the estimated wires of section 4.3. The
mismatch row is the worst of 5 fixed-seed samples. The benches that hold
SETTLE low (array_cmrr, array_xtalk and array_noise) solve the array once
at gmin 1e-16, then load its expanded circuit with every node seeded from
that solution and take their figures at gmin 1e-18 (TREFA design notes,
section 73); each leaves the seed values in `start_nodes.ic` in its run
folder.

| Row | Figure | Limit | tt | Bench |
|---|---|---|---|---|
| array_function_typical_low, array_function_low | Gain of the weakest channel, from its samples at the ADC driver | at least 38.5 | 39.50 | array_scan |
| array_function_typical_high, array_function_high | Gain of the strongest channel, from its samples at the ADC driver | at most 40.5 | 39.56 | array_scan |
| array_power | Power over a scanned frame, controller clocked, reference current included | at most 5000 | 3705 | array_scan |
| array_cmrr | CMRR at 50 Hz of the worst channel, worst of 5 samples | at least 60 (stretch 70) | 86.53 | array_cmrr |
| array_noise | Input-referred noise of channel 0 through the buffer, 1 to 200 Hz, electrodes included, from .noise | at most 7 | 4.39 | array_noise |
| array_crosstalk (project's own) | Largest output of another channel over channel 0's, channel 0's electrode driven, at 10, 50 and 200 Hz | at most -60 | -69.17 | array_xtalk |
| (reported) | The same with nine channels driven in phase | none | reported by the bench, not typed here | array_xtalk |
| array_mux_crosstalk (project's own) | Largest change of an unstepped channel's sample over channel 0's, channel 0 stepped alone | at most -60 | **-59.09, missed** | array_scan |
| muxbuf_settle_first | Error 37.5 us after SEL moves onto a pair parked since the operating point, 0.25 V step | at most 0.05 | 0.00094 | muxbuf_settle |
| muxbuf_settle | Worst error 37.5 us after SEL moves, 0.25 V step, both buffers | at most 0.05 | 0.00074 | muxbuf_settle |
| muxbuf_range_low, muxbuf_range_high | The same onto the lowest and the highest channel output of the corner | at most 0.05 | 0.00074, 0.00050 | muxbuf_settle |
| muxbuf_gain_error | Gain error of the worse buffer, VCM plus or minus 0.05 V | at most 0.1 | 0.00024 | muxbuf_gain |
| muxbuf_pull | Pull of the previous channel, 95 mV differential, on the next sample | at most -60 | -102.3 | muxbuf_pull |
| (reported) | Leakage of a deselected pair into the shared nodes | a few pA at fast_hot | 0.0012 at tt, 0.100 at fast_hot | muxbuf_leak |
| (reported) | Each distributor leg, and the buffer's bias IBM | 20 | 19.96, IBM 19.95 (largest deviation 0.25%) | irefdist |
| scan_bench_failures, scan_bench_checks | Failed and checked samples of the controller's Icarus bench around the channel model | 0 failed, at least 200 checked | 0 of 250 | scan_bench |
| scan_reset_unknown, scan_reset_sample_rises, scan_reset_levels | Unknown outputs, SAMPLE rises made by reset, and level errors after 8 resets in Icarus | 0 each | 0, 0, 0 | scan_reset |
| scan_gates_samples, scan_gates_selects, scan_gates_sequence | SAMPLE rises, select rises and sequence errors, the controller's 58 cells as transistors over a frame and a slot | 11, 11, 0 | 11, 11, 0 | scan_gates |
| scan_gates_supply | Mean supply current of the controller clocked at 80 kHz | at most 40 | 37.8 | scan_gates |

Units: dB for gains, CMRR and crosstalk, nW for power, uVrms for noise, %
of the step for settling, pA for leakage, nA for currents.

The same run gave the following figures at the other two corners.

| Figure | Limit | slow_cold | fast_hot |
|---|---|---|---|
| Gain of the weakest channel | at least 38.5 | 39.46 | 39.41 |
| Gain of the strongest channel | at most 40.5 | 39.51 | 39.47 |
| Multiplexer crosstalk, channel 0 stepped alone | at most -60 | -57.76, missed | -52.39, missed |
| CMRR at 50 Hz, worst of 5 samples | at least 60 | 85.42 | 87.71 |
| Input-referred noise of channel 0 | at most 7 | 4.09 | 4.87 |
| Crosstalk, one aggressor | at most -60 | -71.80 | -67.20 |

The buffer rows are met at both corners: settling at most 0.0054% and
0.0195% of the step (first round 0.0055% and 0.0193%), gain error 0.00071
and 0.0031 dB, and pull of the previous channel -103.1 dB at both.

The gain rows hold at both corners. The multiplexer crosstalk misses at
every corner and stands in `signoff/pending`. After channel 0 steps alone,
every unstepped channel's sample moved by 15 to 33 uV at tt before the
macro, alike in every channel and falling over about a millisecond, not only in the channel
sampled next; the buffer's own pull of the previous channel is -102 dB
(`muxbuf_pull`). At fast_hot each channel's quiet output also drifts by
about 13 uV in 100 us while the frames are scanned. Each channel's gain is
taken from each of its samples in the frame after its step, 2.14 to 2.64 ms
after it, where the upper corner's settling still leaves the gain up to
about 0.05 dB low. The other rows of section 4 stay open as listed in
`signoff/pending`: the controller's OpenROAD flow and its slack come with
the drawn array, and `scan_gates` stops on a clock edge at slow_cold
(TREFA design notes, section 57).

### 4.2 Scan timing

CLK runs at 80 kHz. A slot is four clock cycles (50 us), a frame ten slots
(500 us), and every channel is sampled at 2 kS/s.

| Cycle of the slot | SEL | SAMPLE | CH |
|---|---|---|---|
| 0 | one-hot on channel k, changed at the cycle's rising edge | low | k |
| 1, 2 | unchanged | low | k |
| 3 | unchanged | rises at the cycle's rising edge, high through the cycle | k |

The ADC samples AOUTP and AOUTN and reads CH at the rising edge of SAMPLE,
37.5 us after SEL moved; SEL and CH hold through cycle 3, so the sample
never meets the edge that moves them (TREFA design review, DR-16). RST_N is
asserted asynchronously and released through a two-stage synchroniser.
Under reset CH is 0, SEL selects channel 0 so that the buffer stays driven,
and SAMPLE is low; a reset only lowers SAMPLE. The channel count is a
five-stage Johnson counter, so exactly one bit moves at a slot edge and no
select glitches.

### 4.3 Floorplan

The array is not drawn yet. `trefa_array` carries estimated loads on its
long wires, at 0.1 fF per um to the substrate, from the following floorplan
(um): the ten channels (545 by 345 um each, the floorplan of section 3.1)
stacked in one column, the buffer beside the column's middle, the
distributor and the controller beside the buffer. Coupling between
neighbouring wires is not estimated.

```
 3450 +-----------------+
      | trefa_channel 0 |
 3105 +-----------------+
      | trefa_channel 1 |
      |       ...       |
 1725 +-----------------+  +--------------+  +----------------+
      | trefa_channel 5 |==| trefa_muxbuf |  | trefa_irefdist |
      |       ...       |  +--------------+  | trefa_scan     |
  345 +-----------------+                    +----------------+
      | trefa_channel 9 |
    0 +-----------------+
      0                545
```

| Net | Length | Load |
|---|---|---|
| REF, HPSEL0, HPSEL1, SETTLE | 3500 um each, the column's height | 350 fF each |
| OUTPk, OUTNk to the buffer | 220 to 1600 um (50 um across plus the distance along the column) | 22 to 160 fF each |
| IREFk from the distributor | 220 to 1600 um | 22 to 160 fF each |
| SEL0 to SEL9 | 100 um each | 10 fF each |

### 4.4 Run time

The CPU time of each array bench at each corner, from the `Total analysis
time` that each deck prints (summed over both circuits in the benches
that load a seeded circuit, TREFA design notes, section 73), in the
`signoff run signoff/trefa_array.toml` of the last CI run (seconds;
array_cmrr gives the range over its five samples, each a run of its own):

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| array_scan | 673 | 618 | 696 |
| array_cmrr, each of 5 samples | 152 to 177 | 433 to 653 | 134 to 159 |
| array_xtalk | 130 | 259 | 126 |
| array_noise | 107 | 233 | 96 |
| scan_gates | 329 | 36 (stopped on a clock edge) | 343 |

The buffer's benches print no CPU time; in the same run, from the times
of their files, muxbuf_gain took 11 to 16 s of wall time a corner,
muxbuf_pull 25 to 30 s and muxbuf_settle 80 to 89 s. Together the timed
array benches took 8,018 s (134 minutes), of which array_cmrr at slow_cold
took 2,808 s: each of its samples first solves the array at gmin 1e-16 by
gmin stepping, most of its time at 0 C, and then its two analyses from
every node seeded, without stepping. Before the macro the timed benches
took 10,889 s, array_cmrr at slow_cold 5,757 s with two operating points
a sample found by gmin stepping. A 2.05 ms slice of `array_scan` at first
order (0.55 ms of it scanned) took 1,273 s for 9,465 timepoints, and the
whole bench at first order did not finish within 60 minutes at any corner
(TREFA design notes, section 58); at second order with KLU it takes about
11 minutes a corner.

## 5. Use

Two commands serve a new user. The main job builds the GDS that it needs and
runs the tone transient at tt, printing its gain and residue:

```
make
```

The tests build every GDS from its script and the controller's gate
netlists from its RTL, then run the unit tests, the model's testbench, the
project's own layout rules and the sign-off of every configuration in
`signoff/`, the array's last:

```
make test
```

`.ci/run` installs the Debian packages that the project runs or imports
(make, python3-pytest, and python3-matplotlib with python3-numpy and
python3-pil for the datasheet plot script and its tests), checks that the
EDA tools (Yosys and Icarus among them) and the kit are on the machine, and
calls `make test`.

The last `.ci/run` on a clean clone with an empty HOME, measured with
`/usr/bin/time` around the whole script on an 8-core machine, took 2,192 s
of wall time (37 minutes) and 13,855 s of CPU time (231 minutes), and
exited 0. Every block configuration and `signoff/trefa_channel.toml`
signed off with SIGNOFF PASS, and the channel and the array ended SIGNOFF
OPEN, each with only the rows of `signoff/pending` open. The run before it,
on the same macro without the seeded array start, took 75 minutes and 396
CPU minutes and failed in `array_cmrr` (TREFA design notes, sections 72
and 73); the same CI before the macro took 40 minutes and 259 CPU minutes.
The last run is over CI's aim of 30 minutes on 8 cores and about 200 CPU
minutes, and the CI time stands open in `signoff/pending` (key
`ci_time`).

The other targets are listed in the following table. None of them runs in
CI on its own; `make test` builds the two netlists, and the sign-off runs the
benches that the table names.

| Target | Runs |
|---|---|
| `make rules` | LU.b and the wide-metal spacing rules on the five blocks' and the macro's GDS files |
| `make plots` | the PNG of each of the five drawn cells and of the macro in `doc/` |
| `make views` | the macro's LEF abstract by Magic, read back by OpenROAD (also part of `make test`) |
| `make wells` | the schematic-only well-junction bench at fast_hot (section 6) |
| `make offset` | the offset bench over 30 mismatch samples at each corner, and the model's offset table `benches/model/offset.txt` |
| `make schematic` | every row's bench on the schematic of the whole channel |
| `make crossings` | ac, noise, loop and startup at the four crossings of the specification's ranges at 15, 20 and 25 nA, the macro extracted |
| `make noise-shares` | the noise bench on the schematic at the three corners, summed by device group |
| `make records` | the common-mode step and the HPSEL step during the tone, and a 60 s noise record of the model with its spectrum |
| `make settle-edges` | SETTLE held through the supply ramp, held for 1 s under the tone, and pulsed at HPSEL 11, at the three corners (the 1 s hold does not finish within its 60 minutes at fast_hot, so the target exits non-zero) |
| `make model` | the model bench at the three corners, which writes each corner's parameter file |
| `make model-test` | the model's self-checking testbench in Icarus (also part of `make test`) |
| `make datasheet` | the linearity, recovery and curve benches at the three corners, then the datasheet plots |
| `make datasheet-plots` | the datasheet plots from runs already in `build/sheet` |
| `make scan-netlist` | the controller mapped by Yosys and typed out as a SPICE subcircuit of the kit's cells, in `build/scan/` (also part of `make test`) |
| `make scan-cosim` | the controller's core for d_cosim and its output cells as transistors, in `build/scan/` (also part of `make test`) |
| `make scan-bench` | the controller's self-checking Icarus bench around ten instances of the channel model (the `scan_bench` bench) |
| `make scan-reset` | the controller's reset test in Icarus (the `scan_reset` bench) |
| `make scan-gates` | the `scan_gates` bench at the three corners (its slow_cold run stops on a clock edge) |

`make test` needs `signoff`, the project's sign-off command, which is
installed on the machine and is not part of this project. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, the one list of what
is not met or not built yet.

## 6. Departures from the specification's device list

The specification names sg13_lv devices and cap_cmim. The following devices
are thick-oxide instead, each for the reason given.

| Devices | Kind | Reason |
|---|---|---|
| OTA input composites, their VCM replica, the CMFB sensing pairs | sg13_hv_pmos | sg13_lv_pmos leaks tens of picoamps of gate current into GP and GN, which no pseudo-resistor can carry and still hold a 1 Hz corner |
| OTA loads and their VCMFB diode | sg13_hv_nmos | sg13_lv_nmos reaches a gm/gds of only 30 to 60 in weak inversion, which left the OTA at 37 dB of open-loop gain |
| Pseudo-resistors and the low-current devices of trefa_pseudores | sg13_hv_pmos, sg13_hv_nmos | a thin-oxide pseudo-resistor leaked 75 to 110 fA of gate current at fast_hot, against 30 fA allowed at GP |

Every n-well on a node carried by less than 1 nA carries the kit's isolbox,
with its isosub tied to its NWell. It is no drawn device, but an estimate of
the well's junction to the substrate, which the MOS models and the kit's
extraction leave out. The pseudo-resistor wells sit on OUTP, OUTN and VCM,
which are driven nodes, and the drawn macro has no device to match an
estimate there in LVS, so their estimates (sized from the drawn wells) live
in the schematic-only bench `wells` (`make wells`). It solves the channel's
top level with and without them at fast_hot, and gave the figures in the
following table.

| Well | Leakage | Current that holds the node | Share |
|---|---|---|---|
| OUTP (4.9 by 7.64 um) | 0.327 pA | 74.2 nA, OTA output branch | 4.4 ppm |
| OUTN (4.9 by 7.64 um) | 0.327 pA | 74.2 nA, OTA output branch | 4.4 ppm |
| VCM (20.94 by 7.64 um) | 0.833 pA | 11.54 nA, VCM stack | 72 ppm |

The wells move VCM by -5.9 uV, OUTP by -7.1 uV and OUTN by -5.1 uV. The
differential part (-2 uV) is of the order of the bench's resolution (TREFA
design notes, section 66).

The CMFB is instantiated beside the OTA in `trefa_channel`, and VCMFB is a
port of both, so that the loop bench can open the common-mode loop at the
CMFB output.

## 7. Documents

- `doc/datasheet.rst`: the channel's datasheet.
- `doc/design_review.rst`: findings of the plan review and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the channel at the crossings of the specification's ranges.
- `doc/hpsel_ratios.rst`: the lower-corner codes and the attempts on their ratios.

## 8. Regenerating the datasheet

The datasheet's plots and the figures of its sections 7 to 11 come from runs
outside CI. The plots need matplotlib for `/usr/bin/python3` (Debian's
python3-matplotlib). They are regenerated as follows:

```
make layout
make model
make records
make datasheet
```

`make datasheet` ends with `make datasheet-plots`, which writes the PNGs in
`doc/`. The tables in `doc/datasheet.rst` are typed from the runs that each
section names, and the electrical characteristics from `signoff run
signoff/trefa.toml`.

