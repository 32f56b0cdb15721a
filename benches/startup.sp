* Bias start-up from a supply ramp

.include circuits/bias.spice

* ramped copy, supply from 0 to vdd in 1 us
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
vload_ramp load_ramp 0 pwl(0 0 1u {vdd})
xbias_ramp vbn_ramp vdd_ramp 0 bias

* copy started in its on state
von vdd_on 0 {vdd}
vload_on load_on 0 {vdd}
xbias_on vbn_on vdd_on 0 bias

* vbn consumers, a generous stand-in for the mirror gates of the LNAs, recombiner and trim
xmload_ramp load_ramp vbn_ramp 0 0 sg13_lv_nmos w=600u l=2u ng=30 as=120p ad=114p ps=652u pd=611.4u
xmload_on load_on vbn_on 0 0 sg13_lv_nmos w=600u l=2u ng=30 as=120p ad=114p ps=652u pd=611.4u

.control
set num_threads=1
save vbn_ramp vbn_on i(vramp) i(von)
tran 5n 5u
meas tran i_ramp avg i(vramp) from=4u to=5u
meas tran i_on avg i(von) from=4u to=5u
meas tran vbn_ramp_end find v(vbn_ramp) at=5u
if i_on < 0
  let ratio = i_ramp / i_on
  let ramp_ua = -i_ramp * 1e6
  let on_ua = -i_on * 1e6
  echo "bias_ramp_ua = $&ramp_ua"
  echo "bias_on_ua = $&on_ua"
  echo "bias_ratio = $&ratio"
end
.endc

.end
