* Offset bench: receive mode at the searched codes
.include benches/channel_rig.sp
.include benches/lo_park_rig.sp

* antenna terminated
vemf emf 0 0

* codes of the search, comparators idle
* The search deck prints the codes, and the offset bench sets code_i0 to code_q6.
* The comparators stay in, because the kit deals its mismatch draws in netlist
* order and this run must repeat the sample of the search.
vci0 ci0 0 {vdd * code_i0}
vci1 ci1 0 {vdd * code_i1}
vci2 ci2 0 {vdd * code_i2}
vci3 ci3 0 {vdd * code_i3}
vci4 ci4 0 {vdd * code_i4}
vci5 ci5 0 {vdd * code_i5}
vci6 ci6 0 {vdd * code_i6}
vcq0 cq0 0 {vdd * code_q0}
vcq1 cq1 0 {vdd * code_q1}
vcq2 cq2 0 {vdd * code_q2}
vcq3 cq3 0 {vdd * code_q3}
vcq4 cq4 0 {vdd * code_q4}
vcq5 cq5 0 {vdd * code_q5}
vcq6 cq6 0 {vdd * code_q6}
vcmp cmp_clk 0 0
.param trim_comparators=1

* step control of the channel testbench
* A 10 ps maximum step reads the receive-mode offset closer to a run at
* reltol=1e-4 than local error control alone (design notes, offset testbench).
.options method=trap reltol=1e-3 xmu=0.49 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(park) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xcore.g0) v(xdut.xcore.g1)
save v(xdut.vbn) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4) v(xdut.r5) v(xdut.r6) v(xdut.r7)

* parked operating point as in the channel testbench
optran 0 0 0 2n 2u 0

* 56 ns in receive mode after park falls at 1 ns
tran 5p 57n 0 10p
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

wrdata receive.txt v(vdd) v(park) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xcore.g0) v(xdut.xcore.g1)
.endc
.end
