speed step: va at common mode, pilot running, speed toggled to slow at 60 us and back at 100 us
.include cir/pcc_analog.sp

vdd vdd 0 {vdd}
* bench supply for the reference and the logic drivers, kept out of idd
vbench bench 0 {vdd}

* tones and references through 1 kohm
vas vas 0 1.0
ra vas va 1k
vbs vbs 0 sin(1.0 0.15 30k 0 0 0)
rb vbs vb 1k
vcms vcms 0 1.0
rcm vcms vcm 1k
vrefs vrefs 0 0.75
rref vrefs vref 1k
iref bench iref 10u

* hold released at 5 us, speed toggled, each through a kit inverter
vholdn holdn 0 pwl(0 0 5u 0 5.001u {vdd})
xinvh holdn 0 0 bench bench hold sky130_fd_sc_hd__inv_1
vfastn fastn 0 pwl(0 0 60u 0 60.001u {vdd} 100u {vdd} 100.001u 0)
xinvf fastn 0 0 bench bench fast sky130_fd_sc_hd__inv_1

xdut vdd 0 va vb vcm vref iref vout fast hold pcc_analog
cload vout 0 5p

.control
set wr_singlescale
set wr_vecnames
* max step 0.5 us: the speed edges are breakpoints, and each 6.5 us fit
* window beside them keeps 13 samples or more
save v(vout) v(hold) v(fast) v(bench)
tran 20n 130u 0 500n
wrdata speed_step.txt v(vout) v(fast)
.endc
.end
