* Recombiner and trim for the model

* supply and bias
vdd vdd 0 {vdd}
xbias vbn vdd 0 bias

* x inputs at the LNA output level through 200 ohm, the weight-1 pair x0 - x4 driven first
vx0 ex0 0 dc @X_DC@ ac 0.5
vx1 ex1 0 dc @X_DC@ ac 0
vx2 ex2 0 dc @X_DC@ ac 0
vx3 ex3 0 dc @X_DC@ ac 0
vx4 ex4 0 dc @X_DC@ ac 0.5 180
vx5 ex5 0 dc @X_DC@ ac 0 180
vx6 ex6 0 dc @X_DC@ ac 0
vx7 ex7 0 dc @X_DC@ ac 0
rsx0 ex0 x0 200 noisy=0
rsx1 ex1 x1 200 noisy=0
rsx2 ex2 x2 200 noisy=0
rsx3 ex3 x3 200 noisy=0
rsx4 ex4 x4 200 noisy=0
rsx5 ex5 x5 200 noisy=0
rsx6 ex6 x6 200 noisy=0
rsx7 ex7 x7 200 noisy=0

xrec x0 x1 x2 x3 x4 x5 x6 x7 out_ip out_in out_qp out_qn vbn vdd 0 recombiner

* trim on the outputs at its first level, comparator idle
xtrim out_ip out_in out_qp out_qn ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6
+ cmp_clk cmp_i cmp_q vbn vdd 0 offset_trim
vcode code 0 0
vcmp cmp_clk 0 0
.param trim_comparators=1
rci0 ci0 code 1
rci1 ci1 code 1
rci2 ci2 code 1
rci3 ci3 code 1
rci4 ci4 code 1
rci5 ci5 code 1
rci6 ci6 code 1
rcq0 cq0 code 1
rcq1 cq1 code 1
rcq2 cq2 code 1
rcq3 cq3 code 1
rcq4 cq4 code 1
rcq5 cq5 code 1
rcq6 cq6 code 1

* output loads, noiseless because they stand for the next stage
rlip out_ip 0 10k noisy=0
rlin out_in 0 10k noisy=0
rlqp out_qp 0 10k noisy=0
rlqn out_qn 0 10k noisy=0
clip out_ip 0 1p
clin out_in 0 1p
clqp out_qp 0 1p
clqn out_qn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_dc = v(out_ip)
echo "rec_out_dc_v = $&out_dc"

* weight-1 pair
ac dec 20 100k 2g
wrdata rec_ac_one.txt v(x0) v(x4) v(out_ip) v(out_in)

* weight 1/sqrt(2) pair x1 - x5
alter @vx0[acmag] = 0
alter @vx4[acmag] = 0
alter @vx1[acmag] = 0.5
alter @vx5[acmag] = 0.5
ac dec 20 100k 2g
wrdata rec_ac_half.txt v(x1) v(x5) v(out_ip) v(out_in)

* output noise of I with every input at its DC
noise v(out_ip,out_in) vx1 dec 10 100k 200meg
setplot previous
wrdata rec_noise.txt onoise_spectrum

* DC transfer of the weight-1 pair, x0 swept against x4 held
setplot const
dc vx0 @X_LOW@ @X_HIGH@ 2m
wrdata rec_dc.txt v(x0) v(x4) v(out_ip) v(out_in)
.endc
