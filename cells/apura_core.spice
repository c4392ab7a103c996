* apura_core: residue pair and both banks, the drawn core
.subckt apura_core vdd vss gp gm outp outm vrefp vrefm vcmi vcmo vbn rst rst_b
+ a_botp1 a_botp2 a_botp3 a_botp4 a_botm1 a_botm2 a_botm3 a_botm4
+ a_top a_top_b a_reset a_reset_b a_sample a_sample_b a_fixed a_fixed_b
+ a_raise2 a_raise2_b a_lower2 a_lower2_b a_raise3 a_raise3_b a_lower3 a_lower3_b
+ b_top b_top_b b_reset b_reset_b b_sample b_sample_b b_fixed b_fixed_b
+ b_raise2 b_raise2_b b_lower2 b_lower2_b b_raise3 b_raise3_b b_lower3 b_lower3_b

xpair vdd vss gp gm outp outm vcmi vcmo vbn rst rst_b apura_respair

* bank A, whose bottom plates the sampler also reaches
xbank_a vdd vss gp gm outp outm vrefp vrefm vcmi a_botp1 a_botp2 a_botp3 a_botp4 a_botm1 a_botm2 a_botm3 a_botm4
+ a_top a_top_b a_reset a_reset_b a_sample a_sample_b a_fixed a_fixed_b
+ a_raise2 a_raise2_b a_lower2 a_lower2_b a_raise3 a_raise3_b a_lower3 a_lower3_b apura_bank

* bank B
xbank_b vdd vss gp gm outp outm vrefp vrefm vcmi b_botp1 b_botp2 b_botp3 b_botp4 b_botm1 b_botm2 b_botm3 b_botm4
+ b_top b_top_b b_reset b_reset_b b_sample b_sample_b b_fixed b_fixed_b
+ b_raise2 b_raise2_b b_lower2 b_lower2_b b_raise3 b_raise3_b b_lower3 b_lower3_b apura_bank

* wire estimates: the outputs run to both banks, the gates to both top switches
cwire_outp outp vss 30f
cwire_outm outm vss 30f
cwire_gp gp vss 10f
cwire_gm gm vss 10f
.ends apura_core
