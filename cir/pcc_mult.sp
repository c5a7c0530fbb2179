* pcc_mult: square-difference multiplier, io = i7 + i6 - i2 - i4 = 2K a b
.subckt pcc_mult vdd vss va vb vs vcm d24 d67 ib d11 g12 x

* identity devices, sources at x, bulks in an isolated p-well held 0.2 V above x
* W12/L17 from the device bench: least identity error, WL 204 um2 for 0.38 mV sigma
xm1 d135 va x pw sky130_fd_pr__nfet_01v8_lvt w=12 l=17 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm2 d24 va x pw sky130_fd_pr__nfet_01v8_lvt w=12 l=17 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm3 d135 vb x pw sky130_fd_pr__nfet_01v8_lvt w=12 l=17 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm4 d24 vb x pw sky130_fd_pr__nfet_01v8_lvt w=12 l=17 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm5 d135 vs x pw sky130_fd_pr__nfet_01v8_lvt w=12 l=17 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm6 d67 vs x pw sky130_fd_pr__nfet_01v8_lvt w=12 l=17 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm7 d67 vcm x pw sky130_fd_pr__nfet_01v8_lvt w=12 l=17 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* forward body bias: 2 uA through about 100 kohm puts pw 0.2 V above x;
* it moves the mobility peak so the third-order error nulls near V0 = 0.45 V
xmfn fbp ib vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.93 as=0.93 pd=7.98 ps=7.98
xmfp1 fbp fbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfp2 pw fbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfb pw x vss sky130_fd_pr__res_high_po w=0.35 l=100

* x bias: i8 = 1.75 ib, less the 2 uA from pw, sets i7 and so V0 = sqrt(i7/K),
* which rises as K falls when hot
* i7 = 15.5 uA: V0 about 0.45 V keeps the lowest device (V0 - 0.3 V) out of weak inversion
xm8d ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm8a x ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm8b x ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ia return: m12 sinks 2 (i1 + i3 + i5) from x, loop gain about 0.86
* m10 at half of m9 and m12 at four m11 to save 3 i8 of supply
* m9 wide for a low Vsg, which keeps m5 near saturation at ss_cold 1.62 V.
* l 2, not 1: at 1.98 V the short m10 copied more than half, which raised i7
* and pulled x 55 mV lower at ff_hot, under the x sources' headroom
xm9 d135 d135 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=2 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xm10 d11 d135 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xm11 d11 d11 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* four copies of m11, gate brought out as g12 so the ia loop can be opened, wide for vdsat near 0.08 V at x
xm12a x g12 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xm12b x g12 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xm12c x g12 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xm12d x g12 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

* wire estimates
cw_x x vss 100f
cw_d135 d135 vss 60f
cw_d11 d11 vss 40f
cw_d24 d24 vss 40f
cw_d67 d67 vss 40f
* isolated p-well of m1-m7 to deep n-well, estimate
cpw pw vss 400f
.ends pcc_mult
