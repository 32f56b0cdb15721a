* Offset trim and calibration search
.include circuits/offset_trim.spice

.param vdd=1.2
.param rload_eff={1.2k*10k/(1.2k+10k)}
.param inject_i=37m
.param inject_q=-61m
.param trim_comparators=1

* Supplies
* The scale trim and the bias stand-in have their own sources for the power figure.
vsup vdd 0 {vdd}
vscale vdd vdd_scale 0
vbias vdd vdd_bias 0

* Bias stand-in, 25 uA in sixteen fingers of the trim's unit finger
xrbias vdd_bias vbn 0 rppd w=0.5u l=62u
xmbias vbn vbn 0 0 sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
cvbn vbn 0 1p

* Recombiner stand-in on the searched trim
* The sinks set about 0.7 V of output DC at tt. The offset is injected as extra
* current into the pin that must fall, so it scales with the load as a real
* recombiner offset does.
xrip vdd out_ip 0 rppd w=1u l=4.4u
xrin vdd out_in 0 rppd w=1u l=4.4u
xrqp vdd out_qp 0 rppd w=1u l=4.4u
xrqn vdd out_qn 0 rppd w=1u l=4.4u
iip out_ip 0 {0.35m + max(-inject_i, 0)/rload_eff}
iin out_in 0 {0.35m + max(inject_i, 0)/rload_eff}
iqp out_qp 0 {0.35m + max(-inject_q, 0)/rload_eff}
iqn out_qn 0 {0.35m + max(inject_q, 0)/rload_eff}

* Output pin loads
cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p
rip out_ip 0 10k
rin out_in 0 10k
rqp out_qp 0 10k
rqn out_qn 0 10k

* Trim under search
xtrim out_ip out_in out_qp out_qn ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6
+ cmp_clk cmp_i cmp_q vbn vdd 0 offset_trim

* Calibration clocks and controls
* Icarus sees no edge on an input that starts low, so rst_n starts high and
* pulses low to reset the logic.
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 60n 0 60.2n {vdd})
vstart start_src 0 pwl(0 0 110n 0 110.2n {vdd} 300n {vdd} 300.2n 0)
rclk clk_src cal_clk 100
rrst rst_src rst_n 100
rstart start_src cal_start 100
cclk cal_clk 0 10f
crst rst_n 0 10f
cstart cal_start 0 10f

* Calibration logic in Icarus
abridge_in [cal_clk rst_n cal_start cmp_i cmp_q] [d_clk d_rst d_start d_cmp_i d_cmp_q] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
acal [d_clk d_rst d_start d_cmp_i d_cmp_q]
+ [d_park d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_cmp_clk d_done]
+ cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_logic.vvp"] delay=100p
abridge_out [d_park d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_cmp_clk d_done]
+ [park ci6_src ci5_src ci4_src ci3_src ci2_src ci1_src ci0_src cq6_src cq5_src cq4_src cq3_src cq2_src cq1_src cq0_src strobe_src done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Logic output impedance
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
cpark park 0 10f
cdone done 0 10f

* Scale trim with fixed codes
* Full scale (I positive, Q negative) until 150 ns, then the smallest level of each
* sign. From 400 ns a falling ramp from +8 to -8 mV across each output, strobed
* every 20 ns, finds the comparator thresholds. Its loads are wide rppd so that
* their mismatch leaves the ramp centred.
xscale sip sin sqp sqn full full full full full full 0 full full full full full full hi
+ scale_clk scale_cmp_i scale_cmp_q vbn vdd_scale 0 offset_trim
vsclk scale_clk_src 0 pulse(0 {vdd} 390n 100p 100p 9.8n 20n 33)
rsclk scale_clk_src scale_clk 100
isweep_ip sip 0 pwl(0 0 400n 0 1040n {9.6m/rload_eff})
isweep_in sin 0 pwl(0 0 320n 0 340n {6.4m/rload_eff} 400n {6.4m/rload_eff} 1040n 0)
isweep_qp sqp 0 pwl(0 0 400n 0 1040n {6.4m/rload_eff})
isweep_qn sqn 0 pwl(0 0 320n 0 340n {9.6m/rload_eff} 400n {9.6m/rload_eff} 1040n 0)
vfull full_src 0 pwl(0 {vdd} 150n {vdd} 150.2n 0)
vhi hi_src 0 {vdd}
rfull full_src full 200
rhi hi_src hi 200
xrsip vdd sip 0 rppd w=4u l=18.4u
xrsin vdd sin 0 rppd w=4u l=18.4u
xrsqp vdd sqp 0 rppd w=4u l=18.4u
xrsqn vdd sqn 0 rppd w=4u l=18.4u
isip sip 0 0.35m
isin sin 0 0.35m
isqp sqp 0 0.35m
isqn sqn 0 0.35m
csip sip 0 1p
csin sin 0 1p
csqp sqp 0 1p
csqn sqn 0 1p
rsip sip 0 10k
rsin sin 0 10k
rsqp sqp 0 10k
rsqn sqn 0 10k

.control
set num_threads=1
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(sip) v(sin) v(sqp) v(sqn) v(cal_start) v(done) v(park)
+ v(scale_cmp_i) v(scale_cmp_q)
+ v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(vdd) i(vscale) i(vbias)
tran 100p 1350n 0 1n

* Measure the scale trim
let vdd_level = v(vdd)[0]
let half = vdd_level / 2
let scale_i = v(sip) - v(sin)
let scale_q = v(sqp) - v(sqn)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
meas tran full_i avg scale_i from=100n to=150n
meas tran full_q avg scale_q from=100n to=150n
meas tran half_i avg scale_i from=250n to=300n
meas tran half_q avg scale_q from=250n to=300n
meas tran scale_current avg i(vscale) from=250n to=300n
meas tran bias_current avg i(vbias) from=250n to=300n

* Measure the search
meas tran before_i avg out_i from=60n to=100n
meas tran before_q avg out_q from=60n to=100n
meas tran start_time when v(cal_start)=0.6 rise=1
meas tran done_time when v(done)=0.6 rise=1
meas tran after_i avg out_i from=1300n to=1350n
meas tran after_q avg out_q from=1300n to=1350n

* Print figures only from measures that ran
if (full_i gt half_i) & (half_q gt full_q) & (full_i gt 0) & (full_q lt 0)
  let lsb_i = (full_i - half_i) / 63
  let lsb_q = (half_q - full_q) / 63
  let lsb = lsb_i
  if lsb_q gt lsb_i
    let lsb = lsb_q
  end
  let range_i = 63.5 * lsb_i
  let range_q = 63.5 * lsb_q
  let range = range_i
  if range_q lt range_i
    let range = range_q
  end
  let lsb_mv = 1000 * lsb
  let dac_range_mv = 1000 * range
  echo "lsb_mv = $&lsb_mv"
  echo "dac_range_mv = $&dac_range_mv"
  let offset_before_i_mv = 1000 * (before_i - 0.5 * lsb_i)
  let offset_before_q_mv = 1000 * (before_q - 0.5 * lsb_q)
  echo "offset_before_i_mv = $&offset_before_i_mv"
  echo "offset_before_q_mv = $&offset_before_q_mv"
end
if done_time gt start_time
  let search_time_ns = 1e9 * (done_time - start_time)
  echo "search_time_ns = $&search_time_ns"
  let residual_i = abs(after_i)
  let residual_q = abs(after_q)
  let residual = residual_i
  if residual_q gt residual_i
    let residual = residual_q
  end
  let trim_residual_mv = 1000 * residual
  let trim_residual_i_mv = 1000 * after_i
  let trim_residual_q_mv = 1000 * after_q
  echo "trim_residual_mv = $&trim_residual_mv"
  echo "trim_residual_i_mv = $&trim_residual_i_mv"
  echo "trim_residual_q_mv = $&trim_residual_q_mv"
  let last = length(v(ci0)) - 1
  let code_i = 0
  let code_q = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let code_i = code_i + weight * (v(ci$bit)[last] gt half)
    let code_q = code_q + weight * (v(cq$bit)[last] gt half)
    let weight = 2 * weight
  end
  let level_i = (code_i + 0.5) * (1 - 2 * (v(ci6)[last] gt half))
  let level_q = (code_q + 0.5) * (1 - 2 * (v(cq6)[last] gt half))
  echo "trim_level_i = $&level_i"
  echo "trim_level_q = $&level_q"
end
* Static power of one trim with its bias
* At the smallest level only the half unit conducts, and it draws from the output pins.
if (full_i gt half_i) & (half_q gt full_q) & (full_i gt 0) & (full_q lt 0)
  let trim_power_mw = 1000 * vdd_level * (scale_current + bias_current + (half_i - half_q) / 1071)
  echo "trim_power_mw = $&trim_power_mw"
end

* Read the comparator thresholds on a uniform time grid
* Each decision is read 8 ns after its strobe, clear of the latch glitch while
* both latch nodes fall together. The ramp falls 0.5 mV a strobe, so the
* threshold is taken half a step above the input at the first strobe read low.
let scale_read_i = v(scale_cmp_i)
let scale_read_q = v(scale_cmp_q)
set read_level = "$&half"
linearize scale_i scale_q scale_read_i scale_read_q
let step = time[1] - time[0]
let strobe = 0
let threshold_i = 1
let threshold_q = 1
while strobe lt 32
  let at_strobe = floor((410e-9 + 20e-9 * strobe) / step + 0.5)
  let at_read = at_strobe + floor(8e-9 / step + 0.5)
  if (threshold_i eq 1) & (scale_read_i[at_read] lt $read_level)
    let threshold_i = scale_i[at_strobe] + 0.25e-3
  end
  if (threshold_q eq 1) & (scale_read_q[at_read] lt $read_level)
    let threshold_q = scale_q[at_strobe] + 0.25e-3
  end
  let strobe = strobe + 1
end
if (threshold_i lt 1) & (threshold_q lt 1)
  let cmp_offset_i_mv = 1000 * threshold_i
  let cmp_offset_q_mv = 1000 * threshold_q
  let cmp_offset_mv = abs(cmp_offset_i_mv)
  if abs(cmp_offset_q_mv) gt cmp_offset_mv
    let cmp_offset_mv = abs(cmp_offset_q_mv)
  end
  echo "cmp_offset_mv = $&cmp_offset_mv"
  echo "cmp_offset_i_mv = $&cmp_offset_i_mv"
  echo "cmp_offset_q_mv = $&cmp_offset_q_mv"
end
.endc
.end
