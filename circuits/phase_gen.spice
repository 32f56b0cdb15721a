* LO divider and windows
.subckt phase_gen lo_p lo_n park w0 w1 w2 w3 w4 w5 w6 w7 clk clkb vdd vss

* Buffer lo_p
* The bias resistor closes around three stages, so the mean of cp, a square
* wave, sets the duty cycle. The fourth stage is skewed by ten percent, which
* puts ck low and ckb high at the operating point, and the ring then has a
* solution the simulator can find.
xcinp lo_p ip cap_cmim w=16u l=16u   $ 0.38 pF, ten times the input gate
xrbp ip cp vss rppd w=0.5u l=38.5u   $ 20 kohm bias around three stages
xmipp ip park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ holds the input low in park
xms1pn ap ip vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u   $ self-biased gain stage
xms1pp ap ip vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms2pn bp ap vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ light load keeps the first stage gain at 4 GHz
xms2pp bp ap vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xms3pn cp bp vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u   $ fanout 1.5 from here to ck
xms3pp cp bp vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms4pn dp cp vss vss sg13_lv_nmos w=9.9u l=0.13u ng=4 as=2.6235p ad=1.881p ps=16.97u pd=11.42u   $ skewed for a defined operating point
xms4pp dp cp vdd vdd sg13_lv_pmos w=22u l=0.13u ng=9 as=4.5467p ad=4.5467p ps=28.1644u pd=28.1644u
xms5pn ep dp vss vss sg13_lv_nmos w=13u l=0.13u ng=6 as=3.12p ad=2.47p ps=20.2133u pd=15.28u
xms5pp ep dp vdd vdd sg13_lv_pmos w=33u l=0.13u ng=14 as=6.9771p ad=6.27p ps=43.6343u pd=38.32u
xms6pn ck ep vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   $ drives 60 um of latch clock gates
xms6pp ck ep vdd vdd sg13_lv_pmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
cwck ck vss 20f

* Buffer lo_n
xcinn lo_n in cap_cmim w=16u l=16u
xrbn in cn vss rppd w=0.5u l=38.5u
xmipn in park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1nn an in vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xms1np an in vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms2nn bn an vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xms2np bn an vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xms3nn cn bn vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xms3np cn bn vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xms4nn dn cn vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xms4np dn cn vdd vdd sg13_lv_pmos w=24.2u l=0.13u ng=10 as=5.324p ad=4.598p ps=33.44u pd=28u
xms5nn en dn vss vss sg13_lv_nmos w=13u l=0.13u ng=6 as=3.12p ad=2.47p ps=20.2133u pd=15.28u
xms5np en dn vdd vdd sg13_lv_pmos w=33u l=0.13u ng=14 as=6.9771p ad=6.27p ps=43.6343u pd=38.32u
xms6nn ckb en vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xms6np ckb en vdd vdd sg13_lv_pmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
cwckb ckb vss 20f

* Hold ck and ckb in antiphase
xmxk1n ckb ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u   $ a quarter of the clock driver
xmxk1p ckb ck vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u
xmxk2n ck ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmxk2p ck ckb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u

* Divide by four, ring of clocked-inverter latches
* The keepers tie the two rails of each latch together. Latch a has the
* stronger pull-down on qa and pull-up on qab, so a state with equal rails
* resolves within a few LO cycles and the ring starts by itself.
xmlqapd uqa qdb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ pmos twice the nmos for the slower pull-up
xmlqapc qa ckb uqa vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqanc qa ck vqa vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  
xmlqand vqa qdb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqabpd uqab qd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqabpc qab ckb uqab vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqabnc qab ck vqab vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqabnd vqab qd vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmkqa1n qab qa vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ weak, about a sixth of the stack
xmkqa1p qab qa vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmkqa2n qa qab vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ start-up bias
xmkqa2p qa qab vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmlqbpd uqb qa vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqbpc qb ck uqb vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqbnc qb ckb vqb vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqbnd vqb qa vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqbbpd uqbb qab vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqbbpc qbb ck uqbb vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqbbnc qbb ckb vqbb vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqbbnd vqbb qab vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmkqb1n qbb qb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqb1p qbb qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqb2n qb qbb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqb2p qb qbb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmlqcpd uqc qb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqcpc qc ckb uqc vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqcnc qc ck vqc vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqcnd vqc qb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqcbpd uqcb qbb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqcbpc qcb ckb uqcb vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqcbnc qcb ck vqcb vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqcbnd vqcb qbb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmkqc1n qcb qc vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqc1p qcb qc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqc2n qc qcb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqc2p qc qcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmlqdpd uqd qc vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqdpc qd ck uqd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqdnc qd ckb vqd vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqdnd vqd qc vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqdbpd uqdb qcb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqdbpc qdb ck uqdb vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmlqdbnc qdb ckb vqdb vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmlqdbnd vqdb qcb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmkqd1n qdb qd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqd1p qdb qd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqd2n qd qdb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmkqd2p qd qdb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Form the windows, forced low by park
* Each window is a nand of two rails and an inverter, so neither edge passes a
* pmos stack and the rise and fall delays stay close.
xmhdr vw park vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u   $ shared park header for all window inverters
xmw0na m0 qdb e0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ two inputs load each rail with 8 um
xmw0nb e0 qbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw0pa m0 qdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw0pb m0 qbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw0n w0 m0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ fanout 2.5 into the retiming gate
xmw0p w0 m0 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw0k w0 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww0 w0 vss 15f   $ window line to its gate
xmw1na m1 qab e1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw1nb e1 qc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw1pa m1 qab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw1pb m1 qc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw1n w1 m1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw1p w1 m1 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw1k w1 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww1 w1 vss 15f
xmw2na m2 qb e2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw2nb e2 qdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw2pa m2 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw2pb m2 qdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw2n w2 m2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw2p w2 m2 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw2k w2 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww2 w2 vss 15f
xmw3na m3 qcb e3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw3nb e3 qab vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw3pa m3 qcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw3pb m3 qab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw3n w3 m3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw3p w3 m3 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw3k w3 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww3 w3 vss 15f
xmw4na m4 qd e4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw4nb e4 qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw4pa m4 qd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw4pb m4 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw4n w4 m4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw4p w4 m4 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw4k w4 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww4 w4 vss 15f
xmw5na m5 qa e5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw5nb e5 qcb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw5pa m5 qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw5pb m5 qcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw5n w5 m5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw5p w5 m5 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw5k w5 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww5 w5 vss 15f
xmw6na m6 qbb e6 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw6nb e6 qd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw6pa m6 qbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw6pb m6 qd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw6n w6 m6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw6p w6 m6 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw6k w6 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww6 w6 vss 15f
xmw7na m7 qc e7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw7nb e7 qa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw7pa m7 qc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw7pb m7 qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw7n w7 m7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw7p w7 m7 vw vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmw7k w7 park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cww7 w7 vss 15f

* Derive the retiming clocks from a replica path
* The replica is a ring latch and a window gate at twice the width, clocked
* from the third buffer stage. It toggles every half period, so it carries only
* part of the ring's rail and window loads to settle in time. The two clock
* buffers and the ring's last two buffer stages nearly cancel, which leaves d
* at about one stage delay.
xmrrpd ur vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   $ ring latch at twice the width
xmrrpc hr cp ur vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmrrnc hr cp vr vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmrrnd vr vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmrrln vss hr vss vss sg13_lv_nmos w=4.7u l=0.13u ng=2 as=1.598p ad=0.893p ps=10.76u pd=5.46u   $ dummy gates for part of the rail load
xmrrlp vdd hr vdd vdd sg13_lv_pmos w=7.7u l=0.13u ng=4 as=2.0405p ad=1.463p ps=13.67u pd=9.22u
xmrrna mr hr er vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ window nand, other input held on
xmrrnb er vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrrpa mr hr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrrn yr mr vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrrp yr mr vw vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
cwyr yr vss 10f   $ part of a window line
xmrrb0n z0r yr vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u   $ fanout 2.5
xmrrb0p z0r yr vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6 as=3.36p ad=2.66p ps=21.5467u pd=16.28u
xmrrb1n clk z0r vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u   $ drives the clk spine and four gates
xmrrb1p clk z0r vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
xmrspd us vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmrspc hs cn us vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmrsnc hs cn vs vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmrsnd vs vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmrsln vss hs vss vss sg13_lv_nmos w=4.7u l=0.13u ng=2 as=1.598p ad=0.893p ps=10.76u pd=5.46u
xmrslp vdd hs vdd vdd sg13_lv_pmos w=7.7u l=0.13u ng=4 as=2.0405p ad=1.463p ps=13.67u pd=9.22u
xmrsna ms hs es vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrsnb es vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrspa ms hs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrsn ys ms vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrsp ys ms vw vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
cwys ys vss 10f
xmrsb0n z0s ys vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xmrsb0p z0s ys vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6 as=3.36p ad=2.66p ps=21.5467u pd=16.28u
xmrsb1n clkb z0s vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xmrsb1p clkb z0s vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u

.ends phase_gen
