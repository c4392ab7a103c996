* apura_core: residue pair, both banks' capacitors and the pass devices on their plates
.subckt apura_core vdd vss gp gm outp outm vcmi vcmo vbn rst rst_b
+ a_topp a_topm a_botp1 a_botp2 a_botp3 a_botp4 a_botm1 a_botm2 a_botm3 a_botm4
+ a_top_boost_p a_top_boost_m a_top_b a_reset_boost_p a_reset_boost_m a_reset_b
+ a_sample_boost_p a_sample_boost_m a_sample_b
+ b_topp b_topm b_botp1 b_botp2 b_botp3 b_botp4 b_botm1 b_botm2 b_botm3 b_botm4
+ b_top_boost_p b_top_boost_m b_top_b b_reset_boost_p b_reset_boost_m b_reset_b
+ b_sample_boost_p b_sample_boost_m b_sample_b

xpair vdd vss gp gm outp outm vcmi vcmo vbn rst rst_b apura_respair

* pass devices in one finger each: every finger is one device after extraction

* bank A, unit capacitors
* 250 fF, kT/C 105 uV at 125 C with four units
xa_unit_p1 a_topp a_botp1 cap_cmim w=12.9u l=12.9u
xa_unit_p2 a_topp a_botp2 cap_cmim w=12.9u l=12.9u
xa_unit_p3 a_topp a_botp3 cap_cmim w=12.9u l=12.9u
xa_unit_p4 a_topp a_botp4 cap_cmim w=12.9u l=12.9u
xa_unit_m1 a_topm a_botm1 cap_cmim w=12.9u l=12.9u
xa_unit_m2 a_topm a_botm2 cap_cmim w=12.9u l=12.9u
xa_unit_m3 a_topm a_botm3 cap_cmim w=12.9u l=12.9u
xa_unit_m4 a_topm a_botm4 cap_cmim w=12.9u l=12.9u

* bank A, top plates to the gates
* a pmos alone needs 15 um at 0.76 V and 76 um at 0.62 V at ss, -40 C, 1.03 V, so bootstrapped
xa_gate_nmos_p a_topp a_top_boost_p gp vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_gate_pmos_p a_topp a_top_b gp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_gate_nmos_m a_topm a_top_boost_m gm vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_gate_pmos_m a_topm a_top_b gm vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bank A, top plates to vcmi
* a pmos alone needs 21 um at vcmi = 0.72 V, so bootstrapped
xa_vcmi_nmos_p vcmi a_reset_boost_p a_topp vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_vcmi_pmos_p vcmi a_reset_b a_topp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_vcmi_nmos_m vcmi a_reset_boost_m a_topm vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_vcmi_pmos_m vcmi a_reset_b a_topm vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bank A, outputs to the bottom plates, one pass pair per unit
* Ron 0.32 kohm worst at ss, -40 C, 1.03 V
xa_out_nmos_p1 outp a_sample_boost_p a_botp1 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_nmos_p2 outp a_sample_boost_p a_botp2 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_nmos_p3 outp a_sample_boost_p a_botp3 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_nmos_p4 outp a_sample_boost_p a_botp4 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_pmos_p1 outp a_sample_b a_botp1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_out_pmos_p2 outp a_sample_b a_botp2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_out_pmos_p3 outp a_sample_b a_botp3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_out_pmos_p4 outp a_sample_b a_botp4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_out_nmos_m1 outm a_sample_boost_m a_botm1 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_nmos_m2 outm a_sample_boost_m a_botm2 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_nmos_m3 outm a_sample_boost_m a_botm3 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_nmos_m4 outm a_sample_boost_m a_botm4 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa_out_pmos_m1 outm a_sample_b a_botm1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_out_pmos_m2 outm a_sample_b a_botm2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_out_pmos_m3 outm a_sample_b a_botm3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa_out_pmos_m4 outm a_sample_b a_botm4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bank B, unit capacitors
* 250 fF, kT/C 105 uV at 125 C with four units
xb_unit_p1 b_topp b_botp1 cap_cmim w=12.9u l=12.9u
xb_unit_p2 b_topp b_botp2 cap_cmim w=12.9u l=12.9u
xb_unit_p3 b_topp b_botp3 cap_cmim w=12.9u l=12.9u
xb_unit_p4 b_topp b_botp4 cap_cmim w=12.9u l=12.9u
xb_unit_m1 b_topm b_botm1 cap_cmim w=12.9u l=12.9u
xb_unit_m2 b_topm b_botm2 cap_cmim w=12.9u l=12.9u
xb_unit_m3 b_topm b_botm3 cap_cmim w=12.9u l=12.9u
xb_unit_m4 b_topm b_botm4 cap_cmim w=12.9u l=12.9u

* bank B, top plates to the gates
* a pmos alone needs 15 um at 0.76 V and 76 um at 0.62 V at ss, -40 C, 1.03 V, so bootstrapped
xb_gate_nmos_p b_topp b_top_boost_p gp vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_gate_pmos_p b_topp b_top_b gp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_gate_nmos_m b_topm b_top_boost_m gm vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_gate_pmos_m b_topm b_top_b gm vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bank B, top plates to vcmi
* a pmos alone needs 21 um at vcmi = 0.72 V, so bootstrapped
xb_vcmi_nmos_p vcmi b_reset_boost_p b_topp vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_vcmi_pmos_p vcmi b_reset_b b_topp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_vcmi_nmos_m vcmi b_reset_boost_m b_topm vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_vcmi_pmos_m vcmi b_reset_b b_topm vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bank B, outputs to the bottom plates, one pass pair per unit
* Ron 0.32 kohm worst at ss, -40 C, 1.03 V
xb_out_nmos_p1 outp b_sample_boost_p b_botp1 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_nmos_p2 outp b_sample_boost_p b_botp2 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_nmos_p3 outp b_sample_boost_p b_botp3 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_nmos_p4 outp b_sample_boost_p b_botp4 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_pmos_p1 outp b_sample_b b_botp1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_out_pmos_p2 outp b_sample_b b_botp2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_out_pmos_p3 outp b_sample_b b_botp3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_out_pmos_p4 outp b_sample_b b_botp4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_out_nmos_m1 outm b_sample_boost_m b_botm1 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_nmos_m2 outm b_sample_boost_m b_botm2 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_nmos_m3 outm b_sample_boost_m b_botm3 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_nmos_m4 outm b_sample_boost_m b_botm4 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_out_pmos_m1 outm b_sample_b b_botm1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_out_pmos_m2 outm b_sample_b b_botm2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_out_pmos_m3 outm b_sample_b b_botm3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb_out_pmos_m4 outm b_sample_b b_botm4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends apura_core
