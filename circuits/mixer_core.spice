* Passive mixer core
.subckt mixer_core rf r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss

* Path 0
* The clock drives the nmos next to the output, so both rail devices are on and
* their nodes discharged before the clock edge that opens the pulse. The rail
* pmos only hold n high between pulses, to keep the rail load low.
xmnc0 n0 clk m0 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ clock, next to the output
xmno0 m0 r7 e0 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ rail that opens the window, as wide as the clock device so n falls in time at the slow corners
xmnx0 e0 r5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ rail that closes it
xmpc0 n0 clk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u   $ ends the pulse alone
xmpo0 n0 r7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx0 n0 r5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma0n a0 n0 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   $ beside the nand, drives the pulse line, since smaller stages lost the pulse at the slow corners
xma0p a0 n0 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb0n b0 a0 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb0p b0 a0 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd0n g0 b0 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u   $ last stage near fanout 1 for 25 ps edges
xmd0p g0 b0 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u   $ about twice the nmos for equal edges
xmsw0 rf g0 bb0 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u   $ Ron about 3.4 ohm at tt, 5.3 ohm at slow_hot
xcm0a bb0 vss cap_cmim w=72u l=72u   $ two 72 um plates, 15.6 pF
xcm0b bb0 vss cap_cmim w=72u l=72u
xmcinv0 vdd bb0 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ Cbb inversion part, 24.4 pF at tt

* Path 1
xmnc1 n1 clkb m1 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmno1 m1 r0 e1 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmnx1 e1 r6 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmpc1 n1 clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpo1 n1 r0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx1 n1 r6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma1n a1 n1 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xma1p a1 n1 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb1n b1 a1 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb1p b1 a1 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd1n g1 b1 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u
xmd1p g1 b1 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u
xmsw1 rf g1 bb1 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xcm1a bb1 vss cap_cmim w=72u l=72u
xcm1b bb1 vss cap_cmim w=72u l=72u
xmcinv1 vdd bb1 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* Path 2
xmnc2 n2 clk m2 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmno2 m2 r1 e2 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmnx2 e2 r7 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmpc2 n2 clk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpo2 n2 r1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx2 n2 r7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma2n a2 n2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xma2p a2 n2 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb2n b2 a2 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb2p b2 a2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd2n g2 b2 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u
xmd2p g2 b2 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u
xmsw2 rf g2 bb2 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xcm2a bb2 vss cap_cmim w=72u l=72u
xcm2b bb2 vss cap_cmim w=72u l=72u
xmcinv2 vdd bb2 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* Path 3
xmnc3 n3 clkb m3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmno3 m3 r2 e3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmnx3 e3 r0 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmpc3 n3 clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpo3 n3 r2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx3 n3 r0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma3n a3 n3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xma3p a3 n3 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb3n b3 a3 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb3p b3 a3 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd3n g3 b3 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u
xmd3p g3 b3 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u
xmsw3 rf g3 bb3 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xcm3a bb3 vss cap_cmim w=72u l=72u
xcm3b bb3 vss cap_cmim w=72u l=72u
xmcinv3 vdd bb3 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* Path 4
xmnc4 n4 clk m4 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmno4 m4 r3 e4 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmnx4 e4 r1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmpc4 n4 clk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpo4 n4 r3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx4 n4 r1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma4n a4 n4 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xma4p a4 n4 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb4n b4 a4 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb4p b4 a4 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd4n g4 b4 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u
xmd4p g4 b4 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u
xmsw4 rf g4 bb4 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xcm4a bb4 vss cap_cmim w=72u l=72u
xcm4b bb4 vss cap_cmim w=72u l=72u
xmcinv4 vdd bb4 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* Path 5
xmnc5 n5 clkb m5 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmno5 m5 r4 e5 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmnx5 e5 r2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmpc5 n5 clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpo5 n5 r4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx5 n5 r2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma5n a5 n5 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xma5p a5 n5 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb5n b5 a5 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb5p b5 a5 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd5n g5 b5 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u
xmd5p g5 b5 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u
xmsw5 rf g5 bb5 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xcm5a bb5 vss cap_cmim w=72u l=72u
xcm5b bb5 vss cap_cmim w=72u l=72u
xmcinv5 vdd bb5 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* Path 6
xmnc6 n6 clk m6 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmno6 m6 r5 e6 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmnx6 e6 r3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmpc6 n6 clk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpo6 n6 r5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx6 n6 r3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma6n a6 n6 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xma6p a6 n6 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb6n b6 a6 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb6p b6 a6 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd6n g6 b6 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u
xmd6p g6 b6 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u
xmsw6 rf g6 bb6 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xcm6a bb6 vss cap_cmim w=72u l=72u
xcm6b bb6 vss cap_cmim w=72u l=72u
xmcinv6 vdd bb6 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* Path 7
xmnc7 n7 clkb m7 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmno7 m7 r6 e7 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmnx7 e7 r4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmpc7 n7 clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpo7 n7 r6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx7 n7 r4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma7n a7 n7 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xma7p a7 n7 vdd vdd sg13_lv_pmos w=47.5u l=0.13u ng=19 as=9.4p ad=9.4p ps=57.52u pd=57.52u
xmb7n b7 a7 vss vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmb7p b7 a7 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmd7n g7 b7 vss vss sg13_lv_nmos w=90u l=0.13u ng=36 as=17.85p ad=17.1p ps=109.28u pd=103.68u
xmd7p g7 b7 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=88 as=42.55p ad=41.8p ps=259.04u pd=253.44u
xmsw7 rf g7 bb7 vss sg13_lv_nmos w=250u l=0.13u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xcm7a bb7 vss cap_cmim w=72u l=72u
xcm7b bb7 vss cap_cmim w=72u l=72u
xmcinv7 vdd bb7 vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

.ends mixer_core
