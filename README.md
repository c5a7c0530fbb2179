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
netlists no longer carry wire estimates), and none yet from the model, which
is not built. Corners: tt; ss at 1.62 V and -40 and 105 C; ff at 1.98 V and
-40 and 105 C; mismatch: 30 samples at tt.

The core is 580 by 527 um (doc/pcc_core.png, drawn before the summer's capacitors grew by 6 um): M1 to M7 common centroid with
dummies in their isolated p-well, the summer's pairs common centroid in their
own p-wells with interdigitated leg resistors, the output mirror's slow pair
common centroid with dummies. signoff/pcc_core.toml: zero DRC errors in the
KLayout deck and in Magic, LVS match (signoff run of signoff/pcc_core.toml on
the layout of commit ddbb0a8).

![layout of the core](doc/pcc_core.png)

### Bandwidth, extracted core

Run: the clean-clone CI run of commit 855ed4c (signoff run of
signoff/correlator.toml, bandwidth bench, whole circuit with the extracted
core). After this run the summer's compensation grew (3.5 pF, doc/failures.md): at
ss_cold f3db is then 2.92 MHz and 25.2 MHz at vb = -0.15 V, peaks 0 and
1.5 dB (signoff sim bandwidth, ss_cold, commit ddbb0a8); at the other
corners the whole circuit was not rerun after it (the core's own bandwidth
row was: Drawn core alone, below).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f3db, vb = +0.15 V (MHz, at least 2) | 19.5 | 4.84 | 23.8 | 18.0 | 19.9 |
| Peak to 2 MHz, vb = +0.15 V (dB, at most 3) | 0 | 0 | 0 | 0 | 0 |
| f3db, vb = -0.15 V (MHz, at least 2) | 27.3 | 24.8 | 57.4 | 23.9 | 63.5 |
| Peak to 2 MHz, vb = -0.15 V (dB, at most 3) | 0.10 | 0.81 | 0.69 | 0.00 | 0.01 |

### Linearity, extracted core

Run: the same CI run; worst deviation from the best-fit 2K Va Vb over the
13 x 13 grid, row at most 3 % FS.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| error (% FS) | 1.275 | 1.063 | 2.421 | not finished | 1.948 |

At ff_cold the grid falls back to gmin stepping at most points on the
extracted core and had not finished after more than an hour (doc/failures.md,
DC grids).

### Offset, extracted core

Run: `signoff sim signoff/correlator.toml offset --corner tt --samples 30` on
the netlists and layout of commit 855ed4c. |mean| + 3 sigma, rows within
+-10 % FS. The 300-sample run is not done (signoff/pending, doc/failures.md).

| Input | zero | a_pos | a_neg | b_pos | b_neg |
|---|---|---|---|---|---|
| fast speed (% FS) | 7.71 | 8.20 | 7.47 | 8.90 | 7.12 |
| slow speed (% FS) | 9.07 | 9.43 | 8.94 | 9.48 | 8.97 |

### Headroom, schematic

Run: signoff sim of signoff/headroom.toml (schematic; the extracted core has
no device names). Least vds - vdsat of the signal-path devices over the
13 x 13 grid, row at least 50 mV.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least margin (mV) | 115.2 | 62.4 | 67.1 | not finished | 78.3 |
| where | multiplier bias | summer | multiplier bias | | multiplier bias |

Runs of commit 855ed4c's netlists (the summer's larger capacitors after it do
not change a DC margin). At ff_cold the grid falls back to gmin stepping on
the schematic too, and the run had not finished when this was written.

### Other rows

Run: the clean-clone CI run of commit 855ed4c (extracted core), as far as it
had come when this was written; "running" and "not run" are benches it had
not finished or reached. The summer's phase margin at ff_cold and ff_hot
missed its row in that run (54.5 and 50.5 deg); with the larger compensation
of commit ddbb0a8 it is 72.0 and 67.4 deg (signoff sim summer_pm, extracted
core). The same change moved start-up at ss_cold from 19.96 to 20.04 us
(signoff sim startup, extracted core), over its 20 us row; it stands in
signoff/pending.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Integrator slope, fast speed, in phase (V/ms, 1 to 4) | 1.809 | 2.336 | 1.049 | 3.228 | 1.446 |
| Quadrature slope share of in-phase (%, within +-5) | 0.1888 | 0.2305 | 0.3193 | 0.1389 | 0.2373 |
| Fast-to-slow slope ratio (7.6 to 8.4) | 8 | 8 | 8 | 8 | 8 |
| Swing margin, full in-phase input (V, at least 0) | 0.491 | 0.2055 | 0.4626 | 0.3906 | 0.5397 |
| Integrator OTA phase margin (deg, at least 55) | 78.54 | 91.68 | 84.35 | 72.92 | 67.79 |
| Summer phase margin, worst case (deg, at least 55) | 64.95 | 74.33 | 73.34 | 54.53 | 50.47 |
| Regulating loops phase margin, worst (deg, at least 55) | 68.64 | 71.52 | 69.5 | 68.03 | 63.14 |
| Ia loop gain, worst (at most 1) | 0.8131 | 0.8266 | 0.7779 | 0.8355 | 0.766 |
| Start-up settling (us, at most 20) | 13.38 | 19.96 | 13.7 | 14.16 | 11.68 |
| vout step on a speed change (mV, at most 2) | 0.1939 | 0.0595 | 0.09173 | 0.2898 | 0.2978 |
| Reset residual (mV, at most 2) | 0.1442 | 0.16 | 0.1382 | 0.2016 | 0.1512 |
| Summer DC error (mV, at most 0.25) | running | running | running | running | running |
| Output current noise at 30 kHz (pA/rtHz, printed) | 5.359 | 5.299 | 5.209 | 5.559 | 5.445 |
| Supply current (uA, at most 400; tt only) | 366.8 | not run | not run | not run | not run |


### Crossings

doc/crossings.md (generated by crossings/run.py): each block's shortest bench
at ss -40 C 1.98 V, ff 105 C 1.62 V, and the passives against the
transistors, on the schematic. The run spanned the summer's compensation
change (commit ddbb0a8): benches that started before it ran the 2.6 pF
summer. The output mirror's fast loop has 54.7 deg at ff, -40 C, 1.98 V with
high resistors (row 55); it stands in signoff/pending. The headroom bench did not finish at
three crossings (its DC grid falls back to gmin stepping there); every other
bench ran at all four crossings and met its row except that loop.

### Drawn core alone

`signoff run signoff/pcc_core.toml` on the layout of commit ddbb0a8: SIGNOFF
PASS. DRC zero (KLayout deck and Magic), LVS match, bandwidth on the
extracted core at least 2.92 MHz (ss_cold) and up to 64 MHz over the five
corners, and the planted layout fault (tests/faults/layout_replica_drain.patch)
caught by LVS. Area 305,650 um2.

### CI

The clean-clone run of commit 855ed4c (`HOME= .ci/run` in a fresh clone,
8 cores, started 11:40) had not finished after 80 minutes, when it was
stopped with summer_dc at ff_cold still running: on the
extracted core the offset bench's mismatch samples and the linearity and
headroom grids at ff_cold fall back to gmin stepping point after point
(doc/failures.md). Other jobs (the crossings, single benches) shared the
machine during it. The 30-minute budget of the whole run is not met, and
that run's verdict is not known. Only the last line of `signoff run`,
SIGNOFF PASS, is a sign-off; none is claimed by this README.

## Set-up and use

Two commands do all set-up on a fresh machine with the tools listed below:

    make main    # the whole circuit at tt, fast and slow speed; writes doc/vout_tt.png
    make test    # regenerates and compares generated netlists, draws the core, signoff run of the
                 # three configurations (correlator, pcc_core, headroom), then the unit tests

`.ci/run` installs what the tests import (numpy, scipy, matplotlib by pip)
and calls `make test`.

![vout at tt](doc/vout_tt.png)

vout in fast and slow speed at tt, from the ratio bench of the run above
(schematic); `make main` redraws it.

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
| layout/pcc_core.tcl | the Magic script that draws the core (make layout; GDS never committed) |
| signoff/pcc_core.toml, signoff/headroom.toml | the drawn core's configuration, and headroom on the schematic |
| bench/gen_nodeset.py, bench/nodeset/ | the DC grids' starting guesses (generated) |
| crossings/ | the crossings' configuration and runner (make crossings, outside CI; doc/crossings.md) |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
