* Channel bench: tones at +5, +20 and +200 MHz, then a 0 dBm blocker
.include circuits/phase_gen.spice
.include circuits/mixer_core.spice
.include circuits/bb_lna.spice
.include circuits/recombiner.spice
.include circuits/offset_trim.spice
.include circuits/bias.spice
.include circuits/channel.spice

* antenna: -40 dBm tones, then 0 dBm at +200 MHz from 260 ns
.param a_small=6.325m a_block=0.6325
vt5 emf t1 sin(0 {a_small} 1.005g)
vt20 t1 t2 sin(0 {a_small} 1.020g)
vt200 t2 t3 sin(0 {a_small} 1.200g)
vblk t3 0 sin(0 {a_block} 1.200g 260n)
rsrc emf nsrc 50
cblock nsrc nblk 100p
vamm nblk rf 0

* LO: 4 GHz, 0.4 V peak per pin
vlop nlop 0 sin(0 0.4 4g)
vlon nlon 0 sin(0 -0.4 4g)
rlop nlop lo_p 50
rlon nlon lo_n 50

* supply and static controls
vsup vdd 0 {vdd}
vpark park 0 0
vcode code 0 0
vcmp cmp_clk 0 0

xdut rf lo_p lo_n out_ip out_in out_qp out_qn park
+ code code code code code code code code code code code code code code cmp_clk cmp_i cmp_q vdd 0 channel

* output loads
rlip out_ip 0 10k
rlin out_in 0 10k
rlqp out_qp 0 10k
rlqn out_qn 0 10k
clip out_ip 0 1p
clin out_in 0 1p
clqp out_qp 0 1p
clqn out_qn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
tran 5p 490n 0 10p
wrdata channel.txt v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
.endc
.end
