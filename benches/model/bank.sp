* Driven bank for the model

.param tclk=250p
.param tedge=25p
.param tlatch=40p
.param toff=100p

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

* rf from 50 ohm, 100 mV under bb, so that a few mV lie across the switches
vrf erf 0 @VRF@
rrf erf rf 50
.ic v(rf)=@VCM@

* bb forced through 1 mohm to the level plus a cos(k pi/4), the pattern of a tone at the LO
vb0 eb0 0 @VB0@
vb1 eb1 0 @VB1@
vb2 eb2 0 @VB2@
vb3 eb3 0 @VB3@
vb4 eb4 0 @VB4@
vb5 eb5 0 @VB5@
vb6 eb6 0 @VB6@
vb7 eb7 0 @VB7@
rb0 eb0 bb0 1m
rb1 eb1 bb1 1m
rb2 eb2 bb2 1m
rb3 eb3 bb3 1m
rb4 eb4 bb4 1m
rb5 eb5 bb5 1m
rb6 eb6 bb6 1m
rb7 eb7 bb7 1m

.control
set num_threads=1

* settle for three periods at the switches, then average two
save i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vrf) v(rf)
save v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
tran 2p 5.1n 0 2p
foreach k 0 1 2 3 4 5 6 7
  let ibb = 1
  meas tran ibb avg i(vb$k) from=3.1n to=5.1n
  let vbb = -1
  meas tran vbb avg v(bb$k) from=3.1n to=5.1n
  if ibb = 1 or vbb = -1
    echo "error: no average on bb$k"
  else
    echo "bank_i$k = $&ibb"
    echo "bank_v$k = $&vbb"
  end
end

* rf average and the current that the switches return into the 50 ohm source
let vrf = -1
meas tran vrf avg v(rf) from=3.1n to=5.1n
let irf = 1
meas tran irf avg i(vrf) from=3.1n to=5.1n
if vrf = -1 or irf = 1
  echo "error: no average on rf"
else
  echo "bank_rf_v = $&vrf"
  echo "bank_rf_i = $&irf"
end
.endc
