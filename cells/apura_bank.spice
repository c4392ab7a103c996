* apura_bank: gate drives and reference switches of one bank, beside the drawn core
.subckt apura_bank vdd vss outp outm vrefp vrefm vcmi topp topm botp1 botp2 botp3 botp4 botm1 botm2 botm3 botm4
+ top_boost_p top_boost_m reset_boost sample_boost_p sample_boost_m
+ top top_b reset reset_b sample sample_b fixed fixed_b raise2 raise2_b lower2 lower2_b raise3 raise3_b lower3 lower3_b

* gate drives of the core's pass devices
* top plates to the gates
xgate_p vdd vss topp top_boost_p top top_b apura_bootdrive
xgate_m vdd vss topm top_boost_m top top_b apura_bootdrive
* top plates to vcmi, both sides on one drive: one source and one control
xreset vdd vss vcmi reset_boost reset reset_b apura_bootdrive units=2
* outputs to the bottom plates, four units on one drive
xsample_p vdd vss outp sample_boost_p sample sample_b apura_bootdrive_quad
xsample_m vdd vss outm sample_boost_m sample sample_b apura_bootdrive_quad

* fixed units
* vrefp pmos: 0.37 kohm at 0.9 V, ss, -40 C, 1.03 V
xfixed_p1 botp1 fixed_b vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.25p ad=1.5p ps=9.3u pd=6.2u
* vrefm nmos of both sides on one drive, as apura_bootswitch: 356 ohm at 0.5 V, ss, -40 C, 1.03 V
xfixed_drive vdd vss vrefm fixed_boost fixed fixed_b apura_bootdrive units=2
xfixed_p4 vrefm fixed_boost botp4 vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u
xfixed_m1 vrefm fixed_boost botm1 vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u
xfixed_m4 botm4 fixed_b vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.25p ad=1.5p ps=9.3u pd=6.2u

* unit 2, low comparator
xraise2_p botp2 raise2_b vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.25p ad=1.5p ps=9.3u pd=6.2u
xraise2_m vdd vss vrefm botm2 raise2 raise2_b apura_bootswitch
xlower2_p vdd vss vrefm botp2 lower2 lower2_b apura_bootswitch
xlower2_m botm2 lower2_b vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.25p ad=1.5p ps=9.3u pd=6.2u

* unit 3, high comparator
xraise3_p botp3 raise3_b vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.25p ad=1.5p ps=9.3u pd=6.2u
xraise3_m vdd vss vrefm botm3 raise3 raise3_b apura_bootswitch
xlower3_p vdd vss vrefm botp3 lower3 lower3_b apura_bootswitch
xlower3_m botm3 lower3_b vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.25p ad=1.5p ps=9.3u pd=6.2u

* bottom plate wiring from the core to the reference switches, wire estimate
cwire_botp1 botp1 vss 5f
cwire_botp2 botp2 vss 5f
cwire_botp3 botp3 vss 5f
cwire_botp4 botp4 vss 5f
cwire_botm1 botm1 vss 5f
cwire_botm2 botm2 vss 5f
cwire_botm3 botm3 vss 5f
cwire_botm4 botm4 vss 5f

.ends apura_bank
