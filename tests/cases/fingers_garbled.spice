* A finger with a parameter cut short, for tests/test_merge_fingers.py
.subckt fingers d1 g s vss
X0 d1 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X1 d1 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as= ps=2.4u w=2u l=0.13u pre_layout=0
.ends fingers
