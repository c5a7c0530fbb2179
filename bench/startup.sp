startup: supply ramp 0 to vdd in 10 us with iref present, inputs at the grid corner (+,+)
.include cir/pcc_core.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vbench bench 0 {vdd}

vas vas 0 1.15
ra vas va 1k
vbs vbs 0 1.15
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

* gear integration: the trapezoidal rule leaves the capacitive part of
* i(vio) alternating from one step to the next (0.7 % of io at ss_cold with
* 20 ns steps), and the 1 % band then reads that alternation as unsettled
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(x) i(vio)
* max step 50 ns, a tenth of the loops' 0.5 us start-up ringing, which sets
* where io last enters its band; 0.1 us put that time 50 ns late at tt
tran 10n 60u 0 50n
wrdata startup.txt v(x) i(vio)
.endc
.end
