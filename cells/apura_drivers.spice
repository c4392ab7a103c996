* apura_drivers: decision gating and switch drivers
.subckt apura_drivers vdd vss strobe track atop bsel adrive apre areset breset greset hi lo
+ cmp_strobe trk trk_b rst rst_b a_top a_top_b a_reset a_reset_b a_sample a_sample_b a_fixed a_fixed_b
+ a_raise2 a_raise2_b a_lower2 a_lower2_b a_raise3 a_raise3_b a_lower3 a_lower3_b b_top b_top_b b_reset b_reset_b
+ b_sample b_sample_b b_fixed b_fixed_b b_raise2 b_raise2_b b_lower2 b_lower2_b b_raise3 b_raise3_b b_lower3 b_lower3_b

* comparator strobe
xst cmp_strobe strobe vdd vss sg13g2_buf_4

* decision for bank A, forced to d = 0 in pre-decision
xhia hi_a apre hi vdd vss sg13g2_nor2b_1
xloa lo_a apre lo vdd vss sg13g2_or2_1

* reference selection, active high
xa_r2 a_r2 adrive lo_a vdd vss sg13g2_and2_1
xa_l2 a_l2 lo_a adrive vdd vss sg13g2_nor2b_1
xa_r3 a_r3 adrive hi_a vdd vss sg13g2_and2_1
xa_l3 a_l3 hi_a adrive vdd vss sg13g2_nor2b_1
xb_r2 b_r2 bsel lo vdd vss sg13g2_and2_1
xb_l2 b_l2 lo bsel vdd vss sg13g2_nor2b_1
xb_r3 b_r3 bsel hi vdd vss sg13g2_and2_1
xb_l3 b_l3 hi bsel vdd vss sg13g2_nor2b_1

* output pairs: an inverter gives the complement, a second one the true phase,
* so each pair is skewed by one gate delay only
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
xa_raise2_n a_raise2_b a_r2 vdd vss sg13g2_inv_2
xa_raise2_p a_raise2 a_raise2_b vdd vss sg13g2_inv_2
xa_lower2_n a_lower2_b a_l2 vdd vss sg13g2_inv_2
xa_lower2_p a_lower2 a_lower2_b vdd vss sg13g2_inv_2
xa_raise3_n a_raise3_b a_r3 vdd vss sg13g2_inv_2
xa_raise3_p a_raise3 a_raise3_b vdd vss sg13g2_inv_2
xa_lower3_n a_lower3_b a_l3 vdd vss sg13g2_inv_2
xa_lower3_p a_lower3 a_lower3_b vdd vss sg13g2_inv_2
xb_top_n b_top_b bsel vdd vss sg13g2_inv_2
xb_top_p b_top b_top_b vdd vss sg13g2_inv_2
xb_reset_n b_reset_b breset vdd vss sg13g2_inv_2
xb_reset_p b_reset b_reset_b vdd vss sg13g2_inv_2
xb_sample_n b_sample_b atop vdd vss sg13g2_inv_2
xb_sample_p b_sample b_sample_b vdd vss sg13g2_inv_2
xb_fixed_n b_fixed_b bsel vdd vss sg13g2_inv_2
xb_fixed_p b_fixed b_fixed_b vdd vss sg13g2_inv_2
xb_raise2_n b_raise2_b b_r2 vdd vss sg13g2_inv_2
xb_raise2_p b_raise2 b_raise2_b vdd vss sg13g2_inv_2
xb_lower2_n b_lower2_b b_l2 vdd vss sg13g2_inv_2
xb_lower2_p b_lower2 b_lower2_b vdd vss sg13g2_inv_2
xb_raise3_n b_raise3_b b_r3 vdd vss sg13g2_inv_2
xb_raise3_p b_raise3 b_raise3_b vdd vss sg13g2_inv_2
xb_lower3_n b_lower3_b b_l3 vdd vss sg13g2_inv_2
xb_lower3_p b_lower3 b_lower3_b vdd vss sg13g2_inv_2
.ends apura_drivers
