swing: fast speed, full in-phase input, 0.15 V pk on both
.include cir/pcc_analog.sp

vdd vdd 0 {vdd}
* bench supply for the reference and the logic drivers, kept out of idd
vbench bench 0 {vdd}

* tones and references through 1 kohm
vas vas 0 sin(1.0 0.15 30k 0 0 0)
ra vas va 1k
vbs vbs 0 sin(1.0 0.15 30k 0 0 0)
rb vbs vb 1k
vcms vcms 0 1.0
rcm vcms vcm 1k
vrefs vrefs 0 0.75
rref vrefs vref 1k
iref bench iref 10u

* hold released at 5 us, fast held, each through a kit inverter
vholdn holdn 0 pwl(0 0 5u 0 5.001u {vdd})
xinvh holdn 0 0 bench bench hold sky130_fd_sc_hd__inv_1
vfastn fastn 0 0
xinvf fastn 0 0 bench bench fast sky130_fd_sc_hd__inv_1

xdut vdd 0 va vb vcm vref iref vout fast hold pcc_analog
cload vout 0 5p

.control
set wr_singlescale
set wr_vecnames
* max step 0.5 us, 1/67 of a pilot period: the tones and vout need no finer
* step, and the step control still takes small ones at the hold edge
save v(vout) v(hold) v(bench)
tran 20n 155u 0 500n
wrdata swing.txt v(vout) v(hold)
.endc
.end
