* Constant-gm bias
.subckt bias vbn vdd vss

* core
* weak inversion, so gm x Rb holds near ln(K) over the corners
xmn1 n1 n1 vss vss sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
* K = 4
xmn2 c2 n1 s2 vss sg13_lv_nmos w=400u l=2u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
* cascode holds the drain of xmn2 fixed, whose output conductance otherwise moves the current with vdd
xmnc n2 vbn c2 vss sg13_lv_nmos w=100u l=1u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
* 2.5 kohm, 19 uA at tt
xrb s2 vss vss rppd w=1u l=9.4u
* long L keeps the 1:1 ratio with unequal drain voltages
xmp1 n2 n2 vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmp2 n1 n2 vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* start-up
* weak pull-up, under 1 uA at fast_cold
xmpu su vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wide enough to hold su low at the running n1 of every corner
xmnd su n1 vss vss sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
* pulls the PMOS gates down while the core is off, then sits with su near 0 V
xmsu n2 su vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vbn output
* copy of xmp1
xmp3 vbn n2 vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* vbn unit, 4u/2u at the core current, moderate inversion for the mirrors
xmn3 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* route of vbn to eight paths, the recombiner and the trim DACs
cwire vbn vss 150f
.ends bias
