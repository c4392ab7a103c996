* Fingers of one subcircuit for tests/test_merge_fingers.py, written as Magic writes them
.subckt fingers d1 d2 g s vss
X0 d1 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X1 d1 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X2 s g d1 vss sg13_lv_nmos ad=0.7p pd=4.7u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X3 d1 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.5u pre_layout=0
X4 d2 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X5 d1 d2 s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X6 d1 g s vss sg13_lv_pmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X7 d1 s cap_cmim l=5u w=5u
X8 d2 s vss rsil l=10u w=1u
Cw0 d1 s 1.5e-15
Rfloat0 d2 0 1e15
.ends fingers
