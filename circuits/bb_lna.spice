* Baseband LNA path
.subckt bb_lna bb x fb rx star park vbn vdd vss

* input stage
* 35 fingers of 20u/2u at 0.25 uA/sq hold bb between 0.16 and 0.24 V over the corners
xm1 d1 bb vss vss sg13_lv_nmos w=700u l=2u ng=35 as=136p ad=136p ps=733.6u pd=733.6u rfmode=1
* cascode on the quiet node n keeps the output conductance of xm1 out of the gain
xmc x n d1 vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* load, 4.5 kohm against the constant-gm current sets A0 near 7
xrl x n vss rppd w=1u l=17u
* gate capacitance for the x pole beside the recombiner's gates, in strong inversion at every x level
xmcx vss x vss vss sg13_lv_nmos w=7.2u l=5u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u rfmode=1

* load return node
* RL returns to n, one PMOS Vsg above bb, instead of to vdd. Its DC current is then a small
* Vgs difference, so xm1 runs at the mirrored current and A0 does not follow vdd.
xmpf vss bb n n sg13_lv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* current mirrors from vbn
* one vbn unit
xmb cb vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascode holds the drain of xmb near vbn, so the copy does not follow vdd
xmbc pg n cb vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u rfmode=1
xmpd pg pg vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 4x of xmpd, input stage current
xmpl x pg vdd vdd sg13_lv_pmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
* 10x of xmpd, return follower current
xmpn n pg vdd vdd sg13_lv_pmos w=160u l=4u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
* 1x of xmpd, sink reference
xmps vf pg vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* low-density diode, so the sink stays saturated with fb down at 0.16 V
xmnf vf vf vss vss sg13_lv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* path start-up
* The cascode above takes its gate from n, which only rises once the path carries current, so
* the path has a second state with every current off. This device lifts n while pg sits near vdd
* and is cut off in the running state, where pg lies below n + Vtn.
xmsl vdd pg n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output follower
* output resistance near 200 ohm, well under Rf
xmf vdd x fb vss sg13_lv_nmos w=80u l=0.13u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
* 15x of xmnf
xmfs fb vf vss vss sg13_lv_nmos w=600u l=1u ng=30 as=120p ad=114p ps=652u pd=611.4u
* route of fb to path k+2
cwire fb vss 30f

* feedback
* Rf, 4.2 kohm sets Rin = Rf/(1 + A0) = 490 ohm at tt, above the first 400 ohm to make up for the loss of overlapping pulses
xrf fb bb vss rppd w=2u l=31.9u
* Rx from fb of path k-2, 6.2 kohm, cancels about 1.7 pF on rf (channel and channel_lsb at tt)
xrx rx bb vss rppd w=1u l=23.8u

* park star load
* 430 ohm plus 20 to 30 ohm of switch make the 460 ohm antenna load
xrs bb sm vss rppd w=4u l=6.4u
xms sm park star vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
.ends bb_lna
