* pcc_outmirror: two-path regulated mirror, holds d24 at vcm and copies i2 + i4 into d67
.subckt pcc_outmirror vdd vss d24 d24s d67 vcm ib

* slow pair, wl 2800 um2 each at l 20 (the lvt maximum): low gm/id and
* 0.29 mV sigma for the dc copy; its gate pgs moves only below about 0.5 mhz
xmp1 d24 pgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=20 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xmp2 d67 pgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=20 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64

* fast pair, 2.5 uA each: carries the signal above the hand-over, so the
* copy does not wait for the slow pair, whose ft is near 1.5 mhz.
* small and at high vov for a low gm: its mismatch adds about 0.6 % fs sigma
xnf1 d24 nf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnf2 d67 nf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias: 10 uA in, 1.25 uA a finger
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmbf tf ib vss vss sky130_fd_pr__nfet_01v8 w=44 l=4 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
xmbs ts ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbr pr ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* replicas of the fast pair at 2.5 uA: nr is the dc end of rf, nq the
* slow loop's reference. two of them, so a saturated fast amplifier pulling
* nf down through rf cannot drag the reference along
xpr1 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr2 nr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr3 nq pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnq nq nq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 6 pF holds nr below the loop's hand-over
xcr nr vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* fast path: d24 against vcm into rf, about 30 kohm, so the nf pole sits
* near 40 mhz; crossover 14 to 35 mhz over the corners
xfa1 fd d24s tf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfa2 nf vcm tf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfl1 fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfl2 nf fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrf nf nr vss sky130_fd_pr__res_high_po w=0.35 l=30

* slow path: keeps the fast pair at its replica current by moving pgs.
* long input pair for a low gm, so the hand-over stays near 0.5 mhz and
* the copy's mid-band gain error (about the hand-over over the crossover)
* stays near 3 %
xsa1 sd nf ts vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa2 pgs nq ts vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsl1 sd sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl2 pgs sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up: at power-up pgs sits near vdd, the slow loop alone would take
* 30 us to pull it down, and d24 stays near vss meanwhile. while d24 is under
* an nfet threshold xsn lets su rise and xsu pulls pgs down. off in operation
xpr4 su pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn su d24 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu pgs su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_pgs pgs vss 80f
cw_d24 d24 vss 60f
cw_d67 d67 vss 60f
cw_nf nf vss 20f
cw_fd fd vss 5f
cw_sd sd vss 5f
.ends pcc_outmirror
