* Channel bench: tones at +5, +20 and +200 MHz, then a 0 dBm blocker
.include benches/receive_rig.sp

* antenna: -40 dBm tones, then 0 dBm at +200 MHz from 260 ns
.param a_small=6.325m a_block=0.6325
vt5 emf t1 sin(0 {a_small} 1.005g)
vt20 t1 t2 sin(0 {a_small} 1.020g)
vt200 t2 t3 sin(0 {a_small} 1.200g)
vblk t3 0 sin(0 {a_block} 1.200g 260n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
tran 5p 490n 0 10p
wrdata channel.txt v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
.endc
.end
