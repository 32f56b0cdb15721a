* Phase generator timing at 4 GHz with mixer load

.include circuits/phase_gen.spice
.include circuits/mixer_core.spice

.param flo=4g
.param alo=0.3
.param parked=0

* Supplies, one per block for power
vpg vdd_pg 0 pwl(0 0 200p {vdd})
vmx vdd_mx 0 {vdd}
vpark park 0 {parked*vdd}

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

save v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(clk) v(clkb) i(vpg) v(vdd_pg)
save v(xmx.g0) v(xmx.g1) v(xmx.g2) v(xmx.g3) v(xmx.g4) v(xmx.g5) v(xmx.g6) v(xmx.g7)

foreach tag 4g
  set fin = 4e9
  let failed = $dcfail
  alterparam flo=$fin
  reset
  let tin = 1/$fin
  let tlo = 4*tin
  * Measure after six LO periods, because the ring takes about 5 ns after the
  * supply ramp to settle into its slots at the slow corners.
  let tstop = 9*tlo
  let t0 = 6*tlo
  let tmax = 2e-12
  tran $&tmax $&tstop 0 $&tmax

  let nlast = length(v(vdd_pg)) - 1
  let vsup = v(vdd_pg)[nlast]
  let vh = vsup/2
  let vg = $vthgate
  let smin = 1
  let hmin = 1
  let dmin = 1
  let dmax = -1
  let wmin = 1
  let ovmax = -1
  let tfe = 0

  * Setup and hold at each retiming gate
  * The clock edge that opens the pulse is the rise nearest a quarter period
  * ahead of the window centre, so a rail that arrives after its clock edge
  * reads as a negative setup instead of a slot late.
  foreach k 0 1 2 3 4 5 6 7
    if $k = 0 or $k = 2 or $k = 4 or $k = 6
      set ck = clk
    else
      set ck = clkb
    end
    let ko = ($k + 7) % 8
    let kc = ($k + 5) % 8
    let topen = -1
    let tclose = -1
    let tce = -1
    let tcf = -1
    meas tran topen when v(r$&ko)=vh rise=1 td=$&t0
    meas tran tclose when v(r$&kc)=vh fall=1 td=$&topen
    let tx = (topen + tclose)/2 - tin/4 - tin/2
    if tx < 0
      let tx = 0
    end
    meas tran tce when v($ck)=vh rise=1 td=$&tx
    meas tran tcf when v($ck)=vh fall=1 td=$&tce
    let span = tclose - topen
    if topen < 0 or tclose < 0 or tce < 0 or tcf < 0
      echo "error: path $k window or clock edge missing"
      let failed = 1
    else
      if span < 0.75*tin or span > 1.25*tin
        echo "error: path $k window is not two slots long"
        let failed = 1
      end
      let su = tce - topen
      let ho = tclose - tcf
      let lo = su
      let hi = ho
      if ho < su
        let lo = ho
        let hi = su
      end
      if su < smin
        let smin = su
      end
      if ho < hmin
        let hmin = ho
      end
      if lo < dmin
        let dmin = lo
      end
      if hi > dmax
        let dmax = hi
      end
    end
  end

  * Switch gate pulse width and overlap of neighbours at bb + Vtn
  foreach k 0 1 2 3 4 5 6 7
    let kn = ($k + 1) % 8
    let tr = -1
    let tf = -1
    let trn = -1
    meas tran tr when v(xmx.g$k)=vg rise=1 td=$&t0
    meas tran tf when v(xmx.g$k)=vg fall=1 td=$&tr
    meas tran trn when v(xmx.g$&kn)=vg rise=1 td=$&tr
    if tr < 0 or tf < 0 or trn < 0
      echo "error: gate pulse $k or its neighbour missing"
      let failed = 1
    else
      let wd = tf - tr
      let ov = tf - trn
      let sp = abs(trn - tr - tlo/8)
      if wd < wmin
        let wmin = wd
      end
      if ov > ovmax
        let ovmax = ov
      end
      if sp > tfe
        let tfe = sp
      end
    end
  end

  let pavg = 1
  let t1 = t0 + 2*tlo
  meas tran pavg avg i(vpg) from=$&t0 to=$&t1
  if pavg >= 0
    echo "error: phase_gen supply current missing"
    let failed = 1
  end
  let ppg = -pavg*vsup*1e3

  let sminp = smin*1e12
  let hminp = hmin*1e12
  let dminp = dmin*1e12
  let dmaxp = dmax*1e12
  let wminp = wmin*1e12
  let ovp = ovmax*1e12
  let tfep = tfe*1e12
  if failed = 0
    echo "setup_{$tag}_ps = $&sminp"
    echo "hold_{$tag}_ps = $&hminp"
    echo "d_{$tag}_ps = $&dminp"
    echo "d_{$tag}_max_ps = $&dmaxp"
    echo "width_{$tag}_ps = $&wminp"
    echo "overlap_{$tag}_ps = $&ovp"
    echo "slot_error_{$tag}_ps = $&tfep"
    echo "power_{$tag}_mw = $&ppg"
  else
    echo "error: phase_gen measurements incomplete at $tag"
  end
  destroy all
end

.endc

.end
