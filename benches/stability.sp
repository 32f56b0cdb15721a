* LNA ring loop gains in receive and park modes

.include circuits/bias.spice
.include circuits/bb_lna.spice

.param rant=460 parkon=0

* supply, park level and bias
vdd vdd 0 {vdd}
vpark park 0 {parkon*vdd}
xbias vbn vdd 0 bias

* eight paths, Rx of path k fed from fb of path k-2 through a probe
xlna0 bb0 x0 fb0 rx0 star park vbn vdd 0 bb_lna
xlna1 bb1 x1 fb1 rx1 star park vbn vdd 0 bb_lna
xlna2 bb2 x2 fb2 rx2 star park vbn vdd 0 bb_lna
xlna3 bb3 x3 fb3 rx3 star park vbn vdd 0 bb_lna
xlna4 bb4 x4 fb4 rx4 star park vbn vdd 0 bb_lna
xlna5 bb5 x5 fb5 rx5 star park vbn vdd 0 bb_lna
xlna6 bb6 x6 fb6 rx6 star park vbn vdd 0 bb_lna
xlna7 bb7 x7 fb7 rx7 star park vbn vdd 0 bb_lna
vz0 rx0 fb6 dc 0 ac 0
vz1 rx1 fb7 dc 0 ac 0
vz2 rx2 fb0 dc 0 ac 0
vz3 rx3 fb1 dc 0 ac 0
vz4 rx4 fb2 dc 0 ac 0
vz5 rx5 fb3 dc 0 ac 0
vz6 rx6 fb4 dc 0 ac 0
vz7 rx7 fb5 dc 0 ac 0

* rf hold in park and star hold in receive mode, as in the channel
* The extracted rf wire and the antenna behind its DC block load the rf hold.
xrfpark rf park star 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
crf rf 0 0.36p
cblock rf nant 100p
rsrc nant 0 50
xparkinvn park_b park 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xparkinvp park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarhold star park_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank capacitance, antenna through the bank, recombiner load (gates as eight paths drive them, 316 fF on even x and 381 fF on odd x at 5 MHz, tt, and 40 fF of wire)
cbb0 bb0 0 40p
rant0 bb0 ant0 {rant}
cant0 ant0 0 1u
cx0 x0 0 356f
cbb1 bb1 0 40p
rant1 bb1 ant1 {rant}
cant1 ant1 0 1u
cx1 x1 0 421f
cbb2 bb2 0 40p
rant2 bb2 ant2 {rant}
cant2 ant2 0 1u
cx2 x2 0 356f
cbb3 bb3 0 40p
rant3 bb3 ant3 {rant}
cant3 ant3 0 1u
cx3 x3 0 421f
cbb4 bb4 0 40p
rant4 bb4 ant4 {rant}
cant4 ant4 0 1u
cx4 x4 0 356f
cbb5 bb5 0 40p
rant5 bb5 ant5 {rant}
cant5 ant5 0 1u
cx5 x5 0 421f
cbb6 bb6 0 40p
rant6 bb6 ant6 {rant}
cant6 ant6 0 1u
cx6 x6 0 356f
cbb7 bb7 0 40p
rant7 bb7 ant7 {rant}
cant7 ant7 0 1u
cx7 x7 0 421f

* injection sources
* Rf sits inside the cell, so a series source in its branch is applied as the
* equivalent pair of currents, out of fb and into bb, of 1 A times Rf volts
ilva0 fb0 0 dc 0 ac 0
ilvb0 0 bb0 dc 0 ac 0
ili0 0 fb0 dc 0 ac 0
iri0 0 fb6 dc 0 ac 0
ilva1 fb1 0 dc 0 ac 0
ilvb1 0 bb1 dc 0 ac 0
ili1 0 fb1 dc 0 ac 0
iri1 0 fb7 dc 0 ac 0
ilva2 fb2 0 dc 0 ac 0
ilvb2 0 bb2 dc 0 ac 0
ili2 0 fb2 dc 0 ac 0
iri2 0 fb0 dc 0 ac 0
ilva3 fb3 0 dc 0 ac 0
ilvb3 0 bb3 dc 0 ac 0
ili3 0 fb3 dc 0 ac 0
iri3 0 fb1 dc 0 ac 0
ilva4 fb4 0 dc 0 ac 0
ilvb4 0 bb4 dc 0 ac 0
ili4 0 fb4 dc 0 ac 0
iri4 0 fb2 dc 0 ac 0
ilva5 fb5 0 dc 0 ac 0
ilvb5 0 bb5 dc 0 ac 0
ili5 0 fb5 dc 0 ac 0
iri5 0 fb3 dc 0 ac 0
ilva6 fb6 0 dc 0 ac 0
ilvb6 0 bb6 dc 0 ac 0
ili6 0 fb6 dc 0 ac 0
iri6 0 fb4 dc 0 ac 0
ilva7 fb7 0 dc 0 ac 0
ilvb7 0 bb7 dc 0 ac 0
ili7 0 fb7 dc 0 ac 0
iri7 0 fb5 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save fb0 bb0 rx0 i(vz0) fb1 bb1 rx1 i(vz1) fb2 bb2 rx2 i(vz2) fb3 bb3 rx3 i(vz3) fb4 bb4 rx4 i(vz4) fb5 bb5 rx5 i(vz5) fb6 bb6 rx6 i(vz6) fb7 bb7 rx7 i(vz7)

* modes: receive (antenna, park low), park_star (no antenna, park high), park_open (no antenna, park low)
foreach m 0 1 2
  * set the mode
  if $m = 0
    set mode = receive
    alterparam rant=460
    alterparam parkon=0
  end
  if $m = 1
    set mode = park_star
    alterparam rant=1e12
    alterparam parkon=1
  end
  if $m = 2
    set mode = park_open
    alterparam rant=1e12
    alterparam parkon=0
  end
  reset
  op
  set op_plot = $curplot

  foreach k 0 1 2 3 4 5 6 7
    * cut the Rf branch of path k
    setplot $op_plot
    let rf = @n.xlna{$k}.xrf.nr1[r_dc]
    alter ilva$k acmag=1
    alter ilvb$k acmag=1
    ac dec 20 10k 10g
    let tv = -v(fb$k) / (v(fb$k) + {$op_plot}.rf)
    set v_plot = $curplot
    alter ilva$k acmag=0
    alter ilvb$k acmag=0
    alter ili$k acmag=1
    ac dec 20 10k 10g
    * combine the voltage and current injections (Middlebrook)
    let i_load = (v(fb$k) - v(bb$k)) / {$op_plot}.rf
    let ti = -(1 - i_load) / i_load
    let t = ({$v_plot}.tv * ti - 1) / ({$v_plot}.tv + ti + 2)
    let t_re = real(t)
    let t_im = imag(t)
    wrdata loop.{$mode}.rf{$k}.dat t_re t_im
    alter ili$k acmag=0
    destroy $v_plot
    destroy $curplot

    * cut the rx probe of path k
    alter vz$k acmag=1
    ac dec 20 10k 10g
    let tv = -(v(rx$k) - 1) / v(rx$k)
    set v_plot = $curplot
    alter vz$k acmag=0
    alter iri$k acmag=1
    ac dec 20 10k 10g
    * combine the voltage and current injections (Middlebrook)
    let i_load = -i(vz$k)
    let ti = -(1 - i_load) / i_load
    let t = ({$v_plot}.tv * ti - 1) / ({$v_plot}.tv + ti + 2)
    let t_re = real(t)
    let t_im = imag(t)
    wrdata loop.{$mode}.rx{$k}.dat t_re t_im
    alter iri$k acmag=0
    destroy $v_plot
    destroy $curplot
  end
  destroy $op_plot
end
.endc

.end
