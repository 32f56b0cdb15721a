* Channel bench: tones at +5, +10, +20 and +200 MHz, then a 0 dBm blocker
.include benches/receive_rig.sp

* antenna: -40 dBm tones, then 0 dBm at +200 MHz from 260 ns
* The 10 MHz tone, which only reads S11 at the channel edge, runs at -60 dBm.
* At -40 dBm its third-order product with the 5 and 20 MHz tones fell on the
* -5 MHz image and its cross-modulation cut the 5 MHz gain by 0.09 dB.
.param a_small=6.325m a_edge=0.6325m a_block=0.6325
vt5 emf t1 sin(0 {a_small} 1.005g)
vt10 t1 t2 sin(0 {a_edge} 1.010g)
vt20 t2 t3 sin(0 {a_small} 1.020g)
vt200 t3 t4 sin(0 {a_small} 1.200g)
vblk t4 0 sin(0 {a_block} 1.200g 260n)

* step control, checked against reltol=1e-4 at tt (design notes, simulation time)
* xmu=0.49 damps trap's undamped ringing of the RF-mode devices' channel charge,
* which leave their operating point at the first time point (design notes, RF mode).
.options method=trap reltol=1e-3 xmu=0.49 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
save v(vdd) v(park) v(xdut.vbn) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4) v(xdut.r5) v(xdut.r6) v(xdut.r7)

* Reach the parked operating point by a transient with the sources held. The
* direct solution fails, and this one is checked below. Steps of 2 ns reach the
* point of 1 ns steps within 0.1 mV, and 10 ns steps fail with RF-mode devices.
optran 0 0 0 2n 2u 0
tran 5p 490n 0 10p
rusage time totiter accept

* print the start state
let vdd_start = v(vdd)[0]
let park_start = v(park)[0]
let vbn_start = v(xdut.vbn)[0]
let vbn_end = v(xdut.vbn)[length(v(xdut.vbn)) - 1]
echo "start_vdd_v = $&vdd_start"
echo "start_park_v = $&park_start"
echo "start_vbn_v = $&vbn_start"
echo "end_vbn_v = $&vbn_end"
foreach k 0 1 2 3 4 5 6 7
  let rail = v(xdut.r$k)[0]
  echo "start_rail$k = $&rail"
end

wrdata channel.txt v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
.endc
.end
