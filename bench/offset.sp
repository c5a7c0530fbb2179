offset: net integrator current referred to io, fast (x32) and slow (x256)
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
xcore vdd 0 va vb vcm d67 ib_mult ib_sum ib_om vs vs ret ret d24 d24 x pcc_core
xratio vdd 0 d67 d67 vcm iintr vref fast ib_ratio pcc_ratio
* ammeter: the ratio sinks its output from the integrator
vamm iintr iint 0
xinteg vdd 0 iint vref vout hold ib_ota pcc_integ
cload vout 0 5p

* starting guess: without it every grid point falls back to gmin stepping
* (bench/gen_nodeset.py says why); the answer is the same within the tolerances
.include bench/nodeset/offset.inc
.include bench/dc_grid.inc

.control
* 3 x 3 grid, va inner: index 3 jb + ia, with -, 0, + at 0, 1, 2
dc vas 0.85 1.1501 0.15 vbs 0.85 1.1501 0.15
let sink = -32*i(vamm)
let supply = v(bench)[0]
alter vfastn dc = $&supply
dc vas 0.85 1.1501 0.15 vbs 0.85 1.1501 0.15
let sink = -256*i(vamm)
setplot dc1
let fs = (sink[8] - sink[2] - sink[6] + sink[0])/4
let zero = 100*sink[4]/fs
let apos = 100*sink[5]/fs
let aneg = 100*sink[3]/fs
let bpos = 100*sink[7]/fs
let bneg = 100*sink[1]/fs
let fsua = fs*1e6
echo "zero_pct = $&zero"
echo "a_pos_pct = $&apos"
echo "a_neg_pct = $&aneg"
echo "b_pos_pct = $&bpos"
echo "b_neg_pct = $&bneg"
echo "fs_ua = $&fsua"
setplot dc2
let fs = (sink[8] - sink[2] - sink[6] + sink[0])/4
let zero = 100*sink[4]/fs
let apos = 100*sink[5]/fs
let aneg = 100*sink[3]/fs
let bpos = 100*sink[7]/fs
let bneg = 100*sink[1]/fs
let fsua = fs*1e6
echo "slow_zero_pct = $&zero"
echo "slow_a_pos_pct = $&apos"
echo "slow_a_neg_pct = $&aneg"
echo "slow_b_pos_pct = $&bpos"
echo "slow_b_neg_pct = $&bneg"
echo "slow_fs_ua = $&fsua"
.endc
.end
