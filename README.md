# obedient-pilot-correlator

A four-quadrant pilot-tone correlator for the laser-driver die of an optical
transceiver, on SKY130 with 1.8 V devices. It multiplies the monitor-photodiode
signal `va` by the driver's pilot tone `vb` and integrates the product into
`vout`, the control voltage of the extinction-ratio loop. `fast` selects fast
acquisition or slow tracking (integration rate x8). Supply 1.62 to 1.98 V,
-40 to 105 C.

The multiplier is the square-difference circuit of S.-I. Liu and C.-C. Chang,
"Low-voltage CMOS four-quadrant multiplier based on square-difference
identity" (IEE Proceedings - Circuits, Devices and Systems, 1996, Fig. 1),
built from seven matched long-channel nfet_01v8_lvt devices in an isolated
p-well that is forward-biased 0.2 V above their common source.

## Block diagram

```
 va ──┬───────────────────────────► M1,M2 (gate va)
 vb ──┼─┬─────────────────────────► M3,M4 (gate vb)        pcc_outmirror
vcm ──┼─┼─┬─► pcc_summer ── vs ───► M5,M6 (gate va+vb)    two paths: slow
      │ │ │   (folded-cascode       M7    (gate vcm)       lvt pair (DC copy)
      └─┴─┘    DDA, x1, 5-11 MHz)                          + fast nmos pair
                                   pcc_mult: sources at X   (18-34 MHz loop),
                 ib ─────────────► M8 sets X; M9-M12 return  holds d24 = vcm
                                   d24 ──────────────────► copied to d67
                                   d67: io = I_B + Io ───────────┐
 iref ─► pcc_bias ─► 10 uA to each block                        ▼
        pcc_core = summer + multiplier + output mirror ┌──────────────────────────┐
        (drawn: layout/pcc_core.tcl)                   │ pcc_ratio: regulated     │
                                                       │ input at d67, /4 copy,   │
                                                       │ 64-unit diode, 8 legs:   │
 fast, hold (logic) ─────────────────────────────────► │ fast 8 to iint, slow 1   │
                                                       │ (7 to vref); bias legs   │
                                                       │ return I_B               │
                                                       └────────────┬─────────────┘
                                                                    │ iint (Io/32, Io/256)
                                   vref ─► pcc_integ: two-stage Miller OTA, NMOS
                                           lvt input; Cint 20 pF mim; reset ── vout
```

## Results

Every figure below comes from the schematic: the six leaf netlists with
junction areas and estimated wire loads, simulated by `signoff run` at the
five corners of the specification (tt; ss at 1.62 V and -40 and 105 C; ff at
1.98 V and -40 and 105 C) and, for the offset rows, 30 mismatch samples at tt.
The run that made them is named in the heading of the table, which predates
the drawn core and the removal of the core's wire estimates. The model is not
built, so no figure comes from it.

The core (summer, multiplier and output mirror) is drawn by
layout/pcc_core.tcl from the kit's generators (doc/pcc_core.png, 580 by
521 um) and signed off alone by signoff/pcc_core.toml: zero DRC errors in the
KLayout deck and in Magic, an LVS match, and the bandwidth row on the
extracted core with the bias, ratio and integrator blocks as schematics.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f3db, vb = +0.15 V (MHz, at least 2) | 22.9 | 4.36 | 23.5 | 21.9 | 23.5 |
| Peak to 2 MHz, vb = +0.15 V (dB) | 0.48 | 0 | 0.92 | 0.13 | 1.31 |
| f3db, vb = -0.15 V (MHz) | 36.4 | 32.1 | 42.0 | 34.6 | 47.2 |
| Peak to 2 MHz, vb = -0.15 V (dB) | 0 | 0.52 | 0.36 | 0 | 0 |

signoff/correlator.toml still simulates the three cells as schematics.

Run: signoff run of signoff/correlator.toml through .ci/run on a clean clone, 2026-12-25, schematic netlists. Worst value over the corners (and over the samples, for the offset rows).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Linearity error, worst deviation from best-fit 2K*Va*Vb, 13x13 grid over +-0.15 V | at most 3 | 2.764 | % FS | ff_hot | met on the schematic |
| -3 dB bandwidth Va to Io into the input mirror, Vb = 0.15 V | at least 2 | 0.17173 | MHz | ff_hot | missed on the schematic |
| Output offset, both inputs at common mode, 3 sigma of mismatch | at least -10, at most 10 | -8.891 | % FS | tt, 3sigma of 30 samples | met on the schematic |
| Output offset, Va = +0.15 V, Vb at common mode, 3 sigma of mismatch | at least -10, at most 10 | -10.012 | % FS | tt, 3sigma of 30 samples | missed on the schematic |
| Output offset, Va = -0.15 V, Vb at common mode, 3 sigma of mismatch | at least -10, at most 10 | -7.9451 | % FS | tt, 3sigma of 30 samples | met on the schematic |
| Output offset, Vb = +0.15 V, Va at common mode, 3 sigma of mismatch | at least -10, at most 10 | -11.884 | % FS | tt, 3sigma of 30 samples | missed on the schematic |
| Output offset, Vb = -0.15 V, Va at common mode, 3 sigma of mismatch | at least -10, at most 10 | -7.3433 | % FS | tt, 3sigma of 30 samples | met on the schematic |
| Fast speed, Va 0.1 V pk, pilot 0.15 V pk: quadrature slope less Va-at-common-mode slope, share of in-phase slope | at least -5, at most 5 | 0.32588 | % | ss_hot | met on the schematic |
| Fast-to-slow integrator slope ratio, in-phase, each less its Va-at-common-mode slope | at least 7.6, at most 8.4 | 7.9999 |  | ss_cold | met on the schematic |
| Integrator OTA phase margin with its feedback and load | at least 55 | 67.787 | deg | ff_hot | met on the schematic |
| Supply current, whole circuit, taken from a transient | at most 400 | 341.93 | uA | tt | met on the schematic |
| Whole circuit, fast speed, Va 0.1 V pk in phase with pilot 0.15 V pk: integrator slope, typical corner | at least 1, at most 4 | 1.7921 | V/ms | tt | met on the schematic |
| Whole circuit, fast speed, Va 0.1 V pk in phase with pilot 0.15 V pk: integrator slope | at least 1, at most 4 | 1.0457 | V/ms | ss_hot | met on the schematic |
| Fast speed, full in-phase input (0.15 V pk both): least margin of vout to 0.2 V and vdd - 0.2 V over four pilot periods | at least 0 | 0.20421 | V | ss_cold | met on the schematic |
| Summing amplifier phase margin in its unity feedback with its load | at least 55 | 64.673 | deg | ff_hot | met on the schematic |
| Positive-feedback mirror loop gain, worst over zero input and the grid's corners | at most 1 | 0.81864 | V/V | ss_cold | met on the schematic |
| Supply ramp 0 to vdd in 10 us: time to settle Vx and Io within 1 % of final | at most 20 | 13.928 | us | ss_hot | met on the schematic |
| Model in-phase slope against the transistors', fast speed | at least -10, at most 10 |  | % |  | not measured |
| THD, Va 0.1 V pk, Vb 0.15 V DC, from the model | at most 1 |  | % |  | not measured (stretch) |
| Output current noise density at 30 kHz, estimate from .noise | no limit | 5.1293 | pA/rtHz | tt | measured on the schematic (stretch) |
| Self-checking bench around the logic's model: failed checks | at most 0 |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  | not measured |
| Stock OpenROAD flow, routed: DRC violations | at most 0 |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  | not measured |
| Worst hold slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  | not measured |
| Least vds - vdsat of the signal-path devices over the 13 x 13 grid | at least 50 | 35.87 | mV | ff_hot | missed on the schematic |
| Summer output error, worst of abs(vs - (va + vb - vcm)) over the 13 x 13 grid | at most 0.25 | 0.24329 | mV | ss_cold | met on the schematic |
| vout step when speed toggles either way with va at common mode | at most 2 | 0.30307 | mV | ff_cold | met on the schematic |
| Phase margin of each regulating loop, zero input and the grid's corners | at least 55 | 70.097 | deg | ff_cold | met on the schematic |
| Integrator reset from either vout limit in 0.64 us of hold (32 clk at 50 MHz): vout left from vref | at most 2 | 0.2016 | mV | ff_cold | met on the schematic |
| Swing on fast cold silicon at the lowest supply, full in-phase input | at least 0 | 0.032353 | V | ff_cold vdd=1.62 | met on the schematic |
| Slow speed: net integrator current x256 referred to full scale, zero input, 3 sigma of mismatch | at least -10, at most 10 | 10.796 | % FS | tt, 3sigma of 30 samples | missed on the schematic |
| Slow speed: net integrator current x256 referred to full scale, a pos input, 3 sigma of mismatch | at least -10, at most 10 | 11.897 | % FS | tt, 3sigma of 30 samples | missed on the schematic |
| Slow speed: net integrator current x256 referred to full scale, a neg input, 3 sigma of mismatch | at least -10, at most 10 | 9.8813 | % FS | tt, 3sigma of 30 samples | met on the schematic |
| Slow speed: net integrator current x256 referred to full scale, b pos input, 3 sigma of mismatch | at least -10, at most 10 | 13.33 | % FS | tt, 3sigma of 30 samples | missed on the schematic |
| Slow speed: net integrator current x256 referred to full scale, b neg input, 3 sigma of mismatch | at least -10, at most 10 | 9.5529 | % FS | tt, 3sigma of 30 samples | met on the schematic |

The noise row is an estimate from .noise and has no limit. Rows listed in
`signoff/pending` are open; their reasons and figures are
there and in doc/failures.md.

## Set-up and use

Two commands do all set-up on a fresh machine with the tools listed below:

    make main    # the whole circuit at tt, fast and slow speed; writes doc/vout_tt.png
    make test    # regenerates and compares generated netlists, signoff run, then the unit tests

`.ci/run` installs what the tests import (numpy, scipy, matplotlib by pip)
and calls `make test`.

![vout at tt](doc/vout_tt.png)

vout in fast and slow speed at tt, from the ratio bench of the run above
(schematic); `make main` redraws it.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs every bench of `signoff/correlator.toml` at the five
corners and the mismatch samples, and judges each figure against the
specification's limits in `signoff/correlator.limits.toml`. Only its last
line, SIGNOFF PASS, is signed off. What is not met or not built yet is listed
in `signoff/pending`, which `make test` prints.

Other tools: ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Python 3 with
numpy, scipy and matplotlib, and GNU make.

## Pins (pcc_analog)

| Pin | Dir | Nominal | What |
|---|---|---|---|
| vdd, vss | supply | 1.62-1.98 V, 0 | one supply |
| va | in | vcm ± 0.15 V | monitor-photodiode signal |
| vb | in | vcm ± 0.15 V | pilot tone |
| vcm | in | 1.00 V | input common mode and the level of d24 and d67 |
| vref | in | 0.75 V | integrator reference and dump node of the slow legs |
| iref | in | 10 uA into the pin | reference current |
| fast | in | logic | 1 = fast speed (x8) |
| hold | in | logic | 1 = integrator reset |
| vout | out | 0.2 V to vdd - 0.2 V | control voltage, 5 pF load; rises for in-phase correlation |

## Files

| Path | What |
|---|---|
| cir/pcc_bias.sp, pcc_summer.sp, pcc_mult.sp, pcc_outmirror.sp, pcc_integ.sp | hand-written leaf subcircuits |
| cir/pcc_ratio.sp | the ratio mirror, generated by cir/gen_pcc_ratio.py (regular leg arrays) |
| cir/pcc_core.sp, cir/pcc_analog.sp | hierarchy: the core (summer, multiplier, output mirror) and the whole circuit |
| bench/*.sp | ngspice benches, one per figure group |
| measure/ | slope, linearity, transient and headroom measurements and the benches' post scripts |
| tests/ | known-answer tests of the measurement code; tests/cases holds the project's own inputs |
| signoff/ | configuration, the locked limits and the pending list |
| doc/design_review.rst | review findings and the rows that cover them |
| doc/failures.md | design failures met so far, with causes and fixes |
