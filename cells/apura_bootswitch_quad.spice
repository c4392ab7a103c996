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

* bootstrap capacitor
* 380 fF, about 6x the gate node of four pass devices
xboot top bottom cap_cmim w=16u l=16u

* recharge while off
* three times the single switch, for four times the charge in the same 3 ns
xcharge_n bottom on_b vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u
xcharge_p top gate vdd top sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u

* capacitor across gate and input while on
xinput_n bottom gate a vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u
xtop_p gate drive top top sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u

* gate of the top switch
* follows the bottom plate while on, so its oxide sees about vdd
xdrive_n drive on bottom vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xdrive_p drive on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* gate discharge while off
* cascode keeps a + vdd off the pull-down drain
xoff_cascode gate vdd middle vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xoff_n middle on_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u

.ends apura_bootswitch_quad
