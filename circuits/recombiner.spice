* I/Q recombiner
.subckt recombiner x0 x1 x2 x3 x4 x5 x6 x7 out_ip out_in out_qp out_qn vbn vdd vss

* weight 1, I: x0 - x4 (7 units)
xi7a out_in x0 si7a vss sg13_lv_nmos w=42u l=0.3u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u   ; 7 x 6u units, L for matching
xi7b out_ip x4 si7b vss sg13_lv_nmos w=42u l=0.3u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u
xri7 si7a si7b vss rppd w=2u l=3.6u                                                          ; split-source degeneration, Grec 1.6
xsi7a si7a vbn vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u   ; 15 bias units of 4u/2u, 285 uA at tt
xsi7b si7b vbn vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* weight 1/sqrt(2), I: x1 - x5 (5 units)
xi5a out_in x1 si5a vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xi5b out_ip x5 si5b vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xri5 si5a si5b vss rppd w=2u l=5.2u                                                          ; 7/5 of the unit degeneration
xsi5a si5a vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u   ; 10.5 bias units, 200 uA, 5/7 of the weight-1 pair
xsi5b si5b vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u

* weight 1/sqrt(2), I: x7 - x3 (5 units)
xi3a out_in x7 si3a vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xi3b out_ip x3 si3b vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xri3 si3a si3b vss rppd w=2u l=5.2u
xsi3a si3a vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u
xsi3b si3b vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u

* weight 1, Q: x6 - x2 (7 units)
xq7a out_qn x6 sq7a vss sg13_lv_nmos w=42u l=0.3u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u
xq7b out_qp x2 sq7b vss sg13_lv_nmos w=42u l=0.3u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u
xrq7 sq7a sq7b vss rppd w=2u l=3.6u
xsq7a sq7a vbn vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xsq7b sq7b vbn vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* weight 1/sqrt(2), Q: x5 - x1 (5 units)
xq5a out_qn x5 sq5a vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xq5b out_qp x1 sq5b vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xrq5 sq5a sq5b vss rppd w=2u l=5.2u
xsq5a sq5a vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u
xsq5b sq5b vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u

* weight 1/sqrt(2), Q: x7 - x3 (5 units)
xq3a out_qn x7 sq3a vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xq3b out_qp x3 sq3b vss sg13_lv_nmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xrq3 sq3a sq3b vss rppd w=2u l=5.2u
xsq3a sq3a vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u
xsq3b sq3b vbn vss vss sg13_lv_nmos w=42u l=2u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u

* bleed reference
xbn pb vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; 2 bias units, 38 uA
xbp pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* loads: bleed carries 400 of 680 uA so the rppd sets gain without the full drop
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
