* Phase generator timing with mixer load

.include circuits/phase_gen.spice
.include circuits/mixer_core.spice

.param flo=4g
.param alo=0.3

* Supplies, one per block for power
vpg vdd_pg 0 {vdd}
vmx vdd_mx 0 {vdd}
vpark park 0 0

* LO from two 50 ohm sources, antiphase
vlop elop 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon elon 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop elop lo_p 50
rlon elon lo_n 50

* Phase generator and mixer core
xpg lo_p lo_n park w0 w1 w2 w3 w4 w5 w6 w7 clk clkb vdd_pg 0 phase_gen
xmx rf w0 w1 w2 w3 w4 w5 w6 w7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_mx 0 mixer_core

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
destroy all

save v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(clk) v(clkb) i(vpg) v(vdd_pg)
save v(xmx.g0) v(xmx.g1) v(xmx.g2) v(xmx.g3) v(xmx.g4) v(xmx.g5) v(xmx.g6) v(xmx.g7)

foreach tag 4g 3g
  if $tag = 4g
    set fin = 4e9
  else
    set fin = 3e9
  end
  let failed = 0
  alterparam flo=$fin
  reset
  let tin = 1/$fin
  let tlo = 4*tin
  let tstop = 7*tlo
  let t0 = 4*tlo
  let tmax = 2e-12
  tran $&tmax $&tstop 0 $&tmax

  let vsup = v(vdd_pg)[0]
  let vh = vsup/2
  let vg = $vthgate
  if vg < 0
    let failed = 1
  end
  let dmin = 1
  let dmax = -1
  let wmin = 1
  let ovmax = -1
  let tfe = 0

  * Retiming offset, both window edges against the last falling clock edge
  foreach k 0 1 2 3 4 5 6 7
    if $k = 0 or $k = 2 or $k = 4 or $k = 6
      set ck = clk
    else
      set ck = clkb
    end
    let tw = -1
    let tc = -1
    meas tran tw when v(w$k)=vh fall=1 td=$&t0
    let tx = tw - tin + 1e-12
    if tx < 0
      let tx = 0
    end
    meas tran tc when v($ck)=vh fall=1 td=$&tx
    if tw < 0 or tc < 0
      echo "error: window $k fall or its clock edge missing"
      let failed = 1
    else
      let dd = tw - tc
      if dd < dmin
        let dmin = dd
      end
      if dd > dmax
        let dmax = dd
      end
    end
    let tw = -1
    let tc = -1
    meas tran tw when v(w$k)=vh rise=1 td=$&t0
    let tx = tw - tin + 1e-12
    meas tran tc when v($ck)=vh fall=1 td=$&tx
    if tw < 0 or tc < 0
      echo "error: window $k rise or its clock edge missing"
      let failed = 1
    else
      let dd = tw - tc
      if dd < dmin
        let dmin = dd
      end
      if dd > dmax
        let dmax = dd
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

  let pavg = -1
  let t1 = t0 + 2*tlo
  meas tran pavg avg i(vpg) from=$&t0 to=$&t1
  let ppg = -pavg*vsup*1e3

  let dminp = dmin*1e12
  let dmaxp = dmax*1e12
  let wminp = wmin*1e12
  let ovp = ovmax*1e12
  let tfep = tfe*1e12
  if failed = 0
    echo "d_{$tag}_ps = $&dminp"
    echo "d_{$tag}_max_ps = $&dmaxp"
    echo "width_{$tag}_ps = $&wminp"
    echo "overlap_{$tag}_ps = $&ovp"
    echo "slot_error_{$tag}_ps = $&tfep"
    echo "power_{$tag}_mw = $&ppg"
  end
  if failed = 1
    echo "error: phase_gen measurements incomplete at $tag"
  end
  destroy all
end
.endc

.end
