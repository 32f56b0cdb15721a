* Receiver channel
.subckt channel rf lo_p lo_n out_ip out_in out_qp out_qn park
+ ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cmp_clk cmp_i cmp_q vdd vss

* LO path
xphase lo_p lo_n park r0 r1 r2 r3 r4 r5 r6 r7 clk clkb vdd vss phase_gen
xcore rf r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss mixer_core

* baseband paths, Rx from path k-2
xlna0 bb0 x0 fb0 fb6 star park vbn vdd vss bb_lna
xlna1 bb1 x1 fb1 fb7 star park vbn vdd vss bb_lna
xlna2 bb2 x2 fb2 fb0 star park vbn vdd vss bb_lna
xlna3 bb3 x3 fb3 fb1 star park vbn vdd vss bb_lna
xlna4 bb4 x4 fb4 fb2 star park vbn vdd vss bb_lna
xlna5 bb5 x5 fb5 fb3 star park vbn vdd vss bb_lna
xlna6 bb6 x6 fb6 fb4 star park vbn vdd vss bb_lna
xlna7 bb7 x7 fb7 fb5 star park vbn vdd vss bb_lna

* rf hold in park
* Park ties rf to the star node, so rf and the antenna's DC block rest at the
* baseband common mode and receive mode starts without recharging them.
xrfpark rf park star vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 230 ohm in park, 3.9 fF on rf with park low (one-device AC run, tt)

* star hold in receive mode
* Park falling kicks the floating star about 0.19 V below vss through the
* channel charge of the star switches, which then leak into every baseband node
* for the whole receive window. The star therefore sits at vss while park is low.
xparkinvn park_b park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, gate load only
xparkinvp park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarhold star park_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1 kohm against about 0.2 pF of star

* x and fb routing to the recombiner and the neighbours
cwx0 x0 vss 40f
cwx1 x1 vss 40f
cwx2 x2 vss 40f
cwx3 x3 vss 40f
cwx4 x4 vss 40f
cwx5 x5 vss 40f
cwx6 x6 vss 40f
cwx7 x7 vss 40f
cwf0 fb0 vss 30f
cwf1 fb1 vss 30f
cwf2 fb2 vss 30f
cwf3 fb3 vss 30f
cwf4 fb4 vss 30f
cwf5 fb5 vss 30f
cwf6 fb6 vss 30f
cwf7 fb7 vss 30f

* recombiner, trim and bias
xrec x0 x1 x2 x3 x4 x5 x6 x7 out_ip out_in out_qp out_qn vbn vdd vss recombiner
xtrim out_ip out_in out_qp out_qn ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6
+ cmp_clk cmp_i cmp_q vbn vdd vss offset_trim
xbias vbn vdd vss bias
.ends channel
