* apura_adc: the whole analog converter
.subckt apura_adc vdd vss inp inm vrefp vrefm clk smp_en pre_en ampa_en ampb_en hi lo

xbias vdd vss vbn vbp vcmi apura_bias
xladder vrefp vrefm t65 t70 t75 vss apura_ladder

* input sampler onto bank A
xsample vdd vss inp inm a_botp1 a_botp2 a_botp3 a_botp4 a_botm1 a_botm2 a_botm3 a_botm4 trk trk_b apura_sample

* drawn core: pair, units and the pass devices on the plates
xcore vdd vss gp gm outp outm vcmi t70 vbn rst rst_b
+ a_topp a_topm a_botp1 a_botp2 a_botp3 a_botp4 a_botm1 a_botm2 a_botm3 a_botm4
+ a_top_boost_p a_top_boost_m a_top_b a_reset_boost a_reset_boost a_reset_b
+ a_sample_boost_p a_sample_boost_m a_sample_b
+ b_topp b_topm b_botp1 b_botp2 b_botp3 b_botp4 b_botm1 b_botm2 b_botm3 b_botm4
+ b_top_boost_p b_top_boost_m b_top_b b_reset_boost b_reset_boost b_reset_b
+ b_sample_boost_p b_sample_boost_m b_sample_b apura_core

* gate drives and reference switches of each bank
xbank_a vdd vss outp outm vrefp vrefm vcmi a_topp a_topm a_botp1 a_botp2 a_botp3 a_botp4 a_botm1 a_botm2 a_botm3 a_botm4
+ a_top_boost_p a_top_boost_m a_reset_boost a_sample_boost_p a_sample_boost_m
+ a_top a_top_b a_reset a_reset_b a_sample a_sample_b a_fixed a_fixed_b
+ a_raise2 a_raise2_b a_lower2 a_lower2_b a_raise3 a_raise3_b a_lower3 a_lower3_b apura_bank
xbank_b vdd vss outp outm vrefp vrefm vcmi b_topp b_topm b_botp1 b_botp2 b_botp3 b_botp4 b_botm1 b_botm2 b_botm3 b_botm4
+ b_top_boost_p b_top_boost_m b_reset_boost b_sample_boost_p b_sample_boost_m
+ b_top b_top_b b_reset b_reset_b b_sample b_sample_b b_fixed b_fixed_b
+ b_raise2 b_raise2_b b_lower2 b_lower2_b b_raise3 b_raise3_b b_lower3 b_lower3_b apura_bank

* quarter-scale comparators; the drivers hold their decisions and give them out as hi and lo
xcomp_hi vdd vss outp outm t75 t65 cmp_strobe compare_hi compare_hi_b vbn apura_comparator
xcomp_lo vdd vss outp outm t65 t75 cmp_strobe compare_lo compare_lo_b vbn apura_comparator

xclock vdd vss clk smp_en pre_en ampa_en ampb_en strobe track atop bsel adrive apre areset breset greset
+ w34 w34_b apura_clockgen

xdrive vdd vss strobe track atop bsel adrive apre areset breset greset compare_hi compare_lo
+ w34 w34_b hi lo cmp_strobe trk trk_b rst rst_b
+ a_top a_top_b a_reset a_reset_b a_sample a_sample_b a_fixed a_fixed_b
+ a_raise2 a_raise2_b a_lower2 a_lower2_b a_raise3 a_raise3_b a_lower3 a_lower3_b
+ b_top b_top_b b_reset b_reset_b b_sample b_sample_b b_fixed b_fixed_b
+ b_raise2 b_raise2_b b_lower2 b_lower2_b b_raise3 b_raise3_b b_lower3 b_lower3_b apura_drivers

* reference decoupling, 20 pF on vrefp and 18 pF on vrefm
* The driving bank's reference switches take up to 0.33 pC from vrefp and 0.21 pC from vrefm
* in a cycle. On these capacitors the references moved at most 11 and 9.5 mV, and were back
* within 0.1 mV 12 ns after the edge and within 10 uV at 36 ns (two conversions at tt, extracted
* core). NMOS capacitors: 8 times as dense as cap_cmim here and still inverted at 0.5 V at ss,
* -40 C; 1600 um2 of gate and about 2500 um2 drawn each. 2 um fingers keep the channel's RC short.
xdecouple_vrefp vss vrefp vss vss sg13_lv_nmos w=10u l=2u ng=1 m=80 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdecouple_vrefm vss vrefm vss vss sg13_lv_nmos w=10u l=2u ng=1 m=80 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire estimates: references and vcmi run the length of the core, controls about 100 um each
cwire_vrefp vrefp vss 40f
cwire_vrefm vrefm vss 40f
cwire_vcmi vcmi vss 40f
cwire_strobe cmp_strobe vss 15f
* held decisions: the route to the sequencer
cwire_hi hi vss 20f
cwire_lo lo vss 20f
cwire_trk trk vss 20f
cwire_trk_b trk_b vss 20f
cwire_rst rst vss 10f
cwire_rst_b rst_b vss 10f
cwire_a_top a_top vss 10f
cwire_a_top_b a_top_b vss 10f
cwire_a_reset a_reset vss 10f
cwire_a_reset_b a_reset_b vss 10f
cwire_a_sample a_sample vss 10f
cwire_a_sample_b a_sample_b vss 10f
cwire_a_fixed a_fixed vss 10f
cwire_a_fixed_b a_fixed_b vss 10f
cwire_a_raise2 a_raise2 vss 10f
cwire_a_raise2_b a_raise2_b vss 10f
cwire_a_lower2 a_lower2 vss 10f
cwire_a_lower2_b a_lower2_b vss 10f
cwire_a_raise3 a_raise3 vss 10f
cwire_a_raise3_b a_raise3_b vss 10f
cwire_a_lower3 a_lower3 vss 10f
cwire_a_lower3_b a_lower3_b vss 10f
cwire_b_top b_top vss 10f
cwire_b_top_b b_top_b vss 10f
cwire_b_reset b_reset vss 10f
cwire_b_reset_b b_reset_b vss 10f
cwire_b_sample b_sample vss 10f
cwire_b_sample_b b_sample_b vss 10f
cwire_b_fixed b_fixed vss 10f
cwire_b_fixed_b b_fixed_b vss 10f
cwire_b_raise2 b_raise2 vss 10f
cwire_b_raise2_b b_raise2_b vss 10f
cwire_b_lower2 b_lower2 vss 10f
cwire_b_lower2_b b_lower2_b vss 10f
cwire_b_raise3 b_raise3 vss 10f
cwire_b_raise3_b b_raise3_b vss 10f
cwire_b_lower3 b_lower3 vss 10f
cwire_b_lower3_b b_lower3_b vss 10f
.ends apura_adc
