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
 trefa_pseudores: IREP, HPSEL1:HPSEL0 -> pseudo-resistor gate bias, fast settle
```

The blocks and their ports are listed in the following table.

| Block | Ports | Contents |
|---|---|---|
| trefa_ota | GP GN OUTP OUTN VCMFB IBP VDD VSS | hv PMOS composite input pair, hv NMOS composite loads and their VCMFB diode, self-cascode tail, band-limiting MIM capacitors |
| trefa_cmfb | OUTP OUTN VCM VCMFB IBPC VDD VSS | Differential-difference pair sensing the output common mode against VCM, with 1 pF feedforward capacitors |
| trefa_caps | INP INN GP GN OUTP OUTN | Cin (200 units) and Cf (2 units) of one 200 fF MIM unit, typed out by `make_caps.py` |
| trefa_pseudores | GP GN OUTP OUTN VCM IREP HPSEL0 HPSEL1 VDD VSS | Two hv PMOS in series per side, replica gate-bias loop, HPSEL scaling, power-on fast settle |
| trefa_bias | IREF IBP IBPC VCM IREP VDD VSS | Composite mirrors from the 20 nA reference, VCM stack, replica current |

The top-level pins are INP, INN, OUTP, OUTN, HPSEL0, HPSEL1, IREF, VDD and
VSS. IREF sinks a 20 nA reference current drawn from VDD.

## 2. Results

The figures below come from one `signoff run signoff/trefa.toml` on the
schematic (no layout is drawn yet), with the benches in `benches/`. Each
input is driven through a Randles electrode model and each output carries
1 pF. Mismatch rows use 30 fixed-seed samples (5 for the residue) at each
corner.

| Figure | Limit | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| Gain at 20 Hz | 38.5 to 40.5 | 39.48 | 39.39 | 39.41 | dB |
| Upper -3 dB corner | 200 to 600 | 369 | 382 | 353 | Hz |
| Lower -3 dB corner, HPSEL 00 | at most 1 | 0.161 | 0.112 | 0.192 | Hz |
| Input-referred noise, 1 to 200 Hz | at most 7 | 4.01 | 3.78 | 4.40 | uVrms |
| CMRR at 50 Hz, worst of 30 samples | at least 60 | 89.0 | 88.4 | 89.7 | dB |
| PSRR at 50 Hz, worst of 30 samples | at least 50 (stretch) | 88.0 | 84.8 | 90.1 | dB |
| Power | at most 500 | 442 | | | nW |
| 10 Hz gain, tone transient | 38.5 to 40.5 | 39.48 | 39.30 | 39.41 | dB |
| 50 Hz residue below 10 Hz, worst of 5 samples | at least 30 | 69.0 | 62.5 | 70.8 | dB |
| Phase margin, differential loop | at least 45 | 93.6 | 94.2 | 94.1 | deg |
| Phase margin, common-mode loop | at least 45 | 68.3 | 68.3 | 68.2 | deg |
| Settling after a supply ramp, worst start | at most 200 | 21 | 34 | 13 | ms |

Both stretch rows (CMRR of at least 70 dB and PSRR of at least 50 dB) are
met. Power is judged at tt only. The comparison of the model with the
transistors is not built yet, and stands in `signoff/pending`.

## 3. Use

The main job runs the tone transient at tt and prints its gain and residue:

```
make
```

CI runs the unit tests and the whole sign-off:

```
make test
```

`make test` needs `signoff`, the project's sign-off command, which is
installed on the machine and is not part of this project. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, the one list of what
is not met or not built yet. `.ci/run` installs what the tests need and calls
`make test`.

## 4. Departures from the specification's device list

The specification names sg13_lv devices and cap_cmim. The following devices
are thick-oxide instead, each for the reason given.

| Devices | Kind | Reason |
|---|---|---|
| OTA input composites, their VCM replica, the CMFB sensing pairs | sg13_hv_pmos | sg13_lv_pmos leaks tens of picoamps of gate current into GP and GN, which no pseudo-resistor can carry and still hold a 1 Hz corner |
| OTA loads and their VCMFB diode | sg13_hv_nmos | sg13_lv_nmos reaches a gm/gds of only 30 to 60 in weak inversion, which left the OTA at 37 dB of open-loop gain |
| Pseudo-resistors and the low-current devices of trefa_pseudores | sg13_hv_pmos, sg13_hv_nmos | a thin-oxide pseudo-resistor leaked 75 to 110 fA of gate current at fast_hot, against 30 fA allowed at GP |

The CMFB is instantiated beside the OTA in `trefa_channel`, and VCMFB is a
port of both, so that the loop bench can open the common-mode loop at the
CMFB output.

## 5. Documents

- `doc/design_review.rst`: findings of the plan review and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
