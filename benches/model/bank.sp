* Driven bank for the model

* Supplies
* The phase generator ramps from zero so that its ring starts by itself, and the
* core supply stays on, because a ramp would kick bb through the inversion capacitors.
* Hold everything still for 50 ns first. The RF-mode inversion capacitors leave their
* operating point at the first time point and push up to 0.8 mA into bb for about 30 ns.
.param tstill=50n
vpg vdd_pg 0 pwl(0 0 {tstill} 0 {tstill+200p} {vdd})
vmx vdd_mx 0 {vdd}
vpark park 0 0

* 4 GHz LO from two 50 ohm sources, 0.4 V peak per pin as in the channel testbenches
vlop elop 0 dc 0 sin(0 0.4 4g {tstill} 0 0)
vlon elon 0 dc 0 sin(0 0.4 4g {tstill} 0 180)
rlop elop lo_p 50
rlon elon lo_n 50

* Phase generator and mixer core
xpg lo_p lo_n park r0 r1 r2 r3 r4 r5 r6 r7 clk clkb vdd_pg 0 phase_gen
xmx rf r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_mx 0 mixer_core
.ic v(rf)=@VCM@ v(xpg.ip)={vdd/2} v(xpg.in)={vdd/2} v(xpg.cp)={vdd/2} v(xpg.cn)={vdd/2}

* rf from 50 ohm, 100 mV under bb, so that a few mV lie across the switches
vrf erf 0 @VRF@
rrf erf rf 50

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

* The ring takes about 5 ns after the supply ramp to settle at the slow corners,
* so average over two LO periods six ns after the still period. A 20 ps maximum
* step read the bank currents within 0.6 uA of a 2 ps one at tt in a third of the time.
save i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vrf) v(rf) v(vdd_pg)
save v(xmx.g0) v(xmx.g1) v(xmx.g2) v(xmx.g3) v(xmx.g4) v(xmx.g5) v(xmx.g6) v(xmx.g7)
tran 2p 58n 0 20p
let t0 = 56n
let t1 = 58n

* every switch gate must pulse in the window
let vh = v(vdd_pg)[length(v(vdd_pg)) - 1] / 2
foreach k 0 1 2 3 4 5 6 7
  let tr = -1
  meas tran tr when v(xmx.g$k)=vh rise=1 td=$&t0
  if tr < 0 or tr > t1
    echo "error: switch gate g$k does not pulse"
  end
end

foreach k 0 1 2 3 4 5 6 7
  let ibb = 1
  meas tran ibb avg i(vb$k) from=$&t0 to=$&t1
  if ibb = 1
    echo "error: no average current on bb$k"
  else
    echo "bank_i$k = $&ibb"
  end
end

* rf average and the current that the switches return into the 50 ohm source
let vrf = -1
meas tran vrf avg v(rf) from=$&t0 to=$&t1
let irf = 1
meas tran irf avg i(vrf) from=$&t0 to=$&t1
if vrf = -1 or irf = 1
  echo "error: no average on rf"
else
  echo "bank_rf_v = $&vrf"
  echo "bank_rf_i = $&irf"
end
.endc
