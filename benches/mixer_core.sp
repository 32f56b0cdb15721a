* Mixer core switch resistance with a 4 GHz LO

.include circuits/mixer_core.spice

.param tclk=250p
.param tedge=25p
.param tlatch=40p
.param toff=100p
.param vcm=0.2
.param dbb=0.1125
.param drf=0.1

* Feed the supply through the package
vsup esup 0 {vdd}
rsup esup vdd 0.1

* Drive the clocks from 50 ohm buffers
vclk eclk 0 pulse(0 {vdd} {toff-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkb eclkb 0 pulse(0 {vdd} {toff+tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk eclk clk 50
rclkb eclkb clkb 50

* Drive the rails from 300 ohm latch outputs, a latch delay after their clock edge
vr0 er0 0 pulse(0 {vdd} {toff+tlatch+0*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
vr1 er1 0 pulse(0 {vdd} {toff+tlatch+1*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
vr2 er2 0 pulse(0 {vdd} {toff+tlatch+2*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
vr3 er3 0 pulse(0 {vdd} {toff+tlatch+3*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
vr4 er4 0 pulse(0 {vdd} {toff+tlatch+4*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
vr5 er5 0 pulse(0 {vdd} {toff+tlatch+5*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
vr6 er6 0 pulse(0 {vdd} {toff+tlatch+6*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
vr7 er7 0 pulse(0 {vdd} {toff+tlatch+7*tclk/2-15p} 30p 30p {2*tclk-30p} {4*tclk})
rr0 er0 r0 300
rr1 er1 r1 300
rr2 er2 r2 300
rr3 er3 r3 300
rr4 er4 r4 300
rr5 er5 r5 300
rr6 er6 r6 300
rr7 er7 r7 300

xmx rf r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd 0 mixer_core

* Bias rf and bb at 0.2 V. The sources are offset in opposite directions,
* so that about 10 mV lies across the switches while every node stays within
* 10 mV of 0.2 V.
vrf erf 0 {vcm-drf}
rrf erf rf 50
vbb ebb 0 {vcm+dbb}
rb0 ebb bb0 450
rb1 ebb bb1 450
rb2 ebb bb2 450
rb3 ebb bb3 450
rb4 ebb bb4 450
rb5 ebb bb5 450
rb6 ebb bb6 450
rb7 ebb bb7 450
.ic v(rf)=0.195 v(bb0)=0.205 v(bb1)=0.205 v(bb2)=0.205 v(bb3)=0.205 v(bb4)=0.205 v(bb5)=0.205 v(bb6)=0.205 v(bb7)=0.205

.control
set num_threads=1
let failed = 0

* Settle for three periods at the switches, then measure two
save v(rf) i(vrf) v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
tran 2p 5.1n 0 2p
let t0 = 3.1n
let t1 = 5.1n

let vrfm = -1
meas tran vrfm avg v(rf) from=$&t0 to=$&t1
let irf = 0
meas tran irf avg i(vrf) from=$&t0 to=$&t1
let vbbsum = 0
foreach k 0 1 2 3 4 5 6 7
  let vbbk = -1
  meas tran vbbk avg v(bb$k) from=$&t0 to=$&t1
  if vbbk < 0
    echo "error: no average on bb$k"
    let failed = 1
  end
  let vbbsum = vbbsum + vbbk
end
let vbbm = vbbsum/8

* Take the switch current from the 50 ohm source
if vrfm < 0 or irf <= 0
  echo "error: rf average or current missing"
  let failed = 1
end
let rsw = (vbbm - vrfm)/irf
let vrfmv = vrfm*1e3
let vbbmv = vbbm*1e3
echo "rf_mv = $&vrfmv"
echo "bb_mv = $&vbbmv"

* Keep an off-bias figure under another name, since the switches then hardly conduct
if vrfm < 0.15 or vrfm > 0.25 or vbbm < 0.15 or vbbm > 0.25
  echo "error: rf or bb away from the 0.2 V bias"
  if failed = 0
    echo "rsw_off_bias_ohm = $&rsw"
  end
  let failed = 1
end
if failed = 0
  echo "rsw_ohm = $&rsw"
else
  echo "error: switch resistance not measured"
end
.endc

.end
