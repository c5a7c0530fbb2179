* pcc_analog: every analog block of the correlator; fast and hold come from the logic
.include pcc_core.sp
.subckt pcc_analog vdd vss va vb vcm vref iref vout fast hold
xbias vdd vss iref ib_mult ib_sum ib_om ib_ratio ib_ota pcc_bias
xcore vdd vss va vb vcm d67 ib_mult ib_sum ib_om vs vs ret ret d24 d24 x pcc_core
xratio vdd vss d67 d67 vcm iint vref fast ib_ratio pcc_ratio
xinteg vdd vss iint vref vout hold ib_ota pcc_integ
* wire estimate, core to ratio input
cw_d67 d67 vss 100f
.ends pcc_analog
