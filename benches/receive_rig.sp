* Receive-mode controls
.include benches/channel_rig.sp
.include benches/lo_park_rig.sp

* trim at its first level, comparator idle
vcode code 0 0
vcmp cmp_clk 0 0
.param trim_comparators=0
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
