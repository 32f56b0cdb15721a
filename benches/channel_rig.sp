* Channel rig
.include circuits/phase_gen.spice
.include circuits/mixer_core.spice
.include circuits/bb_lna.spice
.include circuits/recombiner.spice
.include circuits/offset_trim.spice
.include circuits/bias.spice
.include circuits/channel.spice

* antenna port, 100 pF DC block
rsrc emf nsrc 50
cblock nsrc nblk 100p
vamm nblk rf 0

* supply
vsup vdd 0 {vdd}

xdut rf lo_p lo_n out_ip out_in out_qp out_qn park
+ ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cmp_clk cmp_i cmp_q vdd 0 channel

* start parked: bias on, ring stopped with latches 0/4 and 1/5 low
.nodeset v(xdut.vbn)=0.45 v(xdut.xbias.n1)=0.19 v(xdut.xbias.n2)=0.37 v(xdut.xbias.c2)=0.24
+ v(xdut.xbias.s2)=0.047 v(xdut.xbias.su)=0
.nodeset v(xdut.r0)={vdd} v(xdut.r1)=0 v(xdut.r2)=0 v(xdut.r3)=0 v(xdut.r4)={vdd}
+ v(xdut.r5)={vdd} v(xdut.r6)={vdd} v(xdut.r7)={vdd} v(xdut.xphase.ck)={vdd} v(xdut.xphase.ckb)={vdd}
.nodeset v(xdut.xphase.q0)=0 v(xdut.xphase.q1)=0 v(xdut.xphase.q2)=0 v(xdut.xphase.q3)=0
+ v(xdut.xphase.q4)=0 v(xdut.xphase.q5)={vdd} v(xdut.xphase.q6)={vdd} v(xdut.xphase.q7)={vdd}

* output loads
rlip out_ip 0 10k
rlin out_in 0 10k
rlqp out_qp 0 10k
rlqn out_qn 0 10k
clip out_ip 0 1p
clin out_in 0 1p
clqp out_qp 0 1p
clqn out_qn 0 1p
