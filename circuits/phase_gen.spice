* LO buffer and divider ring
.subckt phase_gen lo_p lo_n park r0 r1 r2 r3 r4 r5 r6 r7 clk clkb vdd vss

* Buffer lo_p
* The bias resistor closes around the first stage only. Around three stages
* the loop relaxed at about 270 MHz at slow_cold and broke up the 4 GHz clock.
* Every stage up to the clocks has the same n to p ratio, so each sits at the
* trip point of the next and the duty cycle holds. The fourth stage is skewed
* by ten percent to give the clocks defined levels at the operating point.
xcinp lo_p ip cap_cmim w=16u l=16u   $ 0.38 pF, ten times the input gate
xrbp ip ap vss rppd w=0.5u l=38.5u   $ 20 kohm bias around the first stage
xmipp ip park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ holds the input low in park
xms1pn ap ip vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u   $ self-biased gain stage
xms1pp ap ip vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms2pn bp ap vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ light load keeps the first stage gain at 4 GHz
xms2pp bp ap vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xms3pn cp bp vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xms3pp cp bp vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms4pn dp cp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ skewed for a defined operating point
xms4pp dp cp vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=9 as=4.65p ad=4.65p ps=28.72u pd=28.72u
xms5pn ckb dp vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u   $ latch clocks and the last stage
xms5pp ckb dp vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u
cwckb ckb vss 15f
xms6pn clk ckb vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   $ drives the clock spine into the gates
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
xms4nn dn cn vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xms4np dn cn vdd vdd sg13_lv_pmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xms5nn ck dn vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xms5np ck dn vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u
cwck ck vss 15f
xms6nn clkb ck vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xms6np clkb ck vdd vdd sg13_lv_pmos w=45u l=0.13u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u

* Hold ck and ckb in antiphase
xmxk1n ckb ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u   $ a quarter of the clock driver
xmxk1p ckb ck vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u
xmxk2n ck ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmxk2p ck ckb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u

* Divide by four, ring of clocked-inverter latches
* Rail j is the inverse of rail j+3, taken in slot j, so rail j rises in slot j
* and stays high for four slots. Rails j and j+4 form one latch, held by
* cross-coupled keepers. Latch 0/4 has the stronger pull-down on r0 and pull-up
* on r4, so a state with equal rails resolves within a few LO cycles.
xmlp0d u0 r3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   $ pmos twice the nmos for the slower pull-up
xmlp0c r0 ckb u0 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   $ clock next to the rail
xmln0c r0 ck v0 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln0d v0 r3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp1d u1 r4 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmlp1c r1 ck u1 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln1c r1 ckb v1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln1d v1 r4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp2d u2 r5 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmlp2c r2 ckb u2 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln2c r2 ck v2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln2d v2 r5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp3d u3 r6 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmlp3c r3 ck u3 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln3c r3 ckb v3 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln3d v3 r6 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp4d u4 r7 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmlp4c r4 ckb u4 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln4c r4 ck v4 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln4d v4 r7 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp5d u5 r0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmlp5c r5 ck u5 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln5c r5 ckb v5 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln5d v5 r0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp6d u6 r1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmlp6c r6 ckb u6 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln6c r6 ck v6 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln6d v6 r1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmlp7d u7 r2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmlp7c r7 ck u7 vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmln7c r7 ckb v7 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmln7d v7 r2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmk4n r4 r0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ a fifth to a third of the stack
xmk4p r4 r0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmk0n r0 r4 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ start-up bias
xmk0p r0 r4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk5n r5 r1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk5p r5 r1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk1n r1 r5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk1p r1 r5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk6n r6 r2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk6p r6 r2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk2n r2 r6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk2p r2 r6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk7n r7 r3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk7p r7 r3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk3n r3 r7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmk3p r3 r7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends phase_gen
