* Merged and per-finger views of the drawn core side by side

.include build/extracted/mixer_core_fingers.spice

.param tclk=250p
.param tedge=25p
.param tlatch=40p
.param toff=100p
.param vcm=0.2
.param dbb=0.1125
.param drf=0.1

* Drive of one core, as in the mixer_core testbench: package supply, 50 ohm
* clock buffers, 300 ohm latch outputs a latch delay after their clock edge
* and every bb through 450 ohm
.subckt core_drive r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd
vsup esup 0 {vdd}
rsup esup vdd 0.1
vclk eclk 0 pulse(0 {vdd} {toff-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkb eclkb 0 pulse(0 {vdd} {toff+tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk eclk clk 50
rclkb eclkb clkb 50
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
vbb ebb 0 {vcm+dbb}
rb0 ebb bb0 450
rb1 ebb bb1 450
rb2 ebb bb2 450
rb3 ebb bb3 450
rb4 ebb bb4 450
rb5 ebb bb5 450
rb6 ebb bb6 450
rb7 ebb bb7 450
.ends core_drive

xdm r0m r1m r2m r3m r4m r5m r6m r7m clkm clkbm bbm0 bbm1 bbm2 bbm3 bbm4 bbm5 bbm6 bbm7 vddm core_drive
vrfm erfm 0 {vcm-drf} ac 1
rrfm erfm rfm 50
xmerged rfm r0m r1m r2m r3m r4m r5m r6m r7m clkm clkbm bbm0 bbm1 bbm2 bbm3 bbm4 bbm5 bbm6 bbm7 vddm 0 mixer_core

xdf r0f r1f r2f r3f r4f r5f r6f r7f clkf clkbf bbf0 bbf1 bbf2 bbf3 bbf4 bbf5 bbf6 bbf7 vddf core_drive
vrff erff 0 {vcm-drf} ac 1
rrff erff rff 50
xfingers rff r0f r1f r2f r3f r4f r5f r6f r7f clkf clkbf bbf0 bbf1 bbf2 bbf3 bbf4 bbf5 bbf6 bbf7 vddf 0 mixer_core_fingers

.ic v(rfm)=0.195 v(bbm0)=0.205 v(bbm1)=0.205 v(bbm2)=0.205 v(bbm3)=0.205 v(bbm4)=0.205 v(bbm5)=0.205 v(bbm6)=0.205 v(bbm7)=0.205
.ic v(rff)=0.195 v(bbf0)=0.205 v(bbf1)=0.205 v(bbf2)=0.205 v(bbf3)=0.205 v(bbf4)=0.205 v(bbf5)=0.205 v(bbf6)=0.205 v(bbf7)=0.205

* step control of the channel testbenches
.options method=trap reltol=1e-3 xmu=0.49 klu

.control
set num_threads=1
let failed = 0

* Settle for three periods at the switches, then measure two
save v(rfm) v(rff) v(erfm) v(erff)
save v(bbm0) v(bbm1) v(bbm2) v(bbm3) v(bbm4) v(bbm5) v(bbm6) v(bbm7)
save v(bbf0) v(bbf1) v(bbf2) v(bbf3) v(bbf4) v(bbf5) v(bbf6) v(bbf7)
tran 2p 5.1n 0 10p
let t0 = 3.1n
let t1 = 5.1n

* Take each view's switch resistance as the mixer_core testbench does
foreach view m f
  let vrfm = -1
  meas tran vrfm avg v(rf$view) from=$&t0 to=$&t1
  let verf = -1
  meas tran verf avg v(erf$view) from=$&t0 to=$&t1
  if verf < 0
    echo "error: no average at the rf source of view $view"
    let failed = 1
  end
  let irf = (vrfm - verf)/50
  let vbbsum = 0
  foreach k 0 1 2 3 4 5 6 7
    let vbbk = -1
    meas tran vbbk avg v(bb$view$k) from=$&t0 to=$&t1
    if vbbk < 0
      echo "error: no average on bb$view$k"
      let failed = 1
    end
    let vbbsum = vbbsum + vbbk
  end
  let vbbm = vbbsum/8
  if vrfm < 0.15 or vrfm > 0.25 or vbbm < 0.15 or vbbm > 0.25 or irf <= 0
    echo "error: rf or bb of view $view away from the 0.2 V bias"
    let failed = 1
  end
  let rsw_$view = (vbbm - vrfm)/irf
end
if failed = 0
  let rsw_diff = abs(rsw_m - rsw_f)
  echo "rsw_merged_ohm = $&rsw_m"
  echo "rsw_fingers_ohm = $&rsw_f"
  echo "rsw_view_diff_ohm = $&rsw_diff"
else
  echo "error: switch resistance not compared"
end

* Measure C_rf as the susceptance at the rf pin over 2 pi f at 1 GHz, with
* every switch off (clock and rails low at the operating point) and rf and
* every bb at 0.2 V
alterparam drf=0
alterparam dbb=0
reset
save v(rfm) v(rff) v(erfm) v(erff)
ac lin 1 1g 1g
let ym = (v(erfm) - v(rfm))/50/v(rfm)
let yf = (v(erff) - v(rff))/50/v(rff)
let crf_m = imag(ym)/(2*pi*1e9)
let crf_f = imag(yf)/(2*pi*1e9)
if crf_m > 0 and crf_f > 0
  let crf_m_ff = crf_m*1e15
  let crf_f_ff = crf_f*1e15
  let crf_diff = 100*abs(crf_m - crf_f)/crf_f
  echo "crf_merged_ff = $&crf_m_ff"
  echo "crf_fingers_ff = $&crf_f_ff"
  echo "crf_view_diff_pct = $&crf_diff"
else
  echo "error: rf susceptance not capacitive, C_rf not compared"
end
rusage totcputime
.endc

.end
