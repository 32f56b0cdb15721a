* switch fingers, extracted
.subckt core rf g bb vdd vss
X0 rf g bb vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 bb g rf vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 rf g bb vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 rf g bb vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X4 vdd bb vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X5 vdd bb vdd vdd sg13_lv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X6 vdd bb vdd vdd sg13_lv_pmos ad=3.4p pd=20.68u as=4.47117n ps=0.01432 w=10u l=10u pre_layout=0
C0 rf vss 9.3e-14
.ends core
