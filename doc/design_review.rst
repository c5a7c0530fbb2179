Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the kit's model cards. A second reading of the plan and the
specification found four more cases (C1 to C4). The first whole circuit was
reviewed with its clean-clone CI run and path measurements (B1 to B5), and the
revised core (two-path output mirror, new summer) by one fresh reviewer given
only the specification, the plan and the revised netlists (V1 to V4). Each
finding is kept here with the row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS thresholds taken 0.5 V low: a PMOS diode on d24 puts M2 and M4 in
       triode at tt (40 % FS at zero input) and below X at ss_cold.
     - fatal
     - No PMOS diode sets a multiplier drain: regulated output mirror and
       ratio input hold d24 = d67 = vcm = 1.00 V; lvt PMOS where a diode
       stays; NMOS-lvt OTA input at vref = 0.80 V.
     - headroom.min_margin_mv >= 50, reg_pm.pm_deg >= 55, linearity and
       offset at ss_cold
   * - R2
     - Summer pairs W/L 20/2 at 10 uA fully steered at ±0.15 V; a 0.5 % tail
       mismatch moves vs by about 7 mV.
     - fatal
     - Pairs linear over ±0.3 V differential, WL >= 100 um2, error budget
       0.25 mV.
     - summer_dc row (linearity.summer_err_mv) <= 0.25 mV; offset_a_pos and offset_a_neg, 30 samples
   * - R3
     - Offset budget worked at zero input without the mean: 3 sigma 12.4 %
       at a_pos.
     - fatal
     - Budget at a_pos and b_pos with the mean; M1-M7 WL >= 200 um2;
       output mirror about 1200 um2 lvt; d24 = d67.
     - offset rows, 30 samples, fast and slow
   * - R4
     - A 150 us transient ended before its fit window (hold falls near 37 us).
     - serious
     - Fit whole periods 2 to 4 after the measured hold edge, stop 4.5
       periods after it, fail a window outside the record.
     - tests/test_measure.py (truncated record); function prints its window
   * - R5
     - A one-clock make-before-break overlap shorts iint to vref: about 80 mV
       of vout per mV of OTA offset.
     - serious
     - Legs overlap for a few gate delays inside pcc_ratio; the logic gives
       only the synchronised fast.
     - speed_step.step_mv <= 2, every corner
   * - R6
     - A 20 MHz summer pole against a 1-2 MHz output-mirror pole peaks 4-6 dB.
     - serious
     - Summer pole near 4-6 MHz at ss_hot; the bench reports peaking.
     - bandwidth.f3db_mhz and peak_db; summer_pm
   * - R7
     - Mobility degradation gives a third-order error near 8 % FS at
       V0 = 0.28 V.
     - fatal risk
     - Device bench over size bins, then the bias current, then body bias;
       each attempt recorded in doc/failures.md.
     - linearity row, every corner
   * - C1
     - Io rides on I_B = 2.2 FS; the bias legs remove I_B only at iint, so
       each 1 % copying error there is 2.2 % FS of offset, x8 worse per leg
       in slow speed.
     - serious
     - Offset is measured as the net integrator current referred to Io
       (x32 fast, x256 slow) with mismatch in the whole ratio and bias path.
       The legs are long series stacks near 39 nA, and the I_B sink and the
       bias-leg reference copy one diode through matched cascodes.
     - offset rows (fast) and offset_slow rows, 30 samples
   * - C2
     - Fast silicon at -40 C and 1.62 V has the full gain but only 0.62 V of
       room above vref; no row ran it.
     - serious
     - Project row at ff_cold with vdd = 1.62 V. vref lowered to 0.75 V and
       Cint set to 20 pF from the measured K, so that this row and the slope
       row at ss_hot both hold.
     - swing_ff_cold_low_supply; function at ss_hot
   * - C3
     - Reset of a charged integrator was never simulated; hold may last
       0.64 us at a 50 MHz clock, and a standard NMOS switch at 0.8 V barely
       conducts at ss_cold.
     - serious
     - lvt NMOS in the reset switch, sized for 0.64 us; row resetting from
       both vout limits. The logic, not built yet, must hold rst_n low long
       enough for analog start-up and the discharge; its pending row says so.
     - reset.residual_mv <= 2, every corner
   * - C4
     - A straight-line fit over whole periods takes part of the 60 kHz ripple
       of a quadrature run for slope. Over the three periods of the window
       it is 0.42 % of the in-phase slope at the worst phase (test below),
       more over two periods.
     - serious
     - The ramp is fitted with sine and cosine terms at 30, 60 and 90 kHz.
     - tests/test_measure.py (pure quadrature ripple at several phases)
   * - B1
     - The direct path (summer, M6, M7) and the output mirror's copy did not
       match in the band: io = 4.26 D - 3.26 C per volt of va at
       vb = +0.15 V, D lagged 69 deg and C fell to 0.55 at -121 deg at
       2 MHz (ff_hot); f3db 0.17 to 0.42 MHz over the corners.
     - fatal
     - Both paths fast: the summer a folded cascode with two outputs and a
       feed-forward zero (closed loop 5 to 11 MHz, 63 deg or more), the
       output mirror in two paths, a slow large pair for the DC copy and a
       fast small pair above the hand-over (crossover 18 to 34 MHz).
     - bandwidth.f3db_mhz on the extracted core at every corner
       (signoff/correlator.toml and signoff/pcc_core.toml); project rows
       bandwidth_peak, bandwidth_neg and bandwidth_neg_peak (vb = +-0.15 V)
   * - B2
     - X fell to 0.13 V at ff_hot, where M12 kept 36 mV and M8 48 mV.
     - serious
     - M9 and M10 112/2 and 56/2, so that M10 copies half of M9 at any vsd;
       X stays at 0.18 V or more at ff_hot.
     - headroom.min_margin_mv >= 50 at every corner (signoff/headroom.toml,
       on the schematic: the flat extracted core has no device names)
   * - B3
     - 3 sigma of 10.0 and 11.9 % FS at a_pos and b_pos from 30 samples,
       whose 3-sigma estimate carries about 13 % relative error.
     - serious
     - Summer and output mirror rebuilt (see B1); ratio path cut; one
       300-sample run of the offset bench outside CI, recorded with its
       split by block in doc/failures.md.
     - offset rows at 30 samples in CI; the 300-sample record
   * - B4
     - CI took 27 minutes on 8 cores before layout: every point of the three
       13 x 13 DC grids fell back to gmin stepping, and the 60 us start-up
       transient took 12 minutes at tt.
     - serious
     - Generated nodesets (bench/gen_nodeset.py) for the DC grids, for the
       schematic and the extracted core's names; every grid point now
       converges by Newton at tt (doc/failures.md, DC grids); the tone
       benches' maximum step 0.5 us, start-up with gear: the seven transient
       benches 4 to 5 times faster. The clean-clone run of 258fe7d took
       7,142 s: the ff_cold grid and most offset samples still fall back to
       gmin stepping. Cut-down decks place it in two loops, the ratio's
       regulated input (about 110 dB around two nodes near 1e-9 S; five
       transistors alone fall back at 16 of 17 points, level-1 models too)
       and the integrator's reset loop through its MOS switch; no simulator
       option cures it (doc/failures.md, DC grids: Newton near the high-gain
       loops). summer_dc now reads the linearity grid (one grid a corner,
       not two), gmin steps by 3, and the three configurations run side by
       side. The clean-clone run of c13e09f passed in 3,519 s. Still open:
       the run stays above 30 minutes; lowering the regulator's DC gain is
       the circuit fix not yet made.
     - the clean-clone run's time (README)
   * - B5
     - The flat extracted core hides the devices and inner nets that the
       headroom bench and the loop-break benches probe.
     - serious
     - The loop breaks (vs/vsf, d11/g12, d24/d24s) are ports of pcc_core,
       joined one level up; headroom runs on the schematic in
       signoff/headroom.toml.
     - every bench of signoff/correlator.toml runs with the core extracted
   * - V1
     - The output mirror's slow amplifier pair (0.5/8 lvt, gate at the fast
       pair's replica level near 1.11 V) kept 48 mV at ss_cold, grid
       corner (+,+), and its source node sat high because of the pair's high
       vgs.
     - serious
     - The fast pair and its replicas 1/6 (nq 0.95 V at the slow corners),
       the slow pair 2/8, rf 8 kohm; xsa2 keeps 163 mV or more at ss_cold
       and ss_hot.
     - headroom row at ss_cold and ss_hot
   * - V2
     - The ratio input is not a virtual ground in the band: its regulator
       crosses near 0.3 to 0.45 MHz, so d67 sees 54 to 80 kohm at 2 MHz;
       io stays flat only because the core's output impedance is high, and
       0.5 pF more at d67 moved f3db at ss_cold from 4.2 to 3.2 MHz in the
       reviewer's deck.
     - serious (margin)
     - The regulated input is kept; the bandwidth bench loads the core with
       the ratio block's own devices and pcc_analog's 100 fF wire estimate
       on d67. A once-off run with 0.5 pF more at the
       ratio input on the extracted core gave f3db 3.10 MHz at ss_cold and
       no roll-off to 2 MHz at ff_hot (doc/failures.md, ratio input; before
       the summer's compensation grew).
     - bandwidth rows; the once-off run recorded in doc/failures.md
   * - V3
     - The fast pair is class A at 2.5 uA: a full-scale tone above about
       0.3 MHz would cut it off and slew d24.
     - minor
     - None for the 30 kHz pilot (the slow loop carries all but about 7 %
       of the swing at 30 kHz); the large-signal limit belongs in the
       datasheet.
     - datasheet (not written yet)
   * - V4
     - A transient's io read-back at ss_cold differed by 2 to 5 % FS from
       the operating point, because reltol acts on the 40 uA currents whose
       difference is io.
     - minor
     - Checked: reltol 1e-5 against 1e-4 moved the function slope by
       0.007 %, quadrature.rel_pct by 0.005 points and startup.settle_us by
       12 ns; the mean of io is the same to six digits. What moved a single
       sample was the trapezoidal rule's step-to-step alternation in the
       ammeter current; the start-up bench now integrates with gear
       (doc/failures.md, whole-circuit transients).
     - function, quadrature, startup at every corner
