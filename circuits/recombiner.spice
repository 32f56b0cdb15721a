* I/Q recombiner
.subckt recombiner x0 x1 x2 x3 x4 x5 x6 x7 out_ip out_in out_qp out_qn vbn vdd vss

* weight 1, I: x0 - x4 (21 units)
xi7a out_in x0 si7a vss sg13_lv_nmos w=126u l=0.3u ng=21 as=24.84p ad=24.84p ps=140.3u pd=140.3u   ; 21 units of 6u, weak inversion: low Vgs leaves the tails room at 85 C
xi7b out_ip x4 si7b vss sg13_lv_nmos w=126u l=0.3u ng=21 as=24.84p ad=24.84p ps=140.3u pd=140.3u
xri7 si7a si7b vss rppd w=2u l=4.0u                                                          ; split-source degeneration, Grec 1.6 at tt as with the narrower inputs
xsi7a si7a vbt vss vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   ; 20 tail fingers of 10u/2u, 6.7x the tail reference
xsi7b si7b vbt vss vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* weight 1/sqrt(2), I: x1 - x5 (15 units)
xi5a out_in x1 si5a vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xi5b out_ip x5 si5b vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xri5 si5a si5b vss rppd w=2u l=5.75u                                                          ; 7/5 of the unit degeneration
xsi5a si5a vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u   ; 14 tail fingers, 0.7 of the weight-1 pair
xsi5b si5b vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u

* weight 1/sqrt(2), I: x7 - x3 (15 units)
xi3a out_in x7 si3a vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xi3b out_ip x3 si3b vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xri3 si3a si3b vss rppd w=2u l=5.75u
xsi3a si3a vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u
xsi3b si3b vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u

* weight 1, Q: x6 - x2 (21 units)
xq7a out_qn x6 sq7a vss sg13_lv_nmos w=126u l=0.3u ng=21 as=24.84p ad=24.84p ps=140.3u pd=140.3u
xq7b out_qp x2 sq7b vss sg13_lv_nmos w=126u l=0.3u ng=21 as=24.84p ad=24.84p ps=140.3u pd=140.3u
xrq7 sq7a sq7b vss rppd w=2u l=4.0u
xsq7a sq7a vbt vss vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xsq7b sq7b vbt vss vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* weight 1/sqrt(2), Q: x5 - x1 (15 units)
xq5a out_qn x5 sq5a vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xq5b out_qp x1 sq5b vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xrq5 sq5a sq5b vss rppd w=2u l=5.75u
xsq5a sq5a vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u
xsq5b sq5b vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u

* weight 1/sqrt(2), Q: x7 - x3 (15 units)
xq3a out_qn x7 sq3a vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xq3b out_qp x3 sq3b vss sg13_lv_nmos w=90u l=0.3u ng=15 as=18p ad=18p ps=102u pd=102u
xrq3 sq3a sq3b vss rppd w=2u l=5.75u
xsq3a sq3a vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u
xsq3b sq3b vbt vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u

* bleed reference
xbn pb vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; 2 bias units
xbp pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* tail reference
* A copy of the bleed current in three tail fingers sets vbt. At this low density the
* tails keep 90% of their mirrored current with si at 0.15 V, where x falls with fast
* MOS at 85 C.
xbtp vbt pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; copy of xbp
xbtd vbt vbt vss vss sg13_lv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u    ; three tail fingers

* loads: bleed carries 410 of 660 uA so the rppd sets gain without the full drop
xlip out_ip pb vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xlin out_in pb vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xlqp out_qp pb vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xlqn out_qn pb vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xrip vdd out_ip vss rppd w=2u l=9u                                                           ; 1.2 kohm, output pole above 120 MHz with 1 pF
xrin vdd out_in vss rppd w=2u l=9u
xrqp vdd out_qp vss rppd w=2u l=9u
xrqn vdd out_qn vss rppd w=2u l=9u

* output wiring
cwip out_ip vss 30f
cwin out_in vss 30f
cwqp out_qp vss 30f
cwqn out_qn vss 30f
.ends recombiner
