* LNA DC transfer for the model

* supply and bias
vdd vdd 0 {vdd}
xbias vbn vdd 0 bias

* bb forced through 10 ohm around its operating point, Rx held at the fb level
xlna bbp x fb rx star 0 vbn vdd 0 bb_lna
vrx rx 0 dc @FB_DC@
vbb bbs 0 dc @BB_DC@
rbb bbs bbp 10
cx x 0 390f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vbb @BB_LOW@ @BB_HIGH@ 1m
wrdata lna_dc.txt v(bbp) v(x) v(fb)
.endc
