* Bench LO and park release
* LO: 4 GHz, 0.4 V peak per pin
vlop nlop 0 sin(0 0.4 4g)
vlon nlon 0 sin(0 -0.4 4g)
rlop nlop lo_p 50
rlon nlon lo_n 50

* park falls at 1 ns
vpark park 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
