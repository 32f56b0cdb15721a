* LO divider and windows
.subckt phase_gen lo_p lo_n park w0 w1 w2 w3 w4 w5 w6 w7 clk clkb vdd vss

* LO input buffers
* Every device wider than 2.5 um is split into fingers. A single wide finger
* adds enough gate resistance to halve the swing at 4 GHz.
xcinp lo_p ip cap_cmim w=16u l=16u   $ 0.38 pF, about ten times the buffer input
xrbp ip ap vss rppd w=0.5u l=38.5u   $ 20 kohm self-bias, high-pass near 20 MHz
xmipp ip park vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ holds the input low, so ck and ckb stay low
xmiap ap ip vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u   $ gain stage at its own trip point
xmiapp ap ip vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmibp bp ap vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmibpp bp ap vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmicp cp bp vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u   $ taper at fanout 1.5 to 2
xmicpp cp bp vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
xmidp dp cp vss vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u
xmidpp dp cp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xmiep ep dp vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmiepp ep dp vdd vdd sg13_lv_pmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmckp ck ep vss vss sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u   $ drives 128 um of latch clock gates
xmckpp ck ep vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u
cwck ck vss 20f   $ clock spine over the latches

xcinn lo_n in cap_cmim w=16u l=16u
xrbn in an vss rppd w=0.5u l=38.5u
xmipn in park vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmian an in vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmianp an in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmibn bn an vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmibnp bn an vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmicn cn bn vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xmicnp cn bn vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
xmidn dn cn vss vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u
xmidnp dn cn vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xmien en dn vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xmienp en dn vdd vdd sg13_lv_pmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xmckn ckb en vss vss sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmcknp ckb en vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u
cwckb ckb vss 20f

* Hold the two clock rails in antiphase
xmxpn ckb ck vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmxpp ckb ck vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xmxnn ck ckb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmxnp ck ckb vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u

* Divide by four, ring of clocked-inverter latches
* Each latch carries both rails, so every window sees the same gate depth.
* The cross-coupled keepers split the two rails of a latch.
xmlqapd uqa qdb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqapc qa ckb uqa vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqanc qa ck vqa vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqand vqa qdb vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqabpd uqab qd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqabpc qab ckb uqab vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqabnc qab ck vqab vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqabnd vqab qd vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmkan qab qa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkap qab qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkam qa qab vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkaq qa qab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlqbpd uqb qa vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqbpc qb ck uqb vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqbnc qb ckb vqb vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqbnd vqb qa vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqbbpd uqbb qab vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqbbpc qbb ck uqbb vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqbbnc qbb ckb vqbb vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqbbnd vqbb qab vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmkbn qbb qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkbp qbb qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkbm qb qbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkbq qb qbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlqcpd uqc qb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqcpc qc ckb uqc vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqcnc qc ck vqc vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqcnd vqc qb vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqcbpd uqcb qbb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqcbpc qcb ckb uqcb vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqcbnc qcb ck vqcb vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqcbnd vqcb qbb vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmkcn qcb qc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkcp qcb qc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkcm qc qcb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkcq qc qcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlqdpd uqd qc vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqdpc qd ck uqd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqdnc qd ckb vqd vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqdnd vqd qc vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqdbpd uqdb qcb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqdbpc qdb ck uqdb vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmlqdbnc qdb ckb vqdb vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmlqdbnd vqdb qcb vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
xmkdn qdb qd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkdp qdb qd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkdm qd qdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkdq qd qdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Break the state with both rails of every latch equal, which the ring
* can otherwise hold from its operating point
xmleak qa vdd vss vss sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Rail resistors into the window gates
* Part of the retiming offset is this RC delay, which moves less over the
* corners than the gate delays that the replica cancels.
xrwqa qa qaw vss rppd w=0.5u l=1.92u
xrwqab qab qabw vss rppd w=0.5u l=1.92u
xrwqb qb qbw vss rppd w=0.5u l=1.92u
xrwqbb qbb qbbw vss rppd w=0.5u l=1.92u
xrwqc qc qcw vss rppd w=0.5u l=1.92u
xrwqcb qcb qcbw vss rppd w=0.5u l=1.92u
xrwqd qd qdw vss rppd w=0.5u l=1.92u
xrwqdb qdb qdbw vss rppd w=0.5u l=1.92u

* Windows, forced low by park
* The rail that opens a window drives the inner PMOS of its gate, so every
* window rises and falls through the same stack position.
xmw0pk e0 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw0pa f0 qdw e0 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw0pb w0 qbw f0 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw0na w0 qdw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw0nb w0 qbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw0nk w0 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww0 w0 vss 15f   $ window line to its gate
xmw1pk e1 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw1pa f1 qaw e1 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw1pb w1 qcbw f1 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw1na w1 qaw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw1nb w1 qcbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw1nk w1 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww1 w1 vss 15f
xmw2pk e2 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw2pa f2 qbbw e2 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw2pb w2 qdw f2 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw2na w2 qbbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw2nb w2 qdw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw2nk w2 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww2 w2 vss 15f
xmw3pk e3 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw3pa f3 qcw e3 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw3pb w3 qaw f3 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw3na w3 qcw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw3nb w3 qaw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw3nk w3 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww3 w3 vss 15f
xmw4pk e4 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw4pa f4 qdbw e4 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw4pb w4 qbbw f4 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw4na w4 qdbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw4nb w4 qbbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw4nk w4 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww4 w4 vss 15f
xmw5pk e5 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw5pa f5 qabw e5 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw5pb w5 qcw f5 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw5na w5 qabw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw5nb w5 qcw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw5nk w5 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww5 w5 vss 15f
xmw6pk e6 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw6pa f6 qbw e6 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw6pb w6 qdbw f6 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw6na w6 qbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw6nb w6 qdbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw6nk w6 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww6 w6 vss 15f
xmw7pk e7 park vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xmw7pa f7 qcbw e7 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw7pb w7 qabw f7 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xmw7na w7 qcbw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw7nb w7 qabw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw7nk w7 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cww7 w7 vss 15f

* Retiming clocks through a replica latch and window gate
* The replica is twice a ring latch and is tapped before the last two buffer
* stages, which sets the retiming offset at typical.
xmrrpd ur vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=19 as=9.499p ad=9.499p ps=58.05u pd=58.05u
xmrrpc hr dp ur vdd sg13_lv_pmos w=48u l=0.13u ng=19 as=9.499p ad=9.499p ps=58.05u pd=58.05u
xmrrnc hr dp vr vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u
xmrrnd vr vdd vss vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u
xmrrwk er park vdd vdd sg13_lv_pmos w=48u l=0.13u ng=19 as=9.499p ad=9.499p ps=58.05u pd=58.05u
xmrrwo fr vss er vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmrrwp yr hr fr vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmrrwn yr hr vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrrwq yr park vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrran zr yr vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xmrrap zr yr vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
xmrrbn clk zr vss vss sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmrrbp clk zr vdd vdd sg13_lv_pmos w=42u l=0.13u ng=17 as=8.351p ad=8.351p ps=51.23u pd=51.23u

xmrspd us vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=19 as=9.499p ad=9.499p ps=58.05u pd=58.05u
xmrspc hs dn us vdd sg13_lv_pmos w=48u l=0.13u ng=19 as=9.499p ad=9.499p ps=58.05u pd=58.05u
xmrsnc hs dn vs vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u
xmrsnd vs vdd vss vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u
xmrswk es park vdd vdd sg13_lv_pmos w=48u l=0.13u ng=19 as=9.499p ad=9.499p ps=58.05u pd=58.05u
xmrswo fs vss es vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmrswp ys hs fs vdd sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmrswn ys hs vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrswq ys park vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmrsan zs ys vss vss sg13_lv_nmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xmrsap zs ys vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
xmrsbn clkb zs vss vss sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xmrsbp clkb zs vdd vdd sg13_lv_pmos w=42u l=0.13u ng=17 as=8.351p ad=8.351p ps=51.23u pd=51.23u

* Hold the retiming clocks in antiphase
xmyrn clkb clk vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmyrp clkb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xmysn clk clkb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmysp clk clkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u

.ends phase_gen
