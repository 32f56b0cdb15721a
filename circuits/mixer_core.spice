* Passive mixer core
.subckt mixer_core rf r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss

* Path 0
* The clock drives the nmos nearest the output, so the window has settled
* below it. The clock pmos is as wide as the nmos so that n rises as fast as
* it falls and the pulse keeps the width of the clock.
xmrn0 n0 clk s0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u   $ fanout 3 into the first inverter
xmwn0 s0 r7 t0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn0 t0 r5 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp0 n0 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp0 n0 r7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   $ only holds n high between pulses
xmvp0 n0 r5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma0n a0 n0 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u   $ taper at fanout 3
xma0p a0 n0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb0n b0 a0 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb0p b0 a0 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd0n g0 b0 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u   $ last stage at fanout 1.5 into the switch gate
xmd0p g0 b0 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u   $ twice the nmos for a rise as fast as the fall
xmsw0 rf g0 bb0 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u   $ Ron 2.8 ohm at tt, 4.4 ohm at slow_hot
xcm0a bb0 vss cap_cmim w=72u l=72u   $ two 72 um plates, 15.6 pF
xcm0b bb0 vss cap_cmim w=72u l=72u
xmcinv0a vdd bb0 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u   $ Cbb inversion part, the four make 24.4 pF at tt
xmcinv0b vdd bb0 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv0c vdd bb0 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv0d vdd bb0 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* Path 1
xmrn1 n1 clkb s1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwn1 s1 r0 t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn1 t1 r6 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp1 n1 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp1 n1 r0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmvp1 n1 r6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma1n a1 n1 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u
xma1p a1 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb1n b1 a1 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb1p b1 a1 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd1n g1 b1 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xmd1p g1 b1 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u
xmsw1 rf g1 bb1 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u
xcm1a bb1 vss cap_cmim w=72u l=72u
xcm1b bb1 vss cap_cmim w=72u l=72u
xmcinv1a vdd bb1 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv1b vdd bb1 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv1c vdd bb1 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv1d vdd bb1 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* Path 2
xmrn2 n2 clk s2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwn2 s2 r1 t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn2 t2 r7 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp2 n2 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp2 n2 r1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmvp2 n2 r7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma2n a2 n2 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u
xma2p a2 n2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb2n b2 a2 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb2p b2 a2 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd2n g2 b2 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xmd2p g2 b2 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u
xmsw2 rf g2 bb2 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u
xcm2a bb2 vss cap_cmim w=72u l=72u
xcm2b bb2 vss cap_cmim w=72u l=72u
xmcinv2a vdd bb2 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv2b vdd bb2 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv2c vdd bb2 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv2d vdd bb2 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* Path 3
xmrn3 n3 clkb s3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwn3 s3 r2 t3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn3 t3 r0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp3 n3 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp3 n3 r2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmvp3 n3 r0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma3n a3 n3 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u
xma3p a3 n3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb3n b3 a3 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb3p b3 a3 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd3n g3 b3 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xmd3p g3 b3 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u
xmsw3 rf g3 bb3 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u
xcm3a bb3 vss cap_cmim w=72u l=72u
xcm3b bb3 vss cap_cmim w=72u l=72u
xmcinv3a vdd bb3 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv3b vdd bb3 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv3c vdd bb3 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv3d vdd bb3 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* Path 4
xmrn4 n4 clk s4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwn4 s4 r3 t4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn4 t4 r1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp4 n4 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp4 n4 r3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmvp4 n4 r1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma4n a4 n4 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u
xma4p a4 n4 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb4n b4 a4 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb4p b4 a4 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd4n g4 b4 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xmd4p g4 b4 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u
xmsw4 rf g4 bb4 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u
xcm4a bb4 vss cap_cmim w=72u l=72u
xcm4b bb4 vss cap_cmim w=72u l=72u
xmcinv4a vdd bb4 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv4b vdd bb4 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv4c vdd bb4 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv4d vdd bb4 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* Path 5
xmrn5 n5 clkb s5 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwn5 s5 r4 t5 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn5 t5 r2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp5 n5 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp5 n5 r4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmvp5 n5 r2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma5n a5 n5 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u
xma5p a5 n5 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb5n b5 a5 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb5p b5 a5 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd5n g5 b5 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xmd5p g5 b5 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u
xmsw5 rf g5 bb5 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u
xcm5a bb5 vss cap_cmim w=72u l=72u
xcm5b bb5 vss cap_cmim w=72u l=72u
xmcinv5a vdd bb5 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv5b vdd bb5 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv5c vdd bb5 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv5d vdd bb5 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* Path 6
xmrn6 n6 clk s6 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwn6 s6 r5 t6 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn6 t6 r3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp6 n6 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp6 n6 r5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmvp6 n6 r3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma6n a6 n6 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u
xma6p a6 n6 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb6n b6 a6 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb6p b6 a6 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd6n g6 b6 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xmd6p g6 b6 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u
xmsw6 rf g6 bb6 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u
xcm6a bb6 vss cap_cmim w=72u l=72u
xcm6b bb6 vss cap_cmim w=72u l=72u
xmcinv6a vdd bb6 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv6b vdd bb6 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv6c vdd bb6 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv6d vdd bb6 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* Path 7
xmrn7 n7 clkb s7 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwn7 s7 r6 t7 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmvn7 t7 r4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrp7 n7 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmwp7 n7 r6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmvp7 n7 r4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xma7n a7 n7 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.025p ad=1.35p ps=15.3u pd=10.2u
xma7p a7 n7 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.75p ad=3p ps=28u pd=22.4u
xmb7n b7 a7 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=4.5p ad=3.75p ps=33.6u pd=28u
xmb7p b7 a7 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=9p ad=8.25p ps=67.2u pd=61.6u
xmd7n g7 b7 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xmd7p g7 b7 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=23.25p ad=22.5p ps=173.6u pd=168u
xmsw7 rf g7 bb7 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=46.5p ad=45p ps=328.6u pd=318u
xcm7a bb7 vss cap_cmim w=72u l=72u
xcm7b bb7 vss cap_cmim w=72u l=72u
xmcinv7a vdd bb7 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv7b vdd bb7 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv7c vdd bb7 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
xmcinv7d vdd bb7 vdd vdd sg13_lv_pmos w=50u l=10u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

.ends mixer_core
