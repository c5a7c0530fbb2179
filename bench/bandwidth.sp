bandwidth: va to io into the ratio input, vb = +0.15 V and -0.15 V
.include cir/pcc_core.sp
* the blocks around the core, for a configuration that lists the core alone
.include cir/pcc_bias.sp
.include cir/pcc_ratio.sp
.include cir/pcc_integ.sp

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

vas vas 0 dc 1.0 ac 1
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
* pcc_analog's wire estimate from the core to the ratio input (cw_d67), on the
* core's side of the ammeter: the core sees the load it has in the top level
cw_d67 d67 0 100f
* ammeter: io flows from the ratio input into the core
vio d67 d67r 0
xratio vdd 0 d67r d67r vcm iint vref fast ib_ratio pcc_ratio
xinteg vdd 0 iint vref vout hold ib_ota pcc_integ
cload vout 0 5p

.control
let vbvalues = vector(2)
compose vbvalues values 1.15 0.85
let k = 0
while k < 2
  setplot const
  let vb_now = vbvalues[k]
  alter vbs dc = $&vb_now
  ac dec 40 1k 1g
  let norm = mag(i(vio))/mag(i(vio))[0]
  let freq = real(frequency)
  let points = length(norm)
  * first fall through -3 dB, interpolated; the sweep's end when the response never falls that far
  let f3db = freq[points - 1]
  let below = 0
  let peak = norm[0]
  let n = 1
  while n < points
    if freq[n] <= 2e6
      if norm[n] > peak
        let peak = norm[n]
      end
    end
    if below = 0
      if norm[n] < 0.7071
        let below = 1
        let f3db = freq[n-1] + (freq[n] - freq[n-1])*(norm[n-1] - 0.7071)/(norm[n-1] - norm[n])
      end
    end
    let n = n + 1
  end
  let f3db_mhz = f3db/1e6
  let peak_db = db(peak)
  let sweep_peak_db = db(vecmax(norm))
  if k = 0
    echo "f3db_mhz = $&f3db_mhz"
    echo "peak_db = $&peak_db"
    echo "sweep_peak_db = $&sweep_peak_db"
  else
    echo "neg_f3db_mhz = $&f3db_mhz"
    echo "neg_peak_db = $&peak_db"
    echo "neg_sweep_peak_db = $&sweep_peak_db"
  end
  let k = k + 1
end
.endc
.end
