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
      └─┴─┘    DDA, x1, ~5 MHz)                            + fast nmos pair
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

Three kinds of figure appear below, each named with the run that made it:
from the **extracted core** (pcc_core drawn by layout/pcc_core.tcl, extracted
by signoff, with the bias, ratio and integrator blocks as schematics), from
the **schematic** (the six leaf netlists with junction areas; the core's
netlists carry no wire estimates), and none yet from the model, which is not
built. Corners: tt; ss at 1.62 V and -40 and 105 C; ff at 1.98 V and -40 and
105 C; mismatch: 30 samples at tt.

The core is 580 by 532 um (308,440 um2): M1 to M7 common centroid with
dummies in their isolated p-well, the summer's pairs common centroid in their
own p-wells with interdigitated leg resistors, the output mirror's slow pair
common centroid with dummies. doc/pcc_core.png is drawn from the GDS that
`make layout` writes (`make layout-png`).

![layout of the core](doc/pcc_core.png)

### Whole circuit, extracted core

Run: the clean-clone CI run of commit c13e09f (`signoff run signoff/correlator.toml`, every bench at the five
corners with the extracted core), but for the four bandwidth rows. Those come
from `signoff sim signoff/correlator.toml bandwidth` (the five corners,
extracted core), run after bench/bandwidth.sp took pcc_analog's 100 fF wire
estimate on d67 (cw_d67), so that the core sees the load it has in the whole
circuit. Each figure is the worst over the bench's cases at that corner.

| Row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f3db, vb = +0.15 V (MHz, at least 2) | 16.20 | 2.875 | 18.44 | 6.016 | 16.71 |
| Peak to 2 MHz, vb = +0.15 V (dB, at most 3) | 0 | 0 | 0 | 0.032 | 0.011 |
| f3db, vb = -0.15 V (MHz, at least 2) | 21.46 | 5.976 | 25.46 | 20.76 | 24.02 |
| Peak to 2 MHz, vb = -0.15 V (dB, at most 3) | 1.205 | 1.729 | 2.064 | 0.284 | 0.441 |
| Linearity error, 13 x 13 grid, offset fitted out (% FS, at most 3) | 1.275 | 1.063 | 2.421 | 0.862 | 1.948 |
| Summer DC error over the grid (mV, at most 0.25) | 0.1157 | 0.2008 | 0.1182 | 0.189 | 0.1094 |
| Integrator slope, fast speed, in phase (V/ms, 1 to 4) | 1.809 | 2.336 | 1.049 | 3.228 | 1.446 |
| Quadrature share of in-phase (%, within +-5) | 0.194 | 0.237 | 0.322 | 0.146 | 0.241 |
| Fast-to-slow slope ratio (7.6 to 8.4) | 8.000 | 7.9999 | 7.9999 | 8.000 | 8.000 |
| Swing margin, four periods, full in-phase input (V, at least 0) | 0.491 | 0.2055 | 0.4626 | 0.3906 | 0.5397 |
| Swing margin at ff, -40 C, 1.62 V, full in-phase input (V, at least 0) | | | | 0.0305 | |
| Integrator OTA phase margin (deg, at least 55) | 78.5 | 91.7 | 84.3 | 72.9 | 67.8 |
| Summer phase margin, worst case (deg, at least 55) | 81.5 | 91.7 | 88.7 | 71.9 | 67.4 |
| Regulating loops phase margin, worst (deg, at least 55) | 68.6 | 71.5 | 69.5 | 67.3 | 62.7 |
| Ia loop gain, worst (at most 1) | 0.813 | 0.827 | 0.778 | 0.835 | 0.766 |
| Start-up settling (us, at most 20) | 10.28 | 14.74 | 14.72 | 11.03 | 12.52 |
| vout step on a speed change (mV, at most 2) | 0.198 | 0.062 | 0.094 | 0.293 | 0.302 |
| Reset residual (mV, at most 2) | 0.144 | 0.160 | 0.138 | 0.202 | 0.151 |
| Output current noise at 30 kHz (pA/rtHz, printed) | 5.359 | 5.298 | 5.209 | 5.559 | 5.445 |
| Supply current, in-phase tones, mean over a pilot period, reference current excluded (uA, at most 400; tt only) | 366.9 | | | | |

The linearity fit is io = k va vb + offset; the offset rows judge the offset.
The supply current rises with a dc input held away from vcm; with both inputs
held at vcm + 0.15 V it exceeds 400 uA at tt. The four-period swing holds for
in-phase input. Full anti-phase input in fast speed takes vout below 0.2 V
within four pilot periods on ff silicon at -40 C and 1.62 V.

The regulating loops' figure is the worst of the output mirror's and the
ratio input's at five grid points. One of them, the output mirror at zero
input at ff_cold, read 428.6 deg in this run: the bench's unwrapped phase sat
one turn away (68.6 deg). The worst of the five, 67.3 deg, is what the row
took; the three phase-margin benches now fold the margin into -180 to
180 deg (commit b094413, after this run; doc/failures.md).

### Offset, extracted core

Run: the same run (the offset bench, 30 mismatch samples at tt; `signoff sim
signoff/correlator.toml offset --corner tt --samples 30` on the same layout
gives the same draws). |mean| + 3 sigma, rows within +-10 % FS; three rows
miss and stand in signoff/pending.

| Input | zero | a_pos | a_neg | b_pos | b_neg |
|---|---|---|---|---|---|
| fast speed (% FS) | 8.76 | 9.82 | 7.98 | **10.91** | 7.74 |
| slow speed (% FS) | 9.17 | **10.27** | 8.30 | **10.86** | 8.38 |

The draw changes with every redraw of the core (the extracted netlist draws
per finger, in the layout's device order): the same rows read 7.12 to 9.48 on
the layout of 855ed4c and 10.38 to 13.21 on that of 258fe7d. The design sits
near 3 sigma = 10 % FS; doc/failures.md (Offset) has the budget by block and
the attempts. The 300-sample run is not done (about 12 CPU hours on the
extracted core; signoff/pending).

### Headroom, schematic

Run: the same CI run, `signoff run signoff/headroom.toml` (schematic; the
extracted core has no device names). Least vds - vdsat of the signal-path
devices over the 13 x 13 grid, row at least 50 mV.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least margin (mV) | 115.2 | 62.4 | 67.1 | 131.1 | 78.3 |

### Drawn core alone

`signoff run signoff/pcc_core.toml` in the same run: SIGNOFF PASS. DRC zero
(KLayout deck and Magic), LVS match, and the planted layout fault
(tests/faults/layout_replica_drain.patch) caught by LVS. Area 308,440 um2.
The core's bandwidth row runs bench/bandwidth.sp, the same deck as the whole
circuit's rows; that run's deck lacked the 100 fF on d67. With it, the
`signoff sim` run above reads 2.87 MHz (ss_cold) to 18.4 MHz (ss_hot) over
the five corners.

### Crossings

doc/crossings.md (generated by crossings/run.py, outside CI): each block's
shortest bench at ss -40 C 1.98 V, ff 105 C 1.62 V, and the passives against
the transistors, on the schematic, run before the summer's tail-gate kick,
partly before its larger compensation, and before the bandwidth bench carried
the 100 fF on d67. The output mirror's fast loop has
54.7 deg at ff, -40 C, 1.98 V with high resistors (row 55); it stands in
signoff/pending. The headroom bench did not finish at three crossings (its
DC grid falls back to gmin stepping there); every other bench ran at all
four crossings and met its row.

### CI

The clean-clone run of commit c13e09f (`HOME= bash .ci/run` in a fresh
clone, 8 cores, nothing else running on the machine) passed: exit 0 after
3,519 s (58.7 minutes), against a budget of 30 minutes, which is not met.
`signoff run` gave SIGNOFF OPEN for signoff/correlator.toml (27 of 36 rows
met; every one that is not stands in signoff/pending: the three offset rows
above and the rows of the logic, flow and model that are not built yet),
SIGNOFF PASS for signoff/pcc_core.toml and SIGNOFF PASS for
signoff/headroom.toml; the planted faults (integ_miller_cap, caught by
ota_pm; layout_replica_drain, caught by LVS) were caught, and the 42 unit
tests passed. The longest runs were the DC grids at ff_cold, linearity on
the extracted core (about 58 minutes beside the other runs) and headroom on
the schematic (36 minutes): nearly every point of them is reached by gmin
stepping (doc/failures.md, DC grids: Newton near the high-gain loops).

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off.

## Set-up and use

Two commands do all set-up on a fresh machine with the tools listed below:

    make main    # the whole circuit at tt, fast and slow speed; writes doc/vout_tt.png
    make test    # regenerates and compares generated netlists, draws the core, signoff run of the
                 # three configurations (correlator, pcc_core, headroom), then the unit tests

`.ci/run` installs what the tests import (numpy, scipy, matplotlib by pip)
and calls `make test`.

![vout at tt](doc/vout_tt.png)

vout in fast and slow speed at tt, from the ratio bench that `make main`
runs (whole circuit with the extracted core, commit b094413); `make main`
redraws it.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs every bench of `signoff/correlator.toml` (with the
extracted core), `signoff/pcc_core.toml` (DRC, LVS, the core's bandwidth row)
and `signoff/headroom.toml` (headroom on the schematic) at the five corners
and the mismatch samples, and judges each figure against the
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
| vout | out | 0.2 V to vdd - 0.2 V for in-phase input | control voltage, 5 pF load; rises for in-phase correlation |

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
| layout/pcc_core.tcl | the Magic script that draws the core (make layout; GDS never committed) |
| signoff/pcc_core.toml, signoff/headroom.toml | the drawn core's configuration, and headroom on the schematic |
| bench/gen_nodeset.py, bench/nodeset/ | the DC grids' starting guesses (generated) |
| crossings/ | the crossings' configuration and runner (make crossings, outside CI; doc/crossings.md) |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
