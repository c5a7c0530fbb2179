ia loop: positive-feedback mirror loop gain, opened at the gates of m12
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
xcore vdd 0 va vb vcm d67 ib_mult ib_sum ib_om vs vs d11 g12 d24 d24 x pcc_core
xratio vdd 0 d67 d67 vcm iint vref fast ib_ratio pcc_ratio
xinteg vdd 0 iint vref vout hold ib_ota pcc_integ
cload vout 0 5p

* loop-gain probe: d11 drives the gates of m12 at g12
vprobe g12 d11 dc 0 ac 0
iprobe 0 g12 dc 0 ac 0

.control
* zero input, then the grid's four corners
let avalues = vector(5)
let bvalues = vector(5)
compose avalues values 1.0 1.15 1.15 0.85 0.85
compose bvalues values 1.0 1.15 0.85 1.15 0.85
let n = 0
while n < 5
  setplot const
  let va_now = avalues[n]
  let vb_now = bvalues[n]
  alter vas dc = $&va_now
  alter vbs dc = $&vb_now
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac lin 1 10 10
  set voltage_run = "$curplot"
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac lin 1 10 10
  set current_run = "$curplot"
  setplot const
  * tian probe: voltage and current injection give the loaded loop gain
  let vy1 = {$voltage_run}.v(g12)
  let i1 = -{$voltage_run}.i(vprobe)
  let a = 1/vy1
  let u = i1/vy1
  let b = 1/{$current_run}.v(g12)
  let g = b/a
  let h = a*(1-u/b)-1
  let loop = -real(h*g/(g+u))
  echo "gain = $&loop"
  let n = n + 1
end
.endc
.end
