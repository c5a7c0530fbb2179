linearity: 13 x 13 dc grid of io, core loaded by the ratio input, and the summer's
* error vs - (va + vb - vcm) over the same grid (one grid serves both rows)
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
* ammeter: io flows from the ratio input into the core
vio d67 d67r 0
xratio vdd 0 d67r d67r vcm iint vref fast ib_ratio pcc_ratio
xinteg vdd 0 iint vref vout hold ib_ota pcc_integ
cload vout 0 5p

* starting guess: without it every grid point falls back to gmin stepping
* (bench/gen_nodeset.py says why); the answer is the same within the tolerances
.include bench/nodeset/linearity.inc
.include bench/dc_grid.inc

.control
set wr_singlescale
set wr_vecnames
save v(va) v(vb) v(vcm) v(vs) i(vio)
dc vas 0.85 1.1501 0.025 vbs 0.85 1.1501 0.025
wrdata linearity.txt v(va) v(vb) v(vcm) i(vio)
* the summer: the pins, not the sources (the gates draw no current), so this is
* the summer alone; index 84 is the grid's centre, va = vb = vcm
let err = v(vs) - (v(va) + v(vb) - v(vcm))
let worst = 1e3*vecmax(abs(err))
let at_zero = 1e3*err[84]
echo "summer_err_mv = $&worst"
echo "summer_zero_err_mv = $&at_zero"
.endc
.end
