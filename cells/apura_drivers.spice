* apura_drivers: decision gating and switch drivers
.subckt apura_drivers vdd vss strobe track atop bsel adrive apre areset breset greset compare_hi compare_lo
+ w34 w34_b hi lo
+ cmp_strobe trk trk_b rst rst_b a_top a_top_b a_reset a_reset_b a_sample a_sample_b a_fixed a_fixed_b
+ a_raise2 a_raise2_b a_lower2 a_lower2_b a_raise3 a_raise3_b a_lower3 a_lower3_b b_top b_top_b b_reset b_reset_b
+ b_sample b_sample_b b_fixed b_fixed_b b_raise2 b_raise2_b b_lower2 b_lower2_b b_raise3 b_raise3_b b_lower3 b_lower3_b

* comparator strobe
xst cmp_strobe strobe vdd vss sg13g2_buf_4

* decisions held from the role change on
* The comparators decide about 1 ns after the edge, while the bank that leaves the gates is still
* gated on until about 2 ns. Fed straight through, the next decision reached that bank's bottom
* plates for about 0.9 ns and its floating top plates carried the step into the next phase.
xhold_hi vdd vss compare_hi w34 w34_b hi_held hi_held_b apura_flop
xhold_lo vdd vss compare_lo w34 w34_b lo_held lo_held_b apura_flop
xhi_b hi_b hi_held vdd vss sg13g2_inv_1
xhi hi_d hi_b vdd vss sg13g2_inv_1
xlo_b lo_b lo_held vdd vss sg13g2_inv_1
xlo lo_d lo_b vdd vss sg13g2_inv_1

* held decisions to the sequencer
* Buffers of their own, so the route to the sequencer does not slow the gating above. The
* sequencer reads these, so the output word holds the decisions that the banks used.
xhi_out hi hi_b vdd vss sg13g2_inv_1
xlo_out lo lo_b vdd vss sg13g2_inv_1

* pre-decision in both senses
xapre_b apre_b apre vdd vss sg13g2_inv_1

* Each switch pair: the first stage gives the complement, which carries the pmos gates, and an
* inverter gives the true phase, so each pair is skewed by one gate delay only. Every first stage
* has the pull-down and pull-up of an inv_2.

* bank A, forced to d = 0 in pre-decision (raise unit 2, lower unit 3)
* raise2_b = not (adrive and (lo or apre))
xa_raise2_n1 a_raise2_b adrive a_raise2_x vss sg13_lv_nmos w=2.96u l=0.13u ng=2 as=1.01p ad=0.56p ps=7.28u pd=3.72u
xa_raise2_n2 a_raise2_x lo_d vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 as=1.01p ad=0.56p ps=7.28u pd=3.72u
xa_raise2_n3 a_raise2_x apre vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 as=1.01p ad=0.56p ps=7.28u pd=3.72u
xa_raise2_p1 a_raise2_b adrive vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_raise2_p2 a_raise2_y lo_d vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u
xa_raise2_p3 a_raise2_b apre a_raise2_y vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u
xa_raise2 a_raise2 a_raise2_b vdd vss sg13g2_inv_2
* lower2_b = not (adrive and not lo and not apre)
xa_lower2_n1 a_lower2_b adrive a_lower2_x vss sg13_lv_nmos w=4.44u l=0.13u ng=2 as=1.51p ad=0.84p ps=10.24u pd=5.2u
xa_lower2_n2 a_lower2_x lo_b a_lower2_y vss sg13_lv_nmos w=4.44u l=0.13u ng=2 as=1.51p ad=0.84p ps=10.24u pd=5.2u
xa_lower2_n3 a_lower2_y apre_b vss vss sg13_lv_nmos w=4.44u l=0.13u ng=2 as=1.51p ad=0.84p ps=10.24u pd=5.2u
xa_lower2_p1 a_lower2_b adrive vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_lower2_p2 a_lower2_b lo_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_lower2_p3 a_lower2_b apre_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_lower2 a_lower2 a_lower2_b vdd vss sg13g2_inv_2
* raise3_b = not (adrive and hi and not apre)
xa_raise3_n1 a_raise3_b adrive a_raise3_x vss sg13_lv_nmos w=4.44u l=0.13u ng=2 as=1.51p ad=0.84p ps=10.24u pd=5.2u
xa_raise3_n2 a_raise3_x hi_d a_raise3_y vss sg13_lv_nmos w=4.44u l=0.13u ng=2 as=1.51p ad=0.84p ps=10.24u pd=5.2u
xa_raise3_n3 a_raise3_y apre_b vss vss sg13_lv_nmos w=4.44u l=0.13u ng=2 as=1.51p ad=0.84p ps=10.24u pd=5.2u
xa_raise3_p1 a_raise3_b adrive vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_raise3_p2 a_raise3_b hi_d vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_raise3_p3 a_raise3_b apre_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_raise3 a_raise3 a_raise3_b vdd vss sg13g2_inv_2
* lower3_b = not (adrive and (not hi or apre))
xa_lower3_n1 a_lower3_b adrive a_lower3_x vss sg13_lv_nmos w=2.96u l=0.13u ng=2 as=1.01p ad=0.56p ps=7.28u pd=3.72u
xa_lower3_n2 a_lower3_x hi_b vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 as=1.01p ad=0.56p ps=7.28u pd=3.72u
xa_lower3_n3 a_lower3_x apre vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 as=1.01p ad=0.56p ps=7.28u pd=3.72u
xa_lower3_p1 a_lower3_b adrive vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=5.84u pd=3u
xa_lower3_p2 a_lower3_y hi_b vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u
xa_lower3_p3 a_lower3_b apre a_lower3_y vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u
xa_lower3 a_lower3 a_lower3_b vdd vss sg13g2_inv_2

* bank B
xb_raise2_b b_raise2_b bsel lo_d vdd vss sg13g2_nand2_2
xb_raise2 b_raise2 b_raise2_b vdd vss sg13g2_inv_2
xb_lower2_b b_lower2_b bsel lo_b vdd vss sg13g2_nand2_2
xb_lower2 b_lower2 b_lower2_b vdd vss sg13g2_inv_2
xb_raise3_b b_raise3_b bsel hi_d vdd vss sg13g2_nand2_2
xb_raise3 b_raise3 b_raise3_b vdd vss sg13g2_inv_2
xb_lower3_b b_lower3_b bsel hi_b vdd vss sg13g2_nand2_2
xb_lower3 b_lower3 b_lower3_b vdd vss sg13g2_inv_2

* switches that follow the phases alone
xtrk_n trk_b track vdd vss sg13g2_inv_2
xtrk_p trk trk_b vdd vss sg13g2_inv_2
xrst_n rst_b greset vdd vss sg13g2_inv_2
xrst_p rst rst_b vdd vss sg13g2_inv_2
xa_top_n a_top_b atop vdd vss sg13g2_inv_2
xa_top_p a_top a_top_b vdd vss sg13g2_inv_2
xa_reset_n a_reset_b areset vdd vss sg13g2_inv_2
xa_reset_p a_reset a_reset_b vdd vss sg13g2_inv_2
xa_sample_n a_sample_b bsel vdd vss sg13g2_inv_2
xa_sample_p a_sample a_sample_b vdd vss sg13g2_inv_2
xa_fixed_n a_fixed_b adrive vdd vss sg13g2_inv_2
xa_fixed_p a_fixed a_fixed_b vdd vss sg13g2_inv_2
xb_top_n b_top_b bsel vdd vss sg13g2_inv_2
xb_top_p b_top b_top_b vdd vss sg13g2_inv_2
xb_reset_n b_reset_b breset vdd vss sg13g2_inv_2
xb_reset_p b_reset b_reset_b vdd vss sg13g2_inv_2
xb_sample_n b_sample_b atop vdd vss sg13g2_inv_2
xb_sample_p b_sample b_sample_b vdd vss sg13g2_inv_2
xb_fixed_n b_fixed_b bsel vdd vss sg13g2_inv_2
xb_fixed_p b_fixed b_fixed_b vdd vss sg13g2_inv_2
.ends apura_drivers
