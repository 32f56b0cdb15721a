* Offset bench: parked search, then receive mode
.include benches/channel_rig.sp

* antenna terminated
vemf emf 0 0

* LO static while parked, 4 GHz once the search is done
blop nlop 0 v = 0.4 * sin(8 * pi * 1e9 * time) * (v(cal_done) > {vdd / 2} ? 1 : 0)
blon nlon 0 v = -0.4 * sin(8 * pi * 1e9 * time) * (v(cal_done) > {vdd / 2} ? 1 : 0)
rlop nlop lo_p 50
rlon nlon lo_n 50

* start the ring in a legal state
.ic v(xdut.xphase.q0)={vdd} v(xdut.xphase.q1)={vdd} v(xdut.xphase.q2)=0 v(xdut.xphase.q3)=0
+ v(xdut.xphase.q4)=0 v(xdut.xphase.q5)=0 v(xdut.xphase.q6)={vdd} v(xdut.xphase.q7)={vdd}

* calibration clock at 100 MHz, reset pulse and start
* Icarus sees no edge on an input that starts low, so rst_n starts high and
* pulses low to reset the logic.
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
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
+ [d_park d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_strobe d_done]
+ cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_logic.vvp"] delay=100p
abridge_out [d_park d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_strobe d_done]
+ [park_src ci6_src ci5_src ci4_src ci3_src ci2_src ci1_src ci0_src cq6_src cq5_src cq4_src cq3_src cq2_src cq1_src cq0_src strobe_src cal_done]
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start state: bias node, then the ring rails in pairs of one latch
set start_nodes = ( xdut.vbn xdut.r0 xdut.r4 xdut.r1 xdut.r5 xdut.r2 xdut.r6 xdut.r3 xdut.r7 )

save v(vdd) v(park) v(cmp_clk) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xcore.g0) v(xdut.xcore.g1) $start_nodes
tran 5n 256n
rusage all
wrdata offset.txt v(vdd) v(park) v(cmp_clk) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xcore.g0) v(xdut.xcore.g1)
wrdata start.txt $start_nodes
.endc
.end
