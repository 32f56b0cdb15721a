* Switch gate conduction with a 4 GHz LO

.include circuits/phase_gen.spice
.include circuits/mixer_core.spice

.param flo=4g
.param alo=0.3

* Supplies, one per block for power
vpg vdd_pg 0 pwl(0 0 200p {vdd})
vmx vdd_mx 0 {vdd}
vpark park 0 0

* LO from two 50 ohm sources, antiphase
vlop elop 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon elon 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop elop lo_p 50
rlon elon lo_n 50

* Phase generator and mixer core
xpg lo_p lo_n park r0 r1 r2 r3 r4 r5 r6 r7 clk clkb vdd_pg 0 phase_gen
xmx rf r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_mx 0 mixer_core

* Start from a supply ramp with the bias nodes charged
* The operating point of the ring with the core attached ends in NaN at
* slow_cold, so the phase generator supply ramps from zero and the ring
* starts by itself. The core supply stays on, because a ramp would kick bb
* through the inversion capacitors. The baseband, rf and LO input nodes start
* at their bias to skip the slow RC settling.
.ic v(bb0)=0.2 v(bb1)=0.2 v(bb2)=0.2 v(bb3)=0.2 v(bb4)=0.2 v(bb5)=0.2 v(bb6)=0.2 v(bb7)=0.2
.ic v(rf)=0.2 v(xpg.ip)={vdd/2} v(xpg.in)={vdd/2} v(xpg.cp)={vdd/2} v(xpg.cn)={vdd/2}

* Hold rf and baseband at 0.2 V, as antenna and LNA inputs do
vcm cm 0 0.2
rrf rf cm 50
rb0 bb0 cm 450
rb1 bb1 cm 450
rb2 bb2 cm 450
rb3 bb3 cm 450
rb4 bb4 cm 450
rb5 bb5 cm 450
rb6 bb6 cm 450
rb7 bb7 cm 450

* Replica switch for the threshold, 50 mV across it
xrep repd repg reps 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrepd repd 0 0.25
vreps reps 0 0.2
vrepg repg 0 0.6

.control
set num_threads=1
let failed = 0

* Threshold of the switch at bb = 0.2 V. Vtn is the gate-source voltage at
* which the replica carries 100 nA times W/L with 50 mV across it.
save i(vrepd)
dc vrepg 0.3 1.1 2m
let ithr = 100n*10/0.13
let ird = -i(vrepd)
let vthg = -1
meas dc vthg when ird=ithr rise=1
if vthg < 0
  echo "error: replica threshold not found"
  let failed = 1
end
let vtn = (vthg - 0.2)*1e3
echo "vtn_mv = $&vtn"
set vthgate = "$&vthg"
set dcfail = "$&failed"
destroy all

* Run seven LO periods and a half and measure the seventh, because the ring
* takes about 5 ns after the supply ramp to settle at the slow corners
save v(xmx.g0) v(xmx.g1) v(xmx.g2) v(xmx.g3) v(xmx.g4) v(xmx.g5) v(xmx.g6) v(xmx.g7)
save i(vmx) v(vdd_mx) v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
tran 2p 7.5n 0 2p

let failed = $dcfail
let vsup = v(vdd_mx)[0]
let vg = $vthgate
let tlo = 1n
let t0 = 6n
let t1 = t0 + tlo
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let cmin = 10
let trmax = 0
let tfmax = 0

* Overdrive integral per path. The integral runs over one whole LO period,
* which holds one pulse of the path, whole or split across its ends.
foreach k 0 1 2 3 4 5 6 7
  let gk = v(xmx.g$k)
  let bk = v(bb$k)
  let ovd = (gk - bk - (vg - 0.2)) * ((gk - bk) gt (vg - 0.2))
  let ci = -1
  meas tran ci integ ovd from=$&t0 to=$&t1
  let bbm = -1
  meas tran bbm avg v(bb$k) from=$&t0 to=$&t1
  let tr10 = -1
  let tr90 = -1
  let tf90 = -1
  let tf10 = -1
  meas tran tr10 when v(xmx.g$k)=$&vlo rise=1 td=$&t0
  meas tran tr90 when v(xmx.g$k)=$&vhi rise=1 td=$&tr10
  meas tran tf90 when v(xmx.g$k)=$&vhi fall=1 td=$&t0
  meas tran tf10 when v(xmx.g$k)=$&vlo fall=1 td=$&tf90
  let tr = tr90 - tr10
  let tf = tf10 - tf90
  if ci <= 0 or tr10 < 0 or tr90 < 0 or tf90 < 0 or tf10 < 0
    echo "error: path $k has no complete gate pulse"
    let failed = 1
  else
    let vov = vsup - bbm - (vg - 0.2)
    let cr = ci/(vov*tlo/8)
    if cr < cmin
      let cmin = cr
    end
    if tr > trmax
      let trmax = tr
    end
    if tf > tfmax
      let tfmax = tf
    end
  end
end

let pavg = 1
meas tran pavg avg i(vmx) from=$&t0 to=$&t1
if pavg >= 0
  echo "error: mixer supply current missing"
  let failed = 1
end
let pmx = -pavg*vsup*1e3
let trp = trmax*1e12
let tfp = tfmax*1e12
if failed = 0
  echo "cond_ratio = $&cmin"
  echo "edge_rise_ps = $&trp"
  echo "edge_fall_ps = $&tfp"
  echo "mixer_power_mw = $&pmx"
else
  echo "error: conduction measurements incomplete"
end
.endc

.end
