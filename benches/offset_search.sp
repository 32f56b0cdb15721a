* Offset bench: parked search
.include benches/channel_rig.sp

* antenna terminated
vemf emf 0 0

* LO static while parked
vlop nlop 0 0
vlon nlon 0 0
rlop nlop lo_p 50
rlon nlon lo_n 50

* comparators searching
.param trim_comparators=1

* calibration clock at 100 MHz, reset pulse and start
* Icarus sees no edge on an input that starts low, so rst_n starts high and
* pulses low to reset the logic.
* The clock stops one cycle after park falls, since the logic is idle then.
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n 23)
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 2n 0 2.2n {vdd})
vstart start_src 0 pwl(0 0 3n 0 3.2n {vdd})
rclk clk_src cal_clk 100
rrst rst_src rst_n 100
rstart start_src cal_start 100
cclk cal_clk 0 10f
crst rst_n 0 10f
cstart cal_start 0 10f

* calibration logic in Icarus
abridge_in [cal_clk rst_n cal_start cmp_i cmp_q] [d_clk d_rst d_start d_cmp_i d_cmp_q] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
acal [d_clk d_rst d_start d_cmp_i d_cmp_q]
+ [d_park_n d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_strobe d_done]
+ cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/offset_logic.vvp"] delay=100p

* park inverted back, high while the logic is still unknown
abridge_park [~d_park_n] [park_src] to_park
.model to_park dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p
abridge_out [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_strobe d_done]
+ [ci6_src ci5_src ci4_src ci3_src ci2_src ci1_src ci0_src cq6_src cq5_src cq4_src cq3_src cq2_src cq1_src cq0_src strobe_src cal_done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* logic output impedance
rpark park_src park 200
rci0 ci0_src ci0 200
rci1 ci1_src ci1 200
rci2 ci2_src ci2 200
rci3 ci3_src ci3 200
rci4 ci4_src ci4 200
rci5 ci5_src ci5 200
rci6 ci6_src ci6 200
rcq0 cq0_src cq0 200
rcq1 cq1_src cq1 200
rcq2 cq2_src cq2 200
rcq3 cq3_src cq3 200
rcq4 cq4_src cq4 200
rcq5 cq5_src cq5 200
rcq6 cq6_src cq6 200
rstrobe strobe_src cmp_clk 100
cdone cal_done 0 10f

* step control
* Gear: trap stopped on a too-small step where a comparator resolved near its
* metastable point, and gear found trap's codes on 28 of the other 29 samples at
* tt (design notes, "Recombiner gain at 85 C").
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(park) v(cmp_clk) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.vbn)
save v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4) v(xdut.r5) v(xdut.r6) v(xdut.r7)
save v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6)

* Reach the parked operating point by a transient with the sources held. The
* direct solution fails, and this one is checked by the start state. Steps of
* 2 ns reach the point of 1 ns steps, and 10 ns steps fail with RF-mode devices.
optran 0 0 0 2n 2u 0

* search until park has fallen, near 215.4 ns
tran 5n 217n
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

wrdata search.txt v(vdd) v(park) v(cmp_clk) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6)
.endc
.end
