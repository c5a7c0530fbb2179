* pcc_summer: DDA in unity feedback, vs = va + vb - vcm
.subckt pcc_summer vdd vss va vb vcm vs vsf ib
* vsf: pair A's feedback input (the vs gate), tied to vs in pcc_core;
* a loop-gain bench opens the loop there

* bias diode for the 10 uA from pcc_bias, 5 um fingers, ratios by finger count
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* pair A (va, vs) and pair B (vb, vcm), each on one 24 uA tail with a 5 kohm
* leg resistor per device: 54 % steered at 0.15 V differential.
* each pair sits in its own isolated p-well tied to its tail node, so its
* transfer depends on the differential input only, not on the common mode
* WL 720 um2 per device for offset; L 8 halves the grid error that the
* pairs' output conductance makes between the two common modes
xa1 f2 va sa1 ta sky130_fd_pr__nfet_01v8_lvt w=90 l=8 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xa2 f1 vsf sa2 ta sky130_fd_pr__nfet_01v8_lvt w=90 l=8 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xb1 f2 vb sb1 tb sky130_fd_pr__nfet_01v8_lvt w=90 l=8 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xb2 f1 vcm sb2 tb sky130_fd_pr__nfet_01v8_lvt w=90 l=8 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
* leg resistors, 16 squares of high_po, wide for 0.09 % matching
xra1 sa1 ta vss sky130_fd_pr__res_high_po w=5.73 l=90
xra2 sa2 ta vss sky130_fd_pr__res_high_po w=5.73 l=90
xrb1 sb1 tb vss sky130_fd_pr__res_high_po w=5.73 l=90
xrb2 sb2 tb vss sky130_fd_pr__res_high_po w=5.73 l=90
* 0.5 pF across each pair's sources lifts the degeneration above a few MHz;
* it offsets the delay of these large slow devices inside the loop
xcsa sa1 sa2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsb sb1 sb2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* tails, 24 uA, W/L 29 for Vdsat near 0.1 V at the lowest tail node, and
* 2900 um2 so the two tails match to about 0.15 %.
* the gate comes from a small replica of each pair whose reference device
* sits at the tail's drain voltage, so the tail current does not follow
* the pair's common mode (the tail's ro alone gives 1 mV of grid error)
xta ta ga vss vss sky130_fd_pr__nfet_01v8 w=290 l=10 nf=58 ad=42.05 as=43.5 pd=306.82 ps=317.4
xtb tb gb vss vss sky130_fd_pr__nfet_01v8 w=290 l=10 nf=58 ad=42.05 as=43.5 pd=306.82 ps=317.4
* replica current bias: 1 uA diode at W/L 0.25, Vov high for low gm/I; its own
* node, so the replica drains do not couple into the output stage gate
xnb4 pr ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprd pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* replica of pair A: about 3 uA from a long pmos; xrsa takes only 0.1 uA, so the
* source's error reaches the tail without gain; lvt diode keeps qa above the
* replica's sources at (+,+)
xrpa qa pr vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=20 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrda qa qa ga vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsa ga ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra1r qa va ra1 ta sky130_fd_pr__nfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xra2r qa vsf ra2 ta sky130_fd_pr__nfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrra1 ra1 ra vss sky130_fd_pr__res_high_po w=0.35 l=36
xrra2 ra2 ra vss sky130_fd_pr__res_high_po w=0.35 l=36
xrta ra ga vss vss sky130_fd_pr__nfet_01v8 w=65 l=20 nf=10 ad=9.425 as=11.31 pd=67.9 ps=81.48
* replica of pair B
xrpb qb pr vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=20 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrdb qb qb gb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsb gb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb1r qb vb rb1 tb sky130_fd_pr__nfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrb2r qb vcm rb2 tb sky130_fd_pr__nfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrrb1 rb1 rb vss sky130_fd_pr__res_high_po w=0.35 l=36
xrrb2 rb2 rb vss sky130_fd_pr__res_high_po w=0.35 l=36
xrtb rb gb vss vss sky130_fd_pr__nfet_01v8 w=65 l=20 nf=10 ad=9.425 as=11.31 pd=67.9 ps=81.48

* folded cascode with two high-impedance outputs, 32 uA tops, 8 uA folds.
* no mirror at the bottom: a mirror small enough to sit above the loop's
* crossover cannot match to the offset budget, so both fold outputs go to
* the second stage and a common-mode loop sets their level
* tops long, 3200 um2, for current matching (a top's mismatch is amplified by
* the degenerated pair's low gm)
xpt1 f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=20 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xpt2 f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=20 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* short cascodes, fold node pole near 60 MHz
xpc1 o2 pc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xpc2 o1 pc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* bottom sinks, 5 uA of each fold, from a copy of the top bias so they
* follow the tops; long, matched, their gate is a dc bias
xns1 o2 nbs vss vss sky130_fd_pr__nfet_01v8 w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns2 o1 nbs vss vss sky130_fd_pr__nfet_01v8 w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbs nbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnbs nbs nbs vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* common-mode sinks take the rest of each fold, 2 to 4 uA over the corners
xnc1 o2 gc vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc2 o1 gc vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* common-mode loop: o1 and o2 against vref, 2 uA tail
xcs1 cs o1 tc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs2 cs o2 tc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr cr vref tc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xct tc ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcpd cs cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcrd cr cr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcpm gc cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xngd gc gc vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vref, 1 uA into a narrow diode: 0.78 V at tt keeps the second stage's tail
* and the cascodes 60 mV or more inside saturation at every corner
xpvr vref pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnvr vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* top bias: 4 uA diode at 1/8 of a top, twice the earlier current, because
* it charges the tops' 35 pF of gate at the end of the supply ramp
xnb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* cascode gate: a cascode replica at 2 uA under a 245 kohm drop, so the
* fold nodes sit about 0.5 V below vdd at every corner
xnb3 pc ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpcd pc pc pcr vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrpc vdd pcr vss sky130_fd_pr__res_high_po w=0.35 l=250

* second stage, 30 uA: a pair takes o1 against o2, so both folds reach vs
* and the common mode of the first stage is rejected here; its offset
* divides by the first stage's gain
xd1 vs o1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xd2 dl o2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xt2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=150 l=4 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
* lvt mirror for vs up to 1.30 V at 1.62 V
xl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xl2 vs dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* compensation: 3.5 pF miller capacitor on o1 with an 8.4 kohm nulling
* resistor (3.5 and not 2.6 pF: the drawn folds carry about 0.4 pF each,
* which took the margin to 50 deg at ff_hot), and on o2 a matching 3.5 pF
* made of two capacitors from va and
* vb. o2 then integrates va + vb as well as the error, which puts a zero at
* twice the closed-loop pole and halves the lag of vs behind its inputs;
* the loop's bandwidth alone varies by 2 over the corners
xcc nz vs sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xrz o1 nz vss sky130_fd_pr__res_high_po w=0.35 l=9
xro o2 ff vss sky130_fd_pr__res_high_po w=0.35 l=9
xcfa va ff sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xcfb vb ff sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7


* start-up: a top starved by the slow pb diode leaves the fold nodes near
* vss; xsd then lifts su and xsu pulls pb down until the folds conduct.
* in operation f1 sits ~0.5 V below vdd, under xsd's threshold, and xss
* holds su at vss: no current, nothing in the signal path
xsd su f1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss su ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsu pb su vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail-gate kick: the tails' gates (25 pF each) charge from the replica
* bias's ~3 uA and reach their level 4 us after the supply ramp at ss_cold,
* which left the pairs starved and the outputs at the rail until 16 us.
* While ga is low, gk sits at vdd and two followers lift ga and gb; once
* ga passes the lvt inverter's trip (about 0.4 V), gk falls to vss and the
* followers are off (vgs near -0.5 V): in operation they draw no current
* and touch neither tail's bias. The inverter draws about 0.2 uA.
xkn gk ga vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp gk ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xka vdd gk ga vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkb vdd gk gb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pcc_summer
