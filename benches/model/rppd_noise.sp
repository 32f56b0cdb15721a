* Noise of one rppd resistor

* a 10 kohm rppd fed through a noiseless 10 kohm resistor
vin in 0 dc 0.1 ac 1
rn in a 10k noisy=0
xr a 0 0 rppd w=1u l=37u
ca a 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let r_rppd = v(a) / ((v(in) - v(a)) / 10k)
echo "rppd_ohm = $&r_rppd"
noise v(a) vin dec 1 1meg 10meg
setplot previous
wrdata rppd_noise.txt onoise_spectrum
.endc
