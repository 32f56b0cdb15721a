* LNA path for the model

* supply and bias
vdd vdd 0 {vdd}
xbias vbn vdd 0 bias

* one path in receive mode
* Rx returns to a source held at the fb level, so it loads bb as the follower of path k-2 does
* and its noise current reaches bb
xlna bbp x fb rx star 0 vbn vdd 0 bb_lna
vrx rx 0 dc 0.2 ac 0
vpin bb bbp dc 0 ac 0

* antenna through the bank, noiseless so that .noise reads the path alone
vant ant 0 dc 0 ac 1
cblock ant ant_bb 1u
rant ant_bb bb 460 noisy=0
cbb bb 0 40p

* recombiner gates as eight paths drive them (316 fF on even x, 381 fF on odd x at 5 MHz, tt) and 40 fF of wire
cx x 0 390f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold Rx at the fb level of the operating point
op
let fb_first = v(fb)
alter vrx dc = $&fb_first
op
let bb_dc = v(bb)
let x_dc = v(x)
let fb_dc = v(fb)
echo "bb_dc_v = $&bb_dc"
echo "x_dc_v = $&x_dc"
echo "fb_dc_v = $&fb_dc"

* forward gains, input admittance and Rx current
ac dec 20 100k 1g
wrdata lna_ac.txt v(bbp) v(x) v(fb) i(vpin) i(vrx)

* output noise at x, referred to the antenna source
noise v(x) vant dec 10 100k 200meg
setplot previous
wrdata lna_noise.txt onoise_spectrum inoise_spectrum
.endc
