ota_pm: integrator OTA loop gain in its real loop
* the loop closes inside pcc_integ (cint and the ota share vout and iint), so no pin breaks it.
* middlebrook voltage injection at the ota's differential input: the ac source drives vref,
* a gate (no current), and t = v(iint)/(v(vref) - v(iint)) is the loop gain a*beta.
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref ib_mult ib_sum ib_om ib_ratio ib_ota pcc_bias
vbm ib_mult 0 0.6
vbs ib_sum 0 0.6
vbo ib_om 0 0.6
* the block on its own supply source to read its current
vddi vddi 0 {vdd}
xi vddi 0 iint vref vout hold ib_ota pcc_integ
* hold = 0 from a kit inverter
vhin hin 0 {vdd}
x1 hin 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
* vref 0.75 V through 1 kohm, ac injection
vr vr0 0 dc 0.75 ac 1
rr vr0 vref 1k
* loads: 5 pF on vout, the ratio's legs at iint in fast speed, its input at zero io
cl vout 0 5p
vcms vcms 0 1.0
rcm vcms vcm 1k
vfast fast 0 {vdd}
xr vdd 0 rio rio vcm iint vref fast ib_ratio pcc_ratio
* dc point only: 10 mohm across cint holds vout at vref + offset (+ leakage x r);
* its pole 1/(2 pi r cint) = 0.8 khz is 3 decades below the crossover
rdc vout iint 10meg
.control
op
let vout_dc = v(vout)
let idd_i = -i(vddi)*1e6
echo "vout_op_v = $&vout_dc"
echo "idd_integ_ua = $&idd_i"
ac dec 40 0.1 1g
let t = v(iint)/(v(vref)-v(iint))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fu = 0
let ph = -180
meas ac fu when tmag=1 fall=1
meas ac ph find tph at=fu
* cph unwraps the phase from 0.1 Hz up, so it can sit a turn away: the
* margin is taken into -180 to 180 deg
let pm = 180 + ph
let pm = pm - 360*floor((pm + 180)/360)
let ugf = fu/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
.endc
.end
