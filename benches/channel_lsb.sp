* Channel bench below the LO: tones at -5 and -20 MHz
.include benches/receive_rig.sp

* antenna: -40 dBm tones
.param a_small=6.325m
vt5 emf t1 sin(0 {a_small} 0.995g)
vt20 t1 0 sin(0 {a_small} 0.980g)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
tran 5p 260n 0 10p
wrdata channel_lsb.txt v(emf) v(rf) i(vamm) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
.endc
.end
