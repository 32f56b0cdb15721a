* LO buffer and divider ring
.subckt phase_gen lo_p lo_n park r0 r1 r2 r3 r4 r5 r6 r7 clk clkb vdd vss

* Buffer lo_p
* The bias resistor closes around the first stage only. Around three stages
* the loop relaxed at about 270 MHz at slow_cold and broke up the 4 GHz clock.
* Every stage up to the clocks has the same n to p ratio, so each sits at the
* trip point of the next and the duty cycle holds. The fourth stage of both
* buffers is skewed by ten percent in the same direction, which gives the clocks
* defined levels at the operating point. Opposite skews in the two buffers put
* 118 and 145 ps high phases on ck and ckb at slow_cold, and the short clk
* phase then gave no switch pulse.
xcinp lo_p ip cap_cmim w=16u l=16u   $ 0.38 pF, ten times the input gate
xrbp ip ap vss rppd w=0.5u l=38.5u   $ 20 kohm bias around the first stage
xmipp ip park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ holds the input low in park
xms1pn ap ip vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u   $ self-biased gain stage
xms1pp ap ip vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms2pn bp ap vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ light load keeps the first stage gain at 4 GHz
xms2pp bp ap vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xms3pn cp bp vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xms3pp cp bp vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms4pn dp cp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ skewed the same way in both buffers
xms4pp dp cp vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=9 as=4.65p ad=4.65p ps=28.72u pd=28.72u
xms5pn ckb dp vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u   $ latch clocks and the last stage
xms5pp ckb dp vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u
cwckb ckb vss 15f
xms6pn clk ckb vss vss sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u   $ a third of the pmos, so the slower rise does not shorten the clock high phase
xms6pp clk ckb vdd vdd sg13_lv_pmos w=45u l=0.13u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u

* Buffer lo_n
xcinn lo_n in cap_cmim w=16u l=16u
xrbn in an vss rppd w=0.5u l=38.5u
xmipn in park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1nn an in vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xms1np an in vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms2nn bn an vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xms2np bn an vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xms3nn cn bn vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xms3np cn bn vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms4nn dn cn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xms4np dn cn vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=9 as=4.65p ad=4.65p ps=28.72u pd=28.72u
xms5nn ck dn vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xms5np ck dn vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u
cwck ck vss 15f
xms6nn clkb ck vss vss sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms6np clkb ck vdd vdd sg13_lv_pmos w=45u l=0.13u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u

* Hold ck and ckb in antiphase
xmxk1n ckb ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u   $ a quarter of the clock driver
xmxk1p ckb ck vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u
xmxk2n ck ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmxk2p ck ckb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u

* Divide by four, ring of clocked-inverter latches
* Node qj is the inverse of q(j+3), taken in slot j, so qj rises in slot j and
* stays high for four slots. Nodes qj and q(j+4) form one latch, held by
* cross-coupled keepers. The two halves of a latch share their clock devices:
* only one half pulls down and the other up at a time, so each half sees a
* clock device twice its own width for the same clock load. Latch 0/4 has the
* stronger pull-down on q0 and pull-up on q4, so a state with equal nodes
* resolves within a few LO cycles. With 1.6 um devices the ring stayed in the
* state with every latch's nodes equal at slow_cold when started from all
* nodes low.
* Latch 0/4
xmlp0d q0 q3 u0 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   $ pmos over three times the nmos, since the rise opens each window
xmln0d q0 q3 v0 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ next to the output, light on the previous latch
xmlp4d q4 q7 u0 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln4d q4 q7 v0 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp0c u0 ckb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u   $ shared by both halves, twice the data device
xmln0c v0 ck vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* Latch 1/5
xmlp1d q1 q4 u1 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln1d q1 q4 v1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp5d q5 q0 u1 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln5d q5 q0 v1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp1c u1 ck vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xmln1c v1 ckb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* Latch 2/6
xmlp2d q2 q5 u2 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln2d q2 q5 v2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp6d q6 q1 u2 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln6d q6 q1 v2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp2c u2 ckb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xmln2c v2 ck vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* Latch 3/7
xmlp3d q3 q6 u3 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln3d q3 q6 v3 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp7d q7 q2 u3 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln7d q7 q2 v3 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp3c u3 ck vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xmln3c v3 ckb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* Keepers, a fifth to a third of the stack
xmk4n q4 q0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk4p q4 q0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmk0n q0 q4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ start-up bias
xmk0p q0 q4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk5n q5 q1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk5p q5 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk1n q1 q5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk1p q1 q5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk6n q6 q2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk6p q6 q2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk2n q2 q6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk2p q2 q6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk7n q7 q3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk7p q7 q3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk3n q3 q7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk3p q3 q7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Park stop
* Park holds both clocks high, which leaves every latch transparent and runs the
* ring as an oscillator. Pulling q0 low stops it with latch 0/4 low on both
* sides (rails r0 and r4 high), which the ring leaves within a few LO cycles
* after park falls. Latch 1/5 then has no input high, so q1 is pulled low as
* well to keep it off its metastable point. Both data pmos of latch 1/5 conduct
* then (gates q0 and q4 low) and join q5 to the parked q1 through u1, so q5
* needs more than its keeper: with the keeper alone it sat at 0.64 to 0.84 V,
* and rail r1 rose to 0.31 V with fast MOS at 1.32 V and 85 C.
xmpq0 q0 park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ over twice the q0 keeper pmos
xmpq1 q1 park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpbn parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter, drives one gate
xmpbp parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpq5 q5 parkb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ q5 at 0.78 V or more and r1 under 25 mV at every corner, off while running

* Rail buffers
* The retiming gates and the rail wires of the core are kept off the latch
* nodes, which made the latches too slow to toggle in one slot at the slow
* corners. Rail j is the inverse of latch node j+4, so it keeps the timing of qj
* one light inverter later. The pmos is strong because the rising rail opens a
* window and sets the setup. The weak nmos delays the closing rail, which only
* adds hold.
xmr0n r0 q4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ a tenth of the latch load
xmr0p r0 q4 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmr1n r1 q5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr1p r1 q5 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmr2n r2 q6 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr2p r2 q6 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmr3n r3 q7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr3p r3 q7 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmr4n r4 q0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr4p r4 q0 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmr5n r5 q1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr5p r5 q1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmr6n r6 q2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr6p r6 q2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmr7n r7 q3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr7p r7 q3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

.ends phase_gen
