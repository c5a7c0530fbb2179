* Options of the DC grid benches (linearity, offset, headroom). Where Newton
* fails at a grid point (doc/failures.md, "DC grids: Newton near the high-gain
* loops"), gmin steps by 3 in place of 10: the same answer to 1e-9 with fewer
* iterations.
.option gminfactor=3
