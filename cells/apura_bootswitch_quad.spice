* apura_bootswitch_quad: four bootstrapped transmission gates on one gate drive
.subckt apura_bootswitch_quad vdd vss a b1 b2 b3 b4 on on_b

* pass devices, one pair per unit so the plates stay apart while off
* Ron under 0.5 kohm from 0.45 to 0.95 V at ss, -40 C, 1.03 V, as the single switch
xpass_n1 a gate b1 vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u
xpass_n2 a gate b2 vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u
xpass_n3 a gate b3 vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u
xpass_n4 a gate b4 vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u
* upper half of the range, where the nmos loses drive to body effect
xpass_p1 a on_b b1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.45p ps=4.2u pd=2.1u
xpass_p2 a on_b b2 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.45p ps=4.2u pd=2.1u
xpass_p3 a on_b b3 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.45p ps=4.2u pd=2.1u
xpass_p4 a on_b b4 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.45p ps=4.2u pd=2.1u

xdrive vdd vss a gate on on_b apura_bootdrive_quad

.ends apura_bootswitch_quad
