regulating loops: phase margin of the output mirror's and the ratio input's regulators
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

vholdn holdn 0 0
xinvh holdn 0 0 bench bench hold sky130_fd_sc_hd__inv_1
vfastn fastn 0 0
xinvf fastn 0 0 bench bench fast sky130_fd_sc_hd__inv_1

xbias vdd 0 iref ib_mult ib_sum ib_om ib_ratio ib_ota pcc_bias
xcore vdd 0 va vb vcm d67 ib_mult ib_sum ib_om vs vs ret ret d24 d24s x pcc_core
xratio vdd 0 d67 d67s vcm iint vref fast ib_ratio pcc_ratio
xinteg vdd 0 iint vref vout hold ib_ota pcc_integ
cload vout 0 5p

* loop-gain probe: d24 drives the regulator's sense input d24s
vprobe d24s d24 dc 0 ac 0
iprobe 0 d24s dc 0 ac 0
* and d67 drives the ratio regulator's sense input d67s
vprobe2 d67s d67 dc 0 ac 0
iprobe2 0 d67s dc 0 ac 0

.control
* zero input, then the grid's four corners
let avalues = vector(5)
let bvalues = vector(5)
compose avalues values 1.0 1.15 1.15 0.85 0.85
compose bvalues values 1.0 1.15 0.85 1.15 0.85
* output mirror
let n = 0
while n < 5
  setplot const
  let va_now = avalues[n]
  let vb_now = bvalues[n]
  alter vas dc = $&va_now
  alter vbs dc = $&vb_now
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1k 1g
  set voltage_run = "$curplot"
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 1g
  * tian probe: voltage and current injection give the loaded loop gain
  let vy1 = {$voltage_run}.v(d24s)
  let i1 = -{$voltage_run}.i(vprobe)
  let a = 1/vy1
  let u = i1/vy1
  let b = 1/v(d24s)
  let g = b/a
  let h = a*(1-u/b)-1
  let loop = h*g/(g+u)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at find loop_phase at=crossover
  * cph unwraps the phase from 1 kHz up, so it can sit a turn away: the
  * margin is taken into -180 to 180 deg, or a loop 20 deg short of
  * unstable could read 380 deg
  let margin = 180 + phase_at
  let margin = margin - 360*floor((margin + 180)/360)
  echo "pm_deg = $&margin"
  echo "outmirror_pm_deg = $&margin"
  setplot const
  let n = n + 1
end
* ratio input, with the output mirror's probe silent
alter iprobe acmag = 0
alter vprobe acmag = 0
let n = 0
while n < 5
  setplot const
  let va_now = avalues[n]
  let vb_now = bvalues[n]
  alter vas dc = $&va_now
  alter vbs dc = $&vb_now
  alter vprobe2 acmag = 1
  alter iprobe2 acmag = 0
  ac dec 20 1k 1g
  set voltage_run = "$curplot"
  alter vprobe2 acmag = 0
  alter iprobe2 acmag = 1
  ac dec 20 1k 1g
  * tian probe: voltage and current injection give the loaded loop gain
  let vy1 = {$voltage_run}.v(d67s)
  let i1 = -{$voltage_run}.i(vprobe2)
  let a = 1/vy1
  let u = i1/vy1
  let b = 1/v(d67s)
  let g = b/a
  let h = a*(1-u/b)-1
  let loop = h*g/(g+u)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at find loop_phase at=crossover
  * cph unwraps the phase from 1 kHz up, so it can sit a turn away: the
  * margin is taken into -180 to 180 deg, or a loop 20 deg short of
  * unstable could read 380 deg
  let margin = 180 + phase_at
  let margin = margin - 360*floor((margin + 180)/360)
  echo "pm_deg = $&margin"
  echo "ratio_pm_deg = $&margin"
  setplot const
  let n = n + 1
end
.endc
.end
