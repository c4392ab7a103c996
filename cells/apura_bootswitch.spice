* apura_bootswitch: bootstrapped transmission gate
.subckt apura_bootswitch vdd vss a b on on_b

* pass devices
* Ron under 0.5 kohm from 0.45 to 0.95 V at ss, -40 C, 1.03 V
xpass_n a gate b vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u
* upper half of the range, where the nmos loses drive to body effect
xpass_p a on_b b vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.45p ps=4.2u pd=2.1u

xdrive vdd vss a gate on on_b apura_bootdrive

.ends apura_bootswitch
