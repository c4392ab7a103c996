* The pair's cascoded sinks as Magic extracts them, for forced.pair_probes
.subckt apura_core vdd vss outp outm
X0 outm xpair_vcasc xpair_km vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X1 outp xpair_vcasc xpair_kp vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X2 xpair_km xpair_vcasc outm vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X3 xpair_kp xpair_vcasc outp vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X4 xpair_kp xpair_vsf vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X5 xpair_km xpair_vsf vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
Cw0 outp outm 1e-15
.ends apura_core
