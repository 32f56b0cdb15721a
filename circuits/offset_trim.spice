* Output offset trim
.subckt offset_trim out_ip out_in out_qp out_qn ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6
+ cmp_clk cmp_i cmp_q vbn vdd vss

* I sign inverter
xbufi6n ci6_b ci6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, gate load only
xbufi6p ci6_b ci6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* I binary current sources
xsrcih sum_i vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half unit, one finger of the unit pattern
xsrci0 tail_i0 vbn vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ one unit, two fingers, 3.2 mV LSB (trim bench, tt)
xsrci1 tail_i1 vbn vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xsrci2 tail_i2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xsrci3 tail_i3 vbn vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xsrci4 tail_i4 vbn vss vss sg13_lv_nmos w=16u l=2u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xsrci5 tail_i5 vbn vss vss sg13_lv_nmos w=32u l=2u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u $ single device, identical fingers keep the ratio exact

* I bit switches
* An off bit leaves its source in triode at zero current instead of dumping it
* to vdd. Codes move only during the search, where each bit has a whole
* cal_clk cycle to settle before its strobe.
xoni0 sum_i ci0 tail_i0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ onto the sum node while the bit is set
xoni1 sum_i ci1 tail_i1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoni2 sum_i ci2 tail_i2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoni3 sum_i ci3 tail_i3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoni4 sum_i ci4 tail_i4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoni5 sum_i ci5 tail_i5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sized for 120 uA at fast_cold

* I sign steering
xsgnip out_ip ci6 sum_i vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sign high pulls from the P pin, up to 240 uA
xsgnin out_in ci6_b sum_i vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cisum sum_i vss 15f $ wire from the binary array to the sign switches

* I preamplifier
* Every pair of 1 um or longer that carries the output signal uses the kit's RF
* mode (rfmode=1, NQS). The tails keep the plain model, because their gate sits
* on vbn and their current does not follow the signal.
xpreit pre_tail_i vbn vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 fingers, the reference current
xpreip pre_in out_ip pre_tail_i vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u rfmode=1 $ 80 um2 for 0.6 mV pair sigma
xprein pre_ip out_in pre_tail_i vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u rfmode=1 $ matched to the P input
xrpreip vdd pre_in vss rppd w=0.5u l=56u $ 30 kohm, gain 5.4 and 0.9 V output (trim bench, tt)
xrprein vdd pre_ip vss rppd w=0.5u l=56u

* I second gain stage
* A second stage divides the StrongARM offset by the square of the stage gain,
* so the StrongARM can stay small and the first pair sets the offset alone.
xampit amp_tail_i vbn vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 fingers, the reference current
xampip amp_in pre_ip amp_tail_i vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 um2, offset divided by the first gain
xampin amp_ip pre_in amp_tail_i vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrampip vdd amp_in vss rppd w=0.5u l=56u $ 30 kohm, same output level as the first stage
xrampin vdd amp_ip vss rppd w=0.5u l=56u

* Comparator, left out where the codes hold
* Testbenches that hold the codes with cmp_clk low set trim_comparators=0, so
* that the comparators, which then only hold a level, are not evaluated.
.if (trim_comparators == 1)

* I StrongARM comparator
* Every device here keeps the plain model. With the input pair in RF mode the
* offset run stops at the first strobe, and with the latch pairs in RF mode its
* transient operating point fails (timestep too small in both).
xtaili tail_cmp_i cmp_clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fast turn-on, not matched
xinip int_in amp_ip tail_cmp_i vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 um2, offset divided by both stage gains
xinin int_ip amp_in tail_cmp_i vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlatin1 lat_in lat_ip int_in vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um2, regenerates in a few ns
xlatin2 lat_ip lat_in int_ip vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatip1 lat_in lat_ip vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatip2 lat_ip lat_in vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsti1 lat_in cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within 2 ns
xrsti2 lat_ip cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsti3 int_in cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsti4 int_ip cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* I decision latch
* Buffer both latch nodes with identical inverters so that the state of the
* set-reset latch never loads one node more than the other.
xbfinn set_i lat_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small equal load on the latch nodes
xbfinp set_i lat_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbfipn clear_i lat_ip vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbfipp clear_i lat_ip vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsri1a cmp_i clear_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 set-reset latch
xsri1b cmp_i hold_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsri1c sr_i1 clear_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series PMOS, twice the width
xsri1d cmp_i hold_i sr_i1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsri2a hold_i set_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsri2b hold_i cmp_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsri2c sr_i2 set_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsri2d hold_i cmp_i sr_i2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.else
rcmpi cmp_i vss 1meg $ held low, the comparator not simulated
.endif

* Q sign inverter
xbufq6n cq6_b cq6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, gate load only
xbufq6p cq6_b cq6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Q binary current sources
xsrcqh sum_q vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half unit, one finger of the unit pattern
xsrcq0 tail_q0 vbn vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ one unit, two fingers, 3.2 mV LSB (trim bench, tt)
xsrcq1 tail_q1 vbn vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xsrcq2 tail_q2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xsrcq3 tail_q3 vbn vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xsrcq4 tail_q4 vbn vss vss sg13_lv_nmos w=16u l=2u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xsrcq5 tail_q5 vbn vss vss sg13_lv_nmos w=32u l=2u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u $ single device, identical fingers keep the ratio exact

* Q bit switches
xonq0 sum_q cq0 tail_q0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ onto the sum node while the bit is set
xonq1 sum_q cq1 tail_q1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xonq2 sum_q cq2 tail_q2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xonq3 sum_q cq3 tail_q3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xonq4 sum_q cq4 tail_q4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xonq5 sum_q cq5 tail_q5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sized for 120 uA at fast_cold

* Q sign steering
xsgnqp out_qp cq6 sum_q vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sign high pulls from the P pin, up to 240 uA
xsgnqn out_qn cq6_b sum_q vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cqsum sum_q vss 15f $ wire from the binary array to the sign switches

* Q preamplifier
xpreqt pre_tail_q vbn vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 fingers, the reference current
xpreqp pre_qn out_qp pre_tail_q vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u rfmode=1 $ 80 um2 for 0.6 mV pair sigma
xpreqn pre_qp out_qn pre_tail_q vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u rfmode=1 $ matched to the P input
xrpreqp vdd pre_qn vss rppd w=0.5u l=56u $ 30 kohm, gain 5.4 and 0.9 V output (trim bench, tt)
xrpreqn vdd pre_qp vss rppd w=0.5u l=56u

* Q second gain stage
* A second stage divides the StrongARM offset by the square of the stage gain,
* so the StrongARM can stay small and the first pair sets the offset alone.
xampqt amp_tail_q vbn vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 fingers, the reference current
xampqp amp_qn pre_qp amp_tail_q vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 um2, offset divided by the first gain
xampqn amp_qp pre_qn amp_tail_q vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrampqp vdd amp_qn vss rppd w=0.5u l=56u $ 30 kohm, same output level as the first stage
xrampqn vdd amp_qp vss rppd w=0.5u l=56u

* Comparator, left out where the codes hold
.if (trim_comparators == 1)

* Q StrongARM comparator
xtailq tail_cmp_q cmp_clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fast turn-on, not matched
xinqp int_qn amp_qp tail_cmp_q vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 um2, offset divided by both stage gains
xinqn int_qp amp_qn tail_cmp_q vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlatqn1 lat_qn lat_qp int_qn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um2, regenerates in a few ns
xlatqn2 lat_qp lat_qn int_qp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatqp1 lat_qn lat_qp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatqp2 lat_qp lat_qn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrstq1 lat_qn cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within 2 ns
xrstq2 lat_qp cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstq3 int_qn cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstq4 int_qp cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Q decision latch
* Buffer both latch nodes with identical inverters so that the state of the
* set-reset latch never loads one node more than the other.
xbfqnn set_q lat_qn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small equal load on the latch nodes
xbfqnp set_q lat_qn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbfqpn clear_q lat_qp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbfqpp clear_q lat_qp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrq1a cmp_q clear_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 set-reset latch
xsrq1b cmp_q hold_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrq1c sr_q1 clear_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series PMOS, twice the width
xsrq1d cmp_q hold_q sr_q1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrq2a hold_q set_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrq2b hold_q cmp_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrq2c sr_q2 set_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrq2d hold_q cmp_q sr_q2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.else
rcmpq cmp_q vss 1meg $ held low, the comparator not simulated
.endif

* Strobe wiring
cclk cmp_clk vss 20f $ strobe line shared by both comparators
.ends offset_trim
