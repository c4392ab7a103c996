* apura_bank: capacitor bank with its switches
.subckt apura_bank vdd vss gp gm outp outm vrefp vrefm vcmi botp1 botp2 botp3 botp4 botm1 botm2 botm3 botm4
+ top top_b reset reset_b sample sample_b fixed fixed_b raise2 raise2_b lower2 lower2_b raise3 raise3_b lower3 lower3_b

* unit capacitors, side p
* 250 fF, kT/C 105 uV at 125 C with four units
xunit_p1 topp botp1 cap_cmim w=12.9u l=12.9u
xunit_p2 topp botp2 cap_cmim w=12.9u l=12.9u
xunit_p3 topp botp3 cap_cmim w=12.9u l=12.9u
xunit_p4 topp botp4 cap_cmim w=12.9u l=12.9u

* unit capacitors, side m
xunit_m1 topm botm1 cap_cmim w=12.9u l=12.9u
xunit_m2 topm botm2 cap_cmim w=12.9u l=12.9u
xunit_m3 topm botm3 cap_cmim w=12.9u l=12.9u
xunit_m4 topm botm4 cap_cmim w=12.9u l=12.9u

* top plates to the gates
* a pmos alone needs 15 um at 0.76 V and 76 um at 0.62 V at ss, -40 C, 1.03 V, so bootstrapped
xgate_p vdd vss topp gp top top_b apura_bootswitch
xgate_m vdd vss topm gm top top_b apura_bootswitch

* top plates to vcmi
* a pmos alone needs 21 um at vcmi = 0.72 V, so bootstrapped
xreset_p vdd vss vcmi topp reset reset_b apura_bootswitch
xreset_m vdd vss vcmi topm reset reset_b apura_bootswitch

* bottom plates to the outputs, one pass pair per unit on a shared gate drive
* Ron 0.32 kohm worst at ss, -40 C, 1.03 V
xsample_p vdd vss outp botp1 botp2 botp3 botp4 sample sample_b apura_bootswitch_quad
xsample_m vdd vss outm botm1 botm2 botm3 botm4 sample sample_b apura_bootswitch_quad

* fixed units
* vrefp pmos: 0.37 kohm at 0.9 V, ss, -40 C, 1.03 V
xfixed_p1 botp1 fixed_b vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.25p ad=1.5p ps=9.3u pd=6.2u
xfixed_p4 vdd vss vrefm botp4 fixed fixed_b apura_bootswitch
xfixed_m1 vdd vss vrefm botm1 fixed fixed_b apura_bootswitch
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

* top plate wiring, wire estimate
cwire_topp topp vss 20f
cwire_topm topm vss 20f

* bottom plate wiring, wire estimate
cwire_botp1 botp1 vss 5f
cwire_botp2 botp2 vss 5f
cwire_botp3 botp3 vss 5f
cwire_botp4 botp4 vss 5f
cwire_botm1 botm1 vss 5f
cwire_botm2 botm2 vss 5f
cwire_botm3 botm3 vss 5f
cwire_botm4 botm4 vss 5f

.ends apura_bank
