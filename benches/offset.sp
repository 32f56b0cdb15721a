* Offset bench: parked search, then receive mode
.include benches/channel_rig.sp

* antenna terminated
vemf emf 0 0

* LO absent while parked, running once the search is done
blop nlop 0 v = 0.4 * sin(8 * pi * 1e9 * time) * (v(cal_done) > {vdd / 2} ? 1 : 0)
blon nlon 0 v = -0.4 * sin(8 * pi * 1e9 * time) * (v(cal_done) > {vdd / 2} ? 1 : 0)
rlop nlop lo_p 50
rlon nlon lo_n 50

* calibration clock, reset and start
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
vstart start_src 0 pwl(0 0 40n 0 40.2n {vdd} 140n {vdd} 140.2n 0)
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
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(cmp_clk) v(cal_done) v(park) v(vdd)
tran 50p 1220n 0 1n
let off_i = v(out_ip) - v(out_in)
let off_q = v(out_qp) - v(out_qn)
let half = v(vdd)[0] / 2

* untrimmed, parked, before the first strobe
meas tran t_strobe when v(cmp_clk)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
if t_strobe > 0
  let b0 = t_strobe - 25n
  let b1 = t_strobe - 5n
  meas tran before_i avg off_i from=$&b0 to=$&b1
  meas tran before_q avg off_q from=$&b0 to=$&b1
  let before = 1e3 * max(abs(before_i), abs(before_q))
  echo "offset_before_mv = $&before"
end

* parked residual in the hold cycle, receive mode after 40 ns of LO
if t_done > 0
  let p0 = t_done - 40n
  let p1 = t_done - 5n
  meas tran parked_i avg off_i from=$&p0 to=$&p1
  meas tran parked_q avg off_q from=$&p0 to=$&p1
  let parked = 1e3 * max(abs(parked_i), abs(parked_q))
  echo "offset_parked_mv = $&parked"
  let a0 = t_done + 40n
  let a1 = t_done + 60n
  if a1 < 1220n
    meas tran after_i avg off_i from=$&a0 to=$&a1
    meas tran after_q avg off_q from=$&a0 to=$&a1
    let after = 1e3 * max(abs(after_i), abs(after_q))
    echo "offset_after_mv = $&after"
  end
end
.endc
.end
