# Design failures

Each entry says what failed, why, and what was done. Linearity attempts are
numbered: the specification's row may stand unmet only after three recorded
attempts.

## Linearity attempt 1: size bin and body connection (device bench)

bench/device.sp fits the identity i7 + i6 - i2 - i4 of four ideal-gate
nfet_01v8_lvt devices, sources and bulks at X, to k a b over the ±0.15 V grid,
for four sizes across the long-channel bins and V0 of 0.20-0.35 V above the
model threshold. At tt the least error is 3.3-3.4 % (W/L 12/17 and 16/17 at
V0 = 0.30 V), against 4.6 % for 8/6; at 0.20 V every size is above 20 %
(weak inversion at the lowest device). At the hot corners no size goes below
4.9 %. The 12/17 size (2 um fingers) was kept for its cold-corner figures and
its 204 um2 of area. Tying the bulks to X, in an isolated p-well, removes the
body effect of X. The row was not met by the size choice alone.

## Linearity attempt 2: bias current and the M5 headroom

With i8 = 10 uA (V0 = sqrt(i8/K) = 0.35 V at tt) and an ideal summer, the
grid error reached 10 % at ss_cold. Two causes were found.

- The lowest device runs at V0 - 0.3 V (M5 and M6 at the grid corner (-,-)),
  which is moderate inversion when V0 is near 0.3 V at the cold corners.
- At 1.62 V the error was 1.5-2.4 % higher than at 1.98 V on the same
  silicon. The M9 diode (W/L 28/2) left d135 at 0.72 V at ss_cold, so M5 was
  in triode, and the bias tree's pfet_01v8 copies (next entry) starved M8.

M9 was widened to 56/1, M8 to L = 1 um, and M10/M12 were rescaled (M10 =
M9/2, M12 = 4 M11) to hold the supply current. A sweep of i8 from 10 to 25 uA
then left every corner between 2.3 % and 3.9 %: at 15 uA, 2.98 % at tt,
2.25 % at ss_cold, 3.86 % at ss_hot, 3.17 % at ff_cold and 3.37 % at ff_hot.
The slow corners want more current and ff_cold less, so no constant current
meets the row.

## Linearity attempt 3: forward body bias of the isolated p-well

A p-well held 0.2 V above X moves the mobility peak of M1-M7 so that the
third-order error nulls near V0 = 0.45 V. With an ideal bench source for the
body bias, 0.2 V gave 0.6-2.0 % at every corner at i8 = 15 uA, where 0.4 V
gave up to 9.5 % at ff_cold. The multiplier now makes the bias itself: 2 uA
through a res_high_po of about 100 kohm from pw to X (0.20-0.24 V over the
corners), and i8 = 1.75 ib so that i7 stays near 15.5 uA after the 2 uA that
the resistor adds to X. With an ideal summer the grid gives 1.50 % at tt,
1.01 % at ss_cold, 1.95 % at ss_hot, 1.20 % at ff_cold and 2.31 % at ff_hot.
The row's figure with the real summer is in the README.

## Scratch decks without the kit's ngspice mode

The kit's models must be read with ngspice's hsa mode (the kit's spinit sets
it), which bins a multi-finger device by its finger width. Scratch decks run
without it gave thresholds 10 mV off and linearity figures up to 1.3 % too
low, and the first size and bias choices were made on them. Every figure above
was taken again with hsa mode, as signoff runs it.

## Bias tree out of headroom at ss_cold

The pfet_01v8 mirror copies (W/L 8/4) need about 1.47 V of Vsg at 20 uA at
ss_cold, which left the NMOS that loads the master diode in triode at 1.62 V.
The blocks then received 11.5 uA in place of 20 uA. The copies are now
pfet_01v8_lvt 14/4, and every block takes 10 uA.

## Output-mirror regulator phase margin

With a 0.8 pF Miller capacitor across the mirror PMOS the regulating loop
crossed at 2.2 MHz with 32 deg of margin at tt: the mirror's gate pole (about
gm/Cgate of the 1190 um2 pair) sits near 3 MHz. A 3.2 pF capacitor with a
nulling resistor (res_high_po 0.35 x 12 um) moved the crossover to 0.9 MHz, and
the worst margin over the five corners and the grid's corners became 67 deg
(scratch Tian probe; the reg_pm bench now prints it).

## Device instance names

A kit device named p1 is read by ngspice as a transmission line, and m-named
instances of the kit's subcircuits work only in ngspice's hsa mode. Every kit
device in cir/ is now an x instance.

## Output-mirror regulator tail in triode

The headroom bench put the regulator's tail (nfet_01v8 2/4 at 5 uA) 4 mV
into triode at tt and 66 mV at ss_hot: the lvt input pair leaves the tail
node near 0.25 V, and the tail's vdsat was 0.25 V. The tail and its diode are
now eight times wider at the same current (w/l 4 at 5 uA), which gives at
least 88 mV of margin over the five corners and the grid's corners. The
regulator's phase margin moved by less than 1 deg.

## Slope below its window at ss_hot

With Cint at 25 pF the in-phase slope was 1.43 V/ms at tt and 0.84 V/ms at
ss_hot, below the row's 1.0 V/ms. The multiplier's K follows the mobility, so
the slope spans 3 to 1 over the corners (0.84 at ss_hot to 2.55 at ff_cold).
The window is set from both ends: ss_hot needs Cint below 21 pF, and full
in-phase input on fast cold silicon at 1.62 V must not carry vout past
vdd - 0.2 V within four periods. That second case leaves only 0.62 V above a
0.80 V reference, so vref is now 0.75 V and Cint is 20 pF (16 units of
1.25 pF). The slope at ss_hot became 1.04 V/ms and the swing margin at ff_cold
and 1.62 V 0.033 V, both met with little to spare.

## Summer start-up

With the supply ramped to 1.8 V in 10 us, the summer's output sat at 0.84 V
until 19 us and the chain settled at 23.5 us at tt (26 us at ss_cold) against
the 20 us row. The top-bias diode runs on 2 uA but carries the gates of both
2500 um2 tops, which the ramp drags up with vdd, so pb took about 10 us to
come down and the folds stayed starved until then. A three-device start-up
now pulls pb down while the fold node f1 is near ground, and lets go once the
folds conduct. It draws at most 2.4 nA in operation (ss_hot) and settles vs
within 0.1 % by 10 us at every corner (scratch bench of the whole chain).

## X-node current sources out of saturation when hot

The headroom bench gave 36 mV for M12 at ff_hot and 48 mV for M8 at ss_hot:
X sits near 0.13 V at ff_hot, because V0 rises as K falls when hot. Making
both twice as wide at the same current lowered their vdsat by 18 to 28 mV
but let X fall by 26 mV, and the margin became 29 mV; the change was taken
back. X has to rise (less V0 at hot, or more forward bias of the p-well,
which moves the linearity) before these sources can keep 50 mV. The row is
open.

## Offset at 3 sigma over 10 % FS

The first mismatch run (30 samples, tt) gave 3 sigma of 11 % FS at zero
input, 13 % at a_pos and 34 % at b_pos. Splitting each sample's io into its
parts at zero input gave sigma of 1.5 % FS from the summer (0.61 mV at
2.4 % FS per mV), 1.4 % from M1-M7, 2.3 % from the output mirror's copy and
1.6 % from the ratio path. The mirror copied i2 + i4 with 0.6 % sigma, twice
the plan, because its lvt pair ran at gm/id near 7 /V. It is now 140/20
(the lvt maximum length) for a copy sigma near 0.3 %, with its Miller
capacitor raised to 7.3 pF to hold 70 deg. At b_pos the summer error had
4.1 mV sigma: with vb away from vcm both pairs carry 0.15 V of differential
input, and their large-signal transconductances differ randomly by about
2.7 %, mostly through the small devices that bias the two tails.

## Bandwidth: a dip near 1 MHz at the hot corners

The bandwidth bench measures io into the ratio input with vb at +0.15 V.
There the output is the difference of two larger currents: M6 and M7 carry
about 4.2 times the net signal and the output mirror's copy of i2 + i4 about
3.2 times, with opposite sign. Both lag by about 35 deg near 1 MHz, and the
regulated copy rises by 1.6 dB there, so the difference falls 5.9 dB at
ff_hot (f3db 0.56 MHz) before it peaks 9.7 dB at 6 MHz. At tt the dip is
2 dB and at ss_hot 2.2 dB, and the response stays above -3 dB. The longer
output-mirror pair adopted for offset slows the copy further and moves the
-3 dB point to 0.2 MHz at ss_hot and ff_hot; with the matched summer it is
0.27 MHz at tt as well (dip 3.3 dB). Neither a capacitor at the ratio
input nor ideal sources for vcm and the biases changed the dip, so it lies in
the core. The copy path and the direct path must have matched delay up to a
few MHz, which needs a faster mirror loop or a delay in the direct path. This
row is open.
The tails and their replica bias were the cause: per device, the error's
sensitivity to a 1 mV gate offset times that device's threshold sigma gave
2.1 mV from each replica current source (whose error the replica's current
subtraction amplified 1.5 times) and 1.6 mV from each 10 um2 replica tail.
The tails are now 250/10, the replica tails 65/20, the replica sources long
devices on their own 1 uA bias, and the subtracted current 0.1 uA. The
summer's sigma became 0.57 mV at zero input and 0.77 mV at vb = +0.15 V
(30 samples, scratch bench of the summer with its load).

## Bandwidth: the copy path is limited by the mirror pair's own ft

With the summer replaced by an ideal sum and the copy by an ideal current
source, io is flat to 16 MHz; with the real summer alone io peaks 3.3 dB at
tt and 5.9 dB at ff_hot at 2 MHz, and with the real copy alone the copy
rises to 1.2 near 0.3 MHz. A study with single-pole stand-ins around the real
multiplier showed that both paths must act like single poles at 10 MHz or
more. The summer path cannot lag much because X moves 0.3 to 0.45 V per volt
of va at 2 MHz (the Ia return is slowed by its positive feedback and the
gate-source capacitance of M1-M7 drives X), and that motion cancels in io
only when the copy is exact.

The regulated 2800 um2 lvt pair cannot copy faster than about 1 MHz: its ft
is 1.55 MHz, and its drain current carries a right-half-plane zero near
4.7 MHz (cdg of a third of cgg), which any regulating loop through it sees. A
faster loop without the Miller capacitor reached 9 to 10 MHz of crossover but
kept 6 to 12 deg of margin. A shorter pair would need about four times the
area's worth of mismatch to be bought back elsewhere.

The output mirror now has two paths. The large lvt pair keeps the DC copy,
with its gate moved by a slow amplifier that integrates on the pair's own
31 pF. A small nfet_01v8 pair (0.5/6, 2.5 uA each) at d24 and d67 carries the
signal above the hand-over near 0.4 MHz, driven through a 30 kohm load by a
fast amplifier on d24. Both pairs have shared gates and both drains are held,
so the copy holds at every frequency that the loop holds d24. The loop crosses
over at 14 to 35 MHz with 59 to 78 deg over the corners and the grid's
corners. The small pair adds about 0.6 to 1 % FS of offset sigma.

## Two-path mirror: dead states and a limit cycle

A saturated fast amplifier pulls nf, and with it any reference tied to nf
through the fast path's resistor, towards vss; with the slow amplifier's
inputs both near vss the loop had a stable dead state. The slow amplifier now
compares nf with a reference of its own (a second replica of the small pair),
which the fast path cannot drag. A start-up that pulled pgs down hard while nf
sat low was tripped by the loop's own large-signal transients at ss_cold and
set up a 2.8 us limit cycle (d24 between 0.5 and 1.5 V). The start-up now
senses d24 instead and is weak (a 0.42/4 device), so it only shortens power-up;
every corner settles by about 15 us in a scratch start-up transient at the
grid corner (+,+).

## X-node sources: the Ia return copied more than half at high supply

At ff_hot X fell to 0.13 V because i7 sat 25 % above i8: M10, a 28/1 lvt
pmos, copied more than half of M9's current when its vsd was 1.43 V against
M9's 0.65 V. M9 and M10 are now 112/2 and 56/2. X rises by 42 mV at ff_hot
(0.176 V at the grid corner (-,-)), M8 and M12 keep 78 mV or more, and the
linearity at ff_hot went from 2.76 % to 2.10 % (V0 is lower there).

## pfet_01v8 for the copy's large pair

pfet_01v8 matches 1.86 times better than the lvt pmos per area, and with its
gate on the slow path its larger vsg only needs an amplifier that reaches down
to about 0.1 V (a symmetrical OTA did). The copy's sigma went from 1.08 to
1.5 % FS in a 30-sample run, because at the same size and current the regular
pmos runs at a lower overdrive and a higher gm. With source degeneration the
pair ran out of room at ss_hot, where pgs fell to 0.05 V and the fast loop
slowed to 4 to 6 MHz. The lvt pair stays.

## Layout: shorts and rule errors while drawing the core

Each was found by LVS or DRC on the drawn cell and mended in
layout/pcc_core.tcl.

- In the output mirror's bias row the tap strip's contact sat 0.25 um from
  the first contact column, so their first-metal risers touched and ts, tf
  and pr came out on vss. Tap strips now start left of the devices and take
  their contact there.
- The MIM plates' via stacks sat 0.6 um below the 6 pF capacitor's bottom
  plate; unrelated third metal must keep 1.34 um from a MIM (capm.11) and
  1.2 um from its bottom plate (capm.2b). The channel under the capacitor
  moved down.
- The summer's replica pair (two fingers) was sized as one finger, so the
  deep n-well ring of its p-well ran over its second finger and put vsf and
  vcm on vdd. The ring is now placed from the drawn width.
- The two isolated p-wells of the summer sat 3 um apart and the PMOS n-well
  3 um above the upper one; deep n-wells need 6.3 um between them and 4.5 um
  to any other n-well.
- A cell that Magic writes to GDS a second time in one Magic run loses its
  generated resistor implant (RPM, 86/20), and every res_high_po then
  extracts as res_generic_po. The script now writes one GDS, pcc_core.gds,
  which holds the leaves as well.
- Port spines that stopped at their net's lowest track left the core's joins
  open where they landed below it (the summer's vdd, the mirror's vcm). Port
  spines now run the full height of their cell.
- In pcc_mult the new x of the d135 riser reused the name of a loop
  variable, so the d135 bus was drawn from the wrong end and M1, M3 and M5
  lost their drains.

## Summer: the fold mirror's pole and the lag of the closed loop

The first summer closed its loop near 3 MHz and lagged 32 deg at 2 MHz, so the
direct path could not match a fast copy. Its fold mirror (14/7) matched to the
offset budget only at a size whose pole sat near the loop's crossover. The
summer is now a folded cascode with two high-impedance outputs and no mirror at
the bottom: a differential second stage takes o1 against o2, and a small
common-mode loop sets the level of both folds against vref. The pairs are
90/8 (the same 720 um2, L 8 halves the grid error that their output
conductance makes between the two common modes), the leg resistors 5.73/90,
and a 0.5 pF capacitor across each pair's sources lifts the degeneration above
a few MHz. o2 also takes 2.6 pF from va and vb, so the second fold integrates
va + vb as well as the error: a zero at about twice the closed-loop pole halves
the lag of vs. Measured: summer_pm 63 to 102 deg with the crossover at 4.9 to
10.7 MHz over the five corners, summer_dc 0.116 mV at tt, supply 367 uA at tt,
and the bandwidth rows met at every corner with the regulated ratio input
(schematic with wire estimates). The top bias diode runs at 4 uA because it charges the tops' 35 pF of
gate at the end of the supply ramp.

## Output mirror: the slow amplifier's pair out of saturation when hot

The headroom bench put the slow amplifier's output device xsa2 18 mV into
triode at ss_hot and left it 50 mV at ss_cold. Its gate sits at the fast
pair's replica level nq, 1.20 V at ss_hot, because the 0.5/6 fast pair ran at
a high overdrive (and a narrow device's raised threshold), and its drain is
pgs, which the slow pair pulls to 0.67 V at the grid's corners. Lowering the
slow pair's own overdrive does not help: with vgs - vdsat near vth the margin
is about pgs - nq + vth. The fast pair and its replicas are now 1/6 (nq 0.95 V
at the slow corners), the slow pair 2/8, and rf 8 kohm instead of 30 kohm,
because the wider fast pair's gm first pushed the fast loop's crossover to 31
to 55 MHz with 43 to 57 deg. Measured on the schematic: xsa2 keeps 163 mV at
ss_hot and 168 mV at ss_cold, the tail 190 mV or more; the output mirror's
loop has 64 to 85 deg at 18 to 34 MHz; bandwidth f3db 3.08 MHz at ss_cold,
peaks at most 1.9 dB at either sign of vb.

## DC grids: every point by gmin stepping

The 13 x 13 grids (linearity, summer_dc, headroom) took 20 minutes of CPU
each at tt: 132,000 Newton iterations, 169 of 169 points reached by dynamic
gmin stepping. Two things combine.

- The first point of each row of `dc vas ... vbs ...` starts from ngspice's
  junction guess and fails plain Newton (not in 2000 iterations, nor with
  reltol at 1e-3): the summer's loops (its folds f1/f2 and outputs o1/o2, the
  second stage, the common-mode loop) start far from their solution together
  with the loops around it (d24, d67, ret, x, and the integrator's reset loop
  at iint/vout). A starting guess for the summer's nets and the top-level nets
  lets Newton converge in 19 iterations; a guess for either alone, or for
  every node outside the core (716 nodes), does not.
- After a point was reached by gmin or source stepping, no later point of the
  row converges by Newton from its neighbour, not in 3000 iterations, although
  the same Newton started from the same node voltages (as a nodeset for an op)
  converges in 8. The solution moves smoothly (no node more than 25 mV per
  25 mV step), and neither reltol 1e-3, gmin, gshunt, pivrel 0.1 or 0.9 nor
  KLU changes it. It lies in what ngspice's sweep keeps from the fallback,
  most likely the matrix ordering chosen at the fallback's first step, with
  1e-3 S on every node or the sources at zero, far from the operating point.
  A row whose first point converges by Newton keeps converging by Newton.

No circuit defect was found (no floating node, no discontinuity at the sizes
used), so each grid bench includes a nodeset (bench/gen_nodeset.py). An earlier nodeset of all 780 nodes cost more than
it saved after the summer grew: ngspice clears the matrix row of each nodeset
node in each of a row's first iterations by a search over all 5700 unknowns,
0.4 s an iteration, so summer_dc took 500 s of CPU with 1,483 iterations.
The nodeset now holds only the top-level nets and the core's nets (75 nodes).
The core's nets are written twice, as xcore.xsum.f1 for the schematic and
xcore.xsum_f1 for the flat extracted core, with plain values (tt's, and only
nets within 0.2 V of tt at every corner): ngspice-45 ignores a plain .nodeset
on a missing node with a warning but rejects a {...}-valued one as a syntax
error, which voids the run. An `.if` on vdd around plain nodesets broke the
kit's model parameters and cannot be used either.

With the extracted core (700 devices in place of about 100 instances) the
offset bench's mismatch samples still fell back at most of their 18 points:
its sweep starts at the grid corner (0.85 V, 0.85 V), 0.3 V of vs away from
the centre that the guess was solved at, and with a mismatch draw on top the
first point failed Newton in some samples (8 CPU minutes each) and not in
others (1 minute). The guess is now solved at each sweep's first point; the
same failing sample fell back at 4 points in place of 18 (3 CPU minutes).
On the extracted core a grid point still costs about twice the schematic's
(linearity 394 s of CPU at tt against 218 s).

## DC grids: Newton near the high-gain loops

The clean-clone run of 258fe7d took 7,142 s. Its linearity grid at ff_cold
did not finish in 60 minutes, and at tt most of the offset bench's mismatch
samples reached most of their 18 points by gmin stepping (about 660 Newton
iterations a point where a converging point takes 10 to 20). Cutting the
circuit down in scratch decks (tt, schematic unless said) located it:

- The ratio's regulated input alone (bias, ratio, io from a current source,
  iint held by a source): 15 of 17 points of a sweep of io fell back. Its
  regulator loop alone, five transistors (the 2/8 pair, the 8/4 mirror, one
  64/16 input pmos, io from a current source) fell back at 16 of 17 points,
  and still at 35 of 51 with steps of 0.01 uA; the same pmos driven by an
  ideal amplifier converged at every point, and so did the five-transistor
  amplifier driving an ideal plant of gain 1000 (but not 10 or 100,000).
  With level-1 models in place of the kit's the loop still fell back at 7 of
  17 points, so it is not the kit's models: it is Newton in ngspice around a
  loop of about 110 dB with two nodes of about 1e-9 S (pg and io).
- The integrator in reset alone (its OTA, the reset switch from vout to iint,
  iint swept by a current source): every point fell back; with a resistor of
  1 ohm to 10 kohm in place of the switch, none did (100 kohm: 10 of 17); a
  1 kohm resistor across the switch also cured that deck, but not the whole
  circuit, where the ratio's loop remains. A single switch between a
  current source and a voltage source converges, and so does the switch in a
  loop with an ideal amplifier.
- At tt without mismatch a row of the extracted core's offset deck converged
  point after point by Newton (13 points, 266 iterations), even from a guess
  0.3 V off at the summer's outputs. With one mismatch draw (seed 2) 11 of
  13 points fell back although the operating point moved by at most 15 mV;
  with another (seed 1), 2 of 13. At ff_cold every point fell back, even with
  a starting guess equal to the solution at the first point's 94 nets.
- Options that changed nothing: reltol 1e-2, abstol 1e-9, vntol 1e-3, itl2 up
  to 500, pivtol 1e-8 and 1e-10 (1e-6 stalled), pivrel 0.5, gmin, gshunt up to
  1e-9, bypass, a fixed gmin schedule (gminsteps 2 to 6: failed, then source
  stepping). KLU halves a point's time but cannot run .noise ("not (yet)
  supported"), and at tt it made the linearity grid fall back at 108 points
  where Sparse had none, so it is not used.

What was changed: summer_dc reads the linearity bench's grid (the same
circuit, one grid a corner in place of two), and the three grid decks step
gmin by 3 in place of 10 (gminfactor=3), which reaches a failed point with
fewer Newton iterations; every current of a row at ff_cold was the same to
1e-9. Going straight to gmin stepping (noopiter) cut a row at ff_cold from
11,195 to 9,882 iterations (8,476 with both), but at tt it sends the grid's
first point to gmin stepping too, and then no later point converged by
Newton (88 fallbacks where there had been none), so it is not used. The
signoff target runs the three configurations side by side.

What was not changed: the loops' DC gain. The regulator holds d67 at vcm with
about 110 dB where 40 to 60 dB would hold it within a millivolt, but a trial
that lowered it with a resistor from pg to the mirror's diode node moved the
regulator to another operating point (io at 0.03 V), and a design change
there needs its own phase-margin, bandwidth and offset runs. The DC grids at
ff_cold and the mismatch samples still reach most points by gmin stepping,
so the whole .ci/run stays above its 30 minutes (B4 in doc/design_review.rst).

## Ratio input: a common-gate input at d67 (tried, not used)

The regulated pmos input held d67 through a loop that crossed over near
0.35 MHz, so at 2 MHz d67 moved about 58 kohm times the signal current, and the
core's own capacitance at d67 took 7 to 18 % of io. An lvt common-gate device,
in its own p-well with its body on d67, now sits between the pmos and d67. The
regulator holds mid, the node between them, and a separate gate amplifier
holds d67 at vcm. The input impedance is set by the common gate's 1/gm.

## Common gate at the lowest input current

At ss_hot and ff_hot the grid takes io down to -2.3 uA, so the common gate
carried 7.7 uA, and in weak inversion at 105 C its 1/gm was 6 to 7 kohm. The
gate amplifier cannot help much at 10 MHz without losing phase margin to the
pole of d67. 2.5 uA more now runs through the common gate, sourced at mid by a
pmos mirror and sunk at d67 by two bias units. The mismatch of that pair adds
to io one to one, which is why it was kept at 2.5 uA.

## Common gate with a longer channel

A 200/1 common gate had 0.64 pF of cgs, and above the gate amplifier's
crossover its gate followed d67, so the impedance at 10 MHz rose to 16 to
33 kohm. The device is now 150/0.5 with 1.25 pF from gc to vss, which keeps the
gate quiet at high frequency and sets the amplifier's dominant pole.

## Offset of the mid level

The first regulator pair (1/8 against 32/8) sat in moderate inversion and held
mid 0.2 to 0.24 V above vcm, which left the input pmos 11 mV from triode at
ss_hot. A 4/8 against 64/8 pair in weak inversion gives 0.09 to 0.15 V, which
tracks the common gate's own vdsat over temperature.

## Regulator phase margin with the mid capacitor

The 1 pF at mid and the nulling resistor put a pole near 0.8 MHz, and the
regulator had 46 deg at ff_hot with io at -5 uA. Its tail is now two stacked
units at 0.16 uA and the resistor about 320 kohm, which gives at least 70 deg
in reg_pm over the corners and the grid's corners.

## Diode and leg stacks of different lengths

Making the 64-unit diode from 3-unit stacks and the legs from 12-unit stacks
would have cut the diode's area four times. The kit's model does not compose
in series: the ratio came out 3 to 5 % low, differently for the nmos and pmos
sides, which is an offset of several % FS. Diode and legs are the same stack.

## Regular-threshold pmos for matching

pfet_01v8 matches about twice as well as the lvt pmos, but needs 1.69 V of vsg
at 2.5 uA at ss_cold, more than the supply. Every pmos in the ratio stays lvt.

## Bias-leg pmos at higher overdrive

Legs of eight 0.5/20 units pulled gp to 0.34 V at ss_cold, which put the
reference's cascode in triode. The legs are ten 1/20 units, the old w/l at four
times the area, and gp stays at or above 0.47 V.

## Slow-speed offset of the ratio path

The single slow leg pair sets the slow figure. Ten 0.5/20 nmos units in series
matched only about 13 % better than six, because the units near the source
carry most of the sensitivity to vth, so the nmos leg was not lengthened
further. The ratio path's own offset in slow speed stays above 1 % FS (sigma).

## Extra current source in triode at ss_hot

The pmos that sources the common gate's extra 2.5 uA at mid was first four
10/20 units in series. At ss_hot its vsd (0.47 V) was 84 mV short of its
vdsat, so it delivered less than the sink took and the input pmos made up the
difference. Two units in series keep it in saturation with 59 mV or more.

## Ratio input: why the common gate was not kept

The common-gate input lowered the impedance at d67 to 4 to 5 kohm, but its
extra 2.5 uA pair added 1.5 % FS of systematic offset at ss_hot, its slow
offset was 1.76 % FS sigma, and its headroom fell to -2 mV at ss_cold. Once
the summer and the output mirror were made fast, the bandwidth rows were met
at every corner with the regulated pmos input (its 54 to 80 kohm at 2 MHz is
carried by the core's high output impedance; 0.5 pF more at d67 still leaves
3.1 MHz at ss_cold on the extracted core), so the regulated input stays and
the common gate was dropped.


## Ratio path offset: the input copy sets the floor

The ratio path's own offset was estimated per device at tt with io = 0: each
device's gate was moved by its kit mismatch sigma in turn and the change of
the net integrator current, referred to full scale, was summed in quadrature.
It gave 1.8 % FS sigma in fast speed and 2.8 % in slow speed. The /4 copy of
the input pmos (one lvt 16/16 unit against four) took 1.4 % in both speeds,
the bias-leg reference unit 0.6 % and the I_B sink 0.3 %. In slow speed the
single leg pair added 1.9 % (pmos) and 1.3 % (nmos), because each leg carries
I_B/256 and its error reaches io multiplied by 256. A 30-sample run of the
same netlist read only 1.2 and 2.1 %, a low draw: 28 samples of the next
netlist agreed with its own per-device estimate.

The legs are now twelve 0.5/20 nmos and ten 1/20 lvt pmos in series. In a
stack the drain-end device carries most of the sensitivity, yet twelve nmos
units matched 1.9 times better than six in a leg bench at 39 nA. The copy is
two units into a 128-unit diode (1.1 % in place of 1.4 %), and the bias units
are two 20/20 devices in series (0.11 % in place of 0.21 % a unit), with rb
shortened so that the cascodes keep their margin. The estimate became 1.2 % FS
in fast speed and 1.7 % in slow speed (28 samples: 1.22 and 1.79 %), against
0.8 and 1.0 %: the lvt copy still dominates. Larger input and copy units would cut it, but their gate
capacitance at pg lowers the regulator's second pole and the fraction of
the input signal that reaches pg through the Miller capacitor, which the
bandwidth rows need. An nmos regulated input with an nfet copy (three times
better matched than the lvt pmos) would remove most of it; it changes the
regulator and was not tried.

These changes grew the ratio block from 1065 to 2436 devices and its device
area from about 11,700 to 40,000 um2, which would have slowed every
whole-circuit bench about twice for a cut of the ratio path's fast sigma from
about 1.8 to 1.2 % FS; they were not taken into the product, and the slow
offset rows stay open in signoff/pending. The nmos regulated input with an
nfet copy is the next attempt.

## Whole-circuit transients: a forced 50 ns step, and trapezoidal ringing in io

With the extracted core (702 devices where the schematic had about 100
instances) a whole-circuit Newton iteration costs about 20 ms, 60 % of it in
loading the devices, and every transient bench was bound by its maximum step, not by its
signals: function, quadrature, ratio and swing took one step each 50 ns
(3,150 accepted points per 155 us run, 10 rejected), speed_step each 20 ns,
startup each 20 ns. At tt the seven transient benches took 2,480 s of CPU a
corner (ratio 838 s, quadrature 673 s, speed_step 395 s).

- The tones are at 30 kHz and vout integrates them, so the tone benches
  and speed_step now allow 0.5 us (1/67 of a pilot period); the step
  control still takes small steps at the hold and speed edges. At tt and
  ss_cold the slopes and the ratio agree with the 50 ns runs to 5 or 6
  digits, quadrature.rel_pct within 0.0002 points, swing.margin_v within
  0.03 mV and speed_step.step_mv within 1 uV; ratio went from 838 to 161 s
  at tt, quadrature from 673 to 100 s.
- settle_time now interpolates where a signal enters its band, and
  swing_margin reads vout at its window's ends, so neither figure depends on
  the step.
- In startup the trapezoidal rule left the capacitive part of i(vio)
  alternating from one step to the next, undamped: 0.7 % of io at ss_cold
  with the fixed 20 ns step (0.02 % at tt). Its last sample, which is the
  final value, and the band's edge moved with it, so startup.settle_us read
  20.49 us at ss_cold; the mean of io over 50 to 60 us is the same in every
  run. With gear integration the alternation is gone: 19.96 us at ss_cold
  (gear at 50 ns and reltol 1e-5: 19.97 us) and 13.38 us at tt (13.34 to
  13.36 us at 20 ns with either rule). The bench now uses gear with a
  50 ns maximum step, a tenth of the loops' 0.5 us start-up ringing; 0.1 us
  put the time 50 ns late at tt.

At ss_hot the start-up took 969 s with the trapezoidal rule (50,326 Newton
iterations for 4,118 points, 431 rejected, most of them during the supply
ramp, where the steps fell to about 1 ns); with gear it takes 174 s (8,759
iterations, 166 rejected). Gear with trtol=1 followed the ringing 15 to 20 ns
closer at tt and ff_cold but took 1,415 s at ss_hot, so trtol stays at its
default. startup.settle_us before and after: tt 13.34 and 13.38 us, ss_cold
20.49 and 19.96 us, ss_hot 13.73 and 13.70 us, ff_cold 14.10 and 14.16 us,
ff_hot 11.66 and 11.68 us.

Tightening reltol from 1e-4 to 1e-5 moved no figure by a meaningful part of
its limit, so it stays at 1e-4: function's slope by 0.007 % at tt and not at
all at ss_cold, quadrature.rel_pct by 0.005 and 0.00002 points (limit 5),
and startup.settle_us at ss_cold by 12 ns; the quadrature bench took 16 to
39 % longer. The io that reltol was suspected of skewing has the same mean
over 50 to 60 us in every run to six digits; the step-to-step alternation
above is what moves a single sample of a current through an ammeter.

The row holds at ss_cold by about 40 ns, so a change in numerics of that size
decides it: the start-up needs margin of its own. Each transient still begins
with an operating point by dynamic gmin stepping (about 650 iterations, 10 to
13 s), now about a third of the ratio bench.

## Offset: the budget at the measured working point, and the runs

30 samples at tt, schematic, with the summer rebuilt and the first two-path
mirror (before the mirror's headroom change): 3 sigma about the mean 8.34
(zero), 9.19 (a_pos), 9.59 (b_pos) % FS fast and 9.27, 10.13, 10.80 % FS
slow; a_pos and b_pos missed in slow speed. An earlier split by block (30
samples, tt, first summer) gave sigma at a_pos and b_pos: M1 to M7 2.0, the
summer 1.9 and 2.4, the ratio path 1.25, the copy 1.1 % FS; the new summer's
share is about 1.2 to 1.4 % FS by difference. A per-device estimate of the
ratio path (each gate moved by its kit sigma in turn) gave 1.8 % FS fast and
2.8 % FS slow, the lvt /4 copy at the input 1.4 % of it; a longer-leg,
two-unit-copy ratio cut that to 1.2 and 1.8 % but doubled the ratio's device
count and was not taken (above). A reading of the revised plan put the
two-path mirror's own new term, the fast pair against itself, at 0.5 to
0.9 % FS, with the slow pair at 1.2 to 2.0 %.

30 samples at tt on the extracted core (signoff sim offset --samples 30,
the netlist of this commit): 3 sigma about the mean 7.71 (zero), 8.20
(a_pos), 7.47 (a_neg), 8.90 (b_pos), 7.12 (b_neg) % FS fast and 9.07, 9.43,
8.94, 9.48, 8.97 % FS slow: every row met, the slow ones with less than the
13 % margin that a 30-sample estimate needs. The extracted netlist draws its
mismatch per finger, so these are a different draw from the schematic's.

The 300-sample run was started on the schematic and stopped after 10
samples: in most mismatch samples the DC sweep falls back to gmin stepping
at every point (about 5 CPU minutes a sample under load), so 300 samples
needed far longer than could be given to it. It stays open in
signoff/pending.

## Summer phase margin on the extracted core

On the extracted core the summer's loop had 54.5 deg at ff_cold and 50.5 deg
at ff_hot against 55 (clean-clone run of commit 855ed4c): the drawn fold
nodes f1 and f2 carry 412 and 428 fF of wiring and junction where the
schematic had 20 fF estimates, which brings their pole towards the
crossover. The Miller capacitor is now 3.5 pF (42 x 42 um) and the two
feed-forward capacitors 29.7 x 29.7 um each, so the feed-forward still
matches it. On the extracted core: 72.0 deg at ff_cold and 67.4 deg at ff_hot
(crossover 4.5 to 7.9 MHz), and the bandwidth at ss_cold went from 4.84 to
2.92 MHz (vb = -0.15 V: 25.2 MHz, peak 1.5 dB). DRC and LVS pass on the
redrawn core. The other corners were not rerun after this change; the next
whole run covers them.

## Start-up at ss_cold after the summer's larger compensation

With the summer's Miller and feed-forward capacitors at 3.5 pF the start-up
bench reads 20.04 us at ss_cold on the extracted core, against 20 us (19.96 us
before the change). The row stands in signoff/pending with its figure; the
start-up needs margin of its own, most likely in the summer's top bias,
which charges the tops' gate capacitance at the end of the supply ramp, and
in the output mirror's weak start-up device.

What set the time, read from the extracted core's nets at ss_cold: at the end
of the ramp (10 us) the top bias pb was already down, but the two tails'
gates ga and gb (xta and xtb, 2,900 um2 each, about 25 pF) were at 0.19 V
and charged from the replica bias's few microamps at about 0.19 V/us, to
0.64 V at 13 us. Until then the pairs were starved, the folds f1 and f2 and
the outputs o1 and o2 sat near the rail, and io ran at -1.8 times its final
value; the outputs came down by 16 to 19 us and the output mirror and d67
settled last. A tail-gate kick now lifts ga and gb while ga is low: an lvt
inverter on ga (2/1 nmos against a 0.42/20 pmos) drives gk, and two 2/1
nmos followers from vdd pull ga and gb up until ga passes the inverter's
trip. In operation gk sits at 0.05 mV (ss_cold), 0.8 mV (ss_hot) and 5.8 mV
(ff_hot) with ga at 0.54 to 0.65 V, so the followers are off with vgs near
-0.55 V and the tails' bias is untouched. Extracted core, startup.settle_us
before and after: tt 13.38 and 10.28, ss_cold 20.04 and 14.74, ss_hot 13.70
and 14.72, ff_cold 14.16 and 11.03, ff_hot 11.68 and 12.52 us. The hot
corners are about 1 us slower than before (the followers take ga past its
level there, and the replica's sink brings it back), but every corner now
has more than 5 us to spare.

## Phase margin read a turn away

In the whole-circuit run of 233c567 the output mirror's loop at zero input at
ff_cold read 428.6 deg in the reg_pm bench (the other four grid points read
67.3 to 68.2 deg). The benches take the phase at the crossover from cph(),
which unwraps from the start of the sweep, and that loop's unwrapped phase
sat one turn above the usual branch, so 180 + phase came out 360 deg high.
The row took the worst of the five, 67.3 deg, so the figure was right, but a
loop 20 deg short of instability could have read 380 deg and passed. The
three phase-margin benches (reg_pm, summer_pm, ota_pm) now fold the margin
into -180 to 180 deg; signoff sim reg_pm at ff_cold then reads 68.62 deg
for that loop (worst 67.32 deg, as before), and signoff sim of the three
benches at every corner gives the same worst figures as the clean-clone run
of c13e09f (reg_pm 62.66 to 71.53, summer_pm 67.36 to 91.68, ota_pm 67.79
to 91.68 deg).
