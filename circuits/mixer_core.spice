* Passive mixer core
.subckt mixer_core rf w0 w1 w2 w3 w4 w5 w6 w7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss

* Estimated wire loads
cwrf rf vss 200f  $ rf trunk past eight switches
cwclk clk vss 40f  $ clk spine to four gates
cwclkb clkb vss 40f

* Path 0
* The clock drives the top nmos, so the window has settled below it. The
* clock pmos is as wide as the nmos so that n rises as fast as it falls and
* the pulse keeps the width of the clock.
xmrn0 n0 clk s0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ fanout 3 into the first inverter
xmwn0 s0 w0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp0 n0 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp0 n0 w0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ only holds n high between pulses
xma0n a0 n0 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u   $ taper at fanout 3
xma0p a0 n0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb0n b0 a0 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb0p b0 a0 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd0n g0 b0 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u   $ last stage at fanout 1.5 into the switch gate
xmd0p g0 b0 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u   $ twice the nmos for a rise as fast as the fall
cwg0 g0 vss 25f  $ driver to switch gate
xmsw0 rf g0 bb0 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u   $ Ron 2.8 ohm at tt, 4.4 ohm at slow_hot
xcm0a bb0 vss cap_cmim w=72u l=72u   $ two 72 um plates, 15.6 pF
xcm0b bb0 vss cap_cmim w=72u l=72u
xmcinv0 vdd bb0 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part, 24.4 pF at tt

* Path 1
xmrn1 n1 clkb s1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwn1 s1 w1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp1 n1 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp1 n1 w1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma1n a1 n1 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xma1p a1 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb1n b1 a1 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb1p b1 a1 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd1n g1 b1 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u
xmd1p g1 b1 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u
cwg1 g1 vss 25f
xmsw1 rf g1 bb1 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xcm1a bb1 vss cap_cmim w=72u l=72u
xcm1b bb1 vss cap_cmim w=72u l=72u
xmcinv1 vdd bb1 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part

* Path 2
xmrn2 n2 clk s2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwn2 s2 w2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp2 n2 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp2 n2 w2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma2n a2 n2 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xma2p a2 n2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb2n b2 a2 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb2p b2 a2 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd2n g2 b2 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u
xmd2p g2 b2 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u
cwg2 g2 vss 25f
xmsw2 rf g2 bb2 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xcm2a bb2 vss cap_cmim w=72u l=72u
xcm2b bb2 vss cap_cmim w=72u l=72u
xmcinv2 vdd bb2 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part

* Path 3
xmrn3 n3 clkb s3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwn3 s3 w3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp3 n3 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp3 n3 w3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma3n a3 n3 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xma3p a3 n3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb3n b3 a3 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb3p b3 a3 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd3n g3 b3 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u
xmd3p g3 b3 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u
cwg3 g3 vss 25f
xmsw3 rf g3 bb3 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xcm3a bb3 vss cap_cmim w=72u l=72u
xcm3b bb3 vss cap_cmim w=72u l=72u
xmcinv3 vdd bb3 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part

* Path 4
xmrn4 n4 clk s4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwn4 s4 w4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp4 n4 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp4 n4 w4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma4n a4 n4 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xma4p a4 n4 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb4n b4 a4 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb4p b4 a4 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd4n g4 b4 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u
xmd4p g4 b4 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u
cwg4 g4 vss 25f
xmsw4 rf g4 bb4 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xcm4a bb4 vss cap_cmim w=72u l=72u
xcm4b bb4 vss cap_cmim w=72u l=72u
xmcinv4 vdd bb4 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part

* Path 5
xmrn5 n5 clkb s5 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwn5 s5 w5 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp5 n5 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp5 n5 w5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma5n a5 n5 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xma5p a5 n5 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb5n b5 a5 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb5p b5 a5 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd5n g5 b5 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u
xmd5p g5 b5 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u
cwg5 g5 vss 25f
xmsw5 rf g5 bb5 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xcm5a bb5 vss cap_cmim w=72u l=72u
xcm5b bb5 vss cap_cmim w=72u l=72u
xmcinv5 vdd bb5 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part

* Path 6
xmrn6 n6 clk s6 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwn6 s6 w6 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp6 n6 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp6 n6 w6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma6n a6 n6 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xma6p a6 n6 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb6n b6 a6 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb6p b6 a6 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd6n g6 b6 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u
xmd6p g6 b6 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u
cwg6 g6 vss 25f
xmsw6 rf g6 bb6 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xcm6a bb6 vss cap_cmim w=72u l=72u
xcm6b bb6 vss cap_cmim w=72u l=72u
xmcinv6 vdd bb6 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part

* Path 7
xmrn7 n7 clkb s7 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwn7 s7 w7 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmrp7 n7 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmwp7 n7 w7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma7n a7 n7 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xma7p a7 n7 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmb7n b7 a7 vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xmb7p b7 a7 vdd vdd sg13_lv_pmos w=55u l=0.13u ng=22 as=11.2p ad=10.45p ps=68.96u pd=63.36u
xmd7n g7 b7 vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u
xmd7p g7 b7 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=60 as=29.25p ad=28.5p ps=178.4u pd=172.8u
cwg7 g7 vss 25f
xmsw7 rf g7 bb7 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xcm7a bb7 vss cap_cmim w=72u l=72u
xcm7b bb7 vss cap_cmim w=72u l=72u
xmcinv7 vdd bb7 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part

.ends mixer_core
