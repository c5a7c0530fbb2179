* pcc_core: summer, multiplier and output mirror, the drawn core
* each feedback loop is closed one level up (vs to vsf, d11 to g12, d24 to
* d24s), so a bench can open it on the extracted layout; x is a test point
.subckt pcc_core vdd vss va vb vcm d67 ib_mult ib_sum ib_om vs vsf d11 g12 d24 d24s x
xsum vdd vss va vb vcm vs vsf ib_sum pcc_summer
xmult vdd vss va vb vs vcm d24 d67 ib_mult d11 g12 x pcc_mult
xom vdd vss d24 d24s d67 vcm ib_om pcc_outmirror
.ends pcc_core
