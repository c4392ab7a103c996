* apura_bootdrive: bootstrap gate drive of the nmos of one or more switches on one source
* units is the number of pass nmos on the gate. Every device and the capacitor scale with it, so
* the capacitor keeps its ratio to the gate node and the recharge its time.
.subckt apura_bootdrive vdd vss a gate on on_b units=1

* bootstrap capacitor
* 96 fF per pass nmos, about 6x its share of the gate node, holds Vgs near 0.86 vdd
xboot top bottom cap_cmim w={8u*units} l=8u

* recharge while off
* bottom plate to vss, under 3 ns with margin
xcharge_n bottom on_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={units} as=0.18p ad=0.18p ps=1.8u pd=1.8u
* top plate to vdd, well tied to the top plate
xcharge_p top gate vdd top sg13_lv_pmos w=0.6u l=0.13u ng=1 m={units} as=0.18p ad=0.18p ps=1.8u pd=1.8u

* capacitor across gate and input while on
xinput_n bottom gate a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={units} as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtop_p gate drive top top sg13_lv_pmos w=0.8u l=0.13u ng=1 m={units} as=0.24p ad=0.24p ps=2.2u pd=2.2u

* gate of the top switch
* follows the bottom plate while on, so its oxide sees about vdd
xdrive_n drive on bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={units} as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdrive_p drive on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={units} as=0.09p ad=0.09p ps=1.2u pd=1.2u

* gate discharge while off
* cascode keeps a + vdd off the pull-down drain
xoff_cascode gate vdd middle vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={units} as=0.18p ad=0.18p ps=1.8u pd=1.8u
xoff_n middle on_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={units} as=0.18p ad=0.18p ps=1.8u pd=1.8u

.ends apura_bootdrive
