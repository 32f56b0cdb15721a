* Bias start-up from a supply ramp

* bb_lna runs its MOS capacitor and its long signal devices in RF mode (rfmode=1)
.include circuits/bias.spice
.include circuits/bb_lna.spice

* ramped copy, supply from 0 to vdd in 1 us
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
vload_ramp load_ramp 0 pwl(0 0 1u {vdd})
xbias_ramp vbn_ramp vdd_ramp 0 bias

* copy started in its on state, read at its operating point
von vdd_on 0 {vdd}
vload_on load_on 0 {vdd}
xbias_on vbn_on vdd_on 0 bias

* vbn consumers, a generous stand-in for the mirror gates of the LNAs, recombiner and trim
xmload_ramp load_ramp vbn_ramp 0 0 sg13_lv_nmos w=600u l=2u ng=30 as=120p ad=114p ps=652u pd=611.4u
xmload_on load_on vbn_on 0 0 sg13_lv_nmos w=600u l=2u ng=30 as=120p ad=114p ps=652u pd=611.4u

* one LNA path on each copy, its node loaded as in receive mode
vlna_ramp vdd_lna_ramp 0 pwl(0 0 1u {vdd})
vlna_on vdd_lna_on 0 {vdd}
xlna_ramp bb_ramp x_ramp fb_ramp fb_ramp star_ramp 0 vbn_ramp vdd_lna_ramp 0 bb_lna
xlna_on bb_on x_on fb_on fb_on star_on 0 vbn_on vdd_lna_on 0 bb_lna
cbb_ramp bb_ramp 0 40p
cbb_on bb_on 0 40p
rant_ramp bb_ramp 0 10meg
rant_on bb_on 0 10meg

.control
set num_threads=1
save vbn_ramp vbn_on i(vramp) i(von) i(vlna_ramp) i(vlna_on) x_ramp x_on

* read the on state at its operating point
op
let i_on = i(von)
let ilna_on = i(vlna_on)
set op_plot = $curplot

* ramp with the copy that started on held at 0 V
* RF-mode devices leave their operating point in the first femtoseconds of a transient,
* and the copy started on then lost its time step, so it is read at DC instead.
alter von dc = 0
alter vload_on dc = 0
alter vlna_on dc = 0
tran 5n 5u
let i_ramp = 1
let ilna_ramp = 1
meas tran i_ramp avg i(vramp) from=4u to=5u
meas tran vbn_ramp_end find v(vbn_ramp) at=5u
meas tran ilna_ramp avg i(vlna_ramp) from=4u to=5u
let i_on = {$op_plot}.i_on
let ilna_on = {$op_plot}.ilna_on
if i_on < 0 and i_ramp < 1
  let ratio = i_ramp / i_on
  let ramp_ua = -i_ramp * 1e6
  let on_ua = -i_on * 1e6
  echo "bias_ramp_ua = $&ramp_ua"
  echo "bias_on_ua = $&on_ua"
  echo "bias_ratio = $&ratio"
end
if ilna_on < 0 and ilna_ramp < 1
  let lratio = ilna_ramp / ilna_on
  let lna_ramp_ua = -ilna_ramp * 1e6
  let lna_on_ua = -ilna_on * 1e6
  echo "lna_ramp_ua = $&lna_ramp_ua"
  echo "lna_on_ua = $&lna_on_ua"
  echo "lna_ratio = $&lratio"
end
.endc

.end
