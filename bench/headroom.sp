headroom: least vds - vdsat of the signal-path devices over the 13 x 13 grid
.include cir/pcc_core.sp

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

vas vas 0 1.0
ra vas va 1k
vbs vbs 0 1.0
rb vbs vb 1k
vcms vcms 0 1.0
rcm vcms vcm 1k
vrefs vrefs 0 0.75
rref vrefs vref 1k
iref bench iref 10u

* integrator held in reset, fast speed
vholdn holdn 0 0
xinvh holdn 0 0 bench bench hold sky130_fd_sc_hd__inv_1
vfastn fastn 0 0
xinvf fastn 0 0 bench bench fast sky130_fd_sc_hd__inv_1

xbias vdd 0 iref ib_mult ib_sum ib_om ib_ratio ib_ota pcc_bias
xsum vdd 0 va vb vcm vs vs ib_sum pcc_summer
xmult vdd 0 va vb vs vcm d24 d67 ib_mult ret ret pcc_mult
xom vdd 0 d24 d24 d67 vcm ib_om pcc_outmirror
xratio vdd 0 d67 d67 vcm iint vref fast ib_ratio pcc_ratio
xinteg vdd 0 iint vref vout hold ib_ota pcc_integ
cload vout 0 5p

* starting guess: without it every grid point falls back to gmin stepping
* (bench/gen_nodeset.py says why); the answer is the same within the tolerances
.include bench/nodeset/headroom.inc

* the ratio's leg stacks are judged at their drain-end units, whose inner units
* run in triode by design; switches and gates are left out
.control
set wr_singlescale
set wr_vecnames
* bias
save @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbias.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* summer
save @m.xsum.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xmb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xa1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xa2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xb2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xta.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xtb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xrpa.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xrpa.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsum.xrda.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrda.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xrsa.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xra1r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xra1r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xra2r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xra2r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xrta.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xrpb.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xrpb.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsum.xrdb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrdb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xrsb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrsb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xrb1r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrb1r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xrb2r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrb2r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsum.xrtb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xpt1.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpt1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsum.xpt2.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpt2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsum.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsum.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsum.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsum.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsum.xnm1.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xnm2.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xnb1.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xpbd.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpbd.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsum.xnb3.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnb3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xpcd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsum.xpcd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsum.xnb2.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsum.xpb2.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpb2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsum.xpo.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpo.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsum.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xn2.msky130_fd_pr__nfet_01v8[vdsat]
* mult
save @m.xmult.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmult.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmult.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmult.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmult.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmult.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmult.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save v(xmult.x)
* multbias
save @m.xmult.xmfn.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xmfp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xmfp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmult.xmfp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xmfp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmult.xm8d.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm8d.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xm8a.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm8a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xm8b.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm8b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmult.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmult.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm11.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xm12a.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xm12b.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xm12c.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12c.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmult.xm12d.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12d.msky130_fd_pr__nfet_01v8[vdsat]
* outmirror
save @m.xom.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xom.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xom.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xom.xmb0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xom.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xom.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xom.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xom.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xom.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xom.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xom.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xom.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* ratio
save @m.xratio.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmb2.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmb3.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmsk0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmsk1.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmsk2.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmsk3.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmpc.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmpc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmcs0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xratio.xmcs1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xratio.xmcs2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xratio.xmcs3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xratio.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xratio.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xratio.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xratio.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmpi0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmpi1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmpi2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmpi3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmnd0_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmnd0_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmpd0_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpd0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn0_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn0_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp0_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn1_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn1_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn2_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn2_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp2_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp2_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn3_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn3_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp3_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn4_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn4_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp4_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn5_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn5_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp5_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp5_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn6_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn6_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp6_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp6_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xratio.xmn7_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn7_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xratio.xmp7_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp7_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* integ
save @m.xinteg.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xinteg.xmb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xinteg.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xinteg.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xinteg.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xinteg.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xinteg.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xinteg.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xinteg.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinteg.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xinteg.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinteg.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xinteg.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinteg.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xinteg.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xinteg.xm7.msky130_fd_pr__nfet_01v8[vdsat]
dc vas 0.85 1.1501 0.025 vbs 0.85 1.1501 0.025
wrdata headroom_bias.txt @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata headroom_summer.txt @m.xsum.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xmb.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xa1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xa2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xb1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xb2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xb2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xta.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xta.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xtb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xtb.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xrpa.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xrpa.msky130_fd_pr__pfet_01v8[vdsat] @m.xsum.xrda.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrda.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xrsa.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrsa.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xra1r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xra1r.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xra2r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xra2r.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xrta.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrta.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xrpb.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xrpb.msky130_fd_pr__pfet_01v8[vdsat] @m.xsum.xrdb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrdb.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xrsb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrsb.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xrb1r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrb1r.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xrb2r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsum.xrb2r.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsum.xrtb.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xrtb.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xpt1.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpt1.msky130_fd_pr__pfet_01v8[vdsat] @m.xsum.xpt2.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpt2.msky130_fd_pr__pfet_01v8[vdsat] @m.xsum.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsum.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsum.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsum.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsum.xnm1.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xnm2.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xnb1.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xpbd.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpbd.msky130_fd_pr__pfet_01v8[vdsat] @m.xsum.xnb3.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnb3.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xpcd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsum.xpcd.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsum.xnb2.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xnb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xpb2.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpb2.msky130_fd_pr__pfet_01v8[vdsat] @m.xsum.xpo.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xpo.msky130_fd_pr__pfet_01v8[vdsat] @m.xsum.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xn2.msky130_fd_pr__nfet_01v8[vdsat]
wrdata headroom_mult.txt @m.xmult.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmult.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmult.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmult.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmult.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmult.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmult.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmult.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xmult.x)
wrdata headroom_multbias.txt @m.xmult.xmfn.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xmfn.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xmfp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xmfp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmult.xmfp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xmfp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmult.xm8d.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm8d.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xm8a.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm8a.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xm8b.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm8b.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmult.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmult.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmult.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm11.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xm12a.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12a.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xm12b.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12b.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xm12c.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12c.msky130_fd_pr__nfet_01v8[vdsat] @m.xmult.xm12d.msky130_fd_pr__nfet_01v8[vds] @m.xmult.xm12d.msky130_fd_pr__nfet_01v8[vdsat]
wrdata headroom_outmirror.txt @m.xom.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xom.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xom.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xom.xmb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xom.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xom.xmb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xom.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xom.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xom.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xom.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xom.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xom.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xom.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata headroom_ratio.txt @m.xratio.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmb2.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmb3.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmb3.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmsk0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmsk1.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk1.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmsk2.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk2.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmsk3.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmsk3.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmpc.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmpc.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmcs0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xratio.xmcs1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xratio.xmcs2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xratio.xmcs3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcs3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xratio.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xratio.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xratio.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xratio.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xratio.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmpi0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmpi1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmpi2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmpi3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpi3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmnd0_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmnd0_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmpd0_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmpd0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn0_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn0_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp0_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn1_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn1_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn2_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn2_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp2_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp2_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn3_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn3_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp3_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn4_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn4_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp4_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn5_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn5_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp5_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp5_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn6_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn6_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp6_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp6_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xratio.xmn7_0.msky130_fd_pr__nfet_01v8[vds] @m.xratio.xmn7_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xratio.xmp7_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xratio.xmp7_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata headroom_integ.txt @m.xinteg.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xinteg.xmb.msky130_fd_pr__nfet_01v8[vdsat] @m.xinteg.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xinteg.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xinteg.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xinteg.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xinteg.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xinteg.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xinteg.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinteg.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xinteg.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinteg.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xinteg.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinteg.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xinteg.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xinteg.xm7.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
