* apura_bootdrive_quad: bootstrap gate drive shared by four pass pairs
.subckt apura_bootdrive_quad vdd vss a gate on on_b

* bootstrap capacitor
* 380 fF, about 6x the gate node of four pass devices
xboot top bottom cap_cmim w=16u l=16u

* recharge while off
* three times the single drive, for four times the charge in the same 3 ns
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

.ends apura_bootdrive_quad
