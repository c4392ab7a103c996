* apura_clockgen: role registers and switch windows
.subckt apura_clockgen vdd vss clk smp_en pre_en ampa_en ampb_en strobe track atop bsel adrive apre areset breset greset
+ w34 w34_b

* clock input; the strobe also starts the delay chain
xclk_b clk_b clk vdd vss sg13g2_inv_2
xstrobe strobe clk_b vdd vss sg13g2_inv_4

* delay taps at about 1, 1.5, 3 and 4 ns, all one kind of RC stage,
* so 0 < 1 < 1.5 < 3 < 4 ns holds at every corner
xtap1 vdd vss strobe c1_b slow1 apura_delay length=19u
xtap15 vdd vss c1_b c15 slow15 apura_delay length=15u
xtap3 vdd vss c15 c3_b slow3 apura_delay length=30u
xtap4 vdd vss c3_b c4 slow4 apura_delay length=23u

* While the clock is low every stage is bypassed, so the taps return in their order within a few
* gate delays of the falling edge, instead of four edges spread over 32 to 36 ns that the solver
* must follow. The bypasses are off before the rising edge reaches each stage.
xbypass1 strobe clk_b slow1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbypass15 c1_b strobe slow15 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbypass3 c15 clk_b slow3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbypass4 c3_b strobe slow4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* windows after the rising edge
xw14 w14 c1_b c4 vdd vss sg13g2_nor2_1
xw04 w04 clk_b c4 vdd vss sg13g2_nor2_1
xw153 w153_b c15 c3_b vdd vss sg13g2_nand2_1
xw34 w34 c3_b c4 vdd vss sg13g2_nor2_1
xw34_b w34_b w34 vdd vss sg13g2_inv_1

* holding stage: the registers take the new roles at 3 ns, so until then they hold the old ones,
* while the enables already show the new ones
xrtrk vdd vss smp_en w34 w34_b rtrk rtrk_b apura_flop
xrpre vdd vss pre_en w34 w34_b apre apre_b apura_flop
xrampb vdd vss ampb_en w34 w34_b rampb rampb_b apura_flop

* switch phases: every opening sits at 0 or 1 ns and every closing at 4 ns, set by the windows;
* the roles change inside the windows. The enables are one-hot, so drive = pre or ampa.
xtrack track rtrk_b w14 vdd vss sg13g2_nor2_1
* bank A keeps the gates from track through amplify phase 1, and its top switch then stays
* closed: opened from 1 to 4 ns, it split the held charge between top plates and gates while the
* sampler's and the references' switches kicked the bottom plates, by an amount that hung on
* sub-picosecond edge timing (0.2 mV at the gates between two equal test points)
xrold vdd vss rampb clk_b strobe rold rold_b apura_flop
xswapping swapping ampb_en rold vdd vss sg13g2_or2_1
xatop atop w14 swapping rampb vdd vss sg13g2_a21oi_2
xbsel bsel rampb_b w14 vdd vss sg13g2_nor2_2
xadrive adrive rtrk rampb w14 vdd vss sg13g2_nor3_2
xareset areset rampb_b w04 vdd vss sg13g2_nor2_1
xbreset breset rampb w04 vdd vss sg13g2_nor2_1

* gate reset: through the track cycle, and from 1.5 to 3 ns wherever bank B leaves or takes the
* gates (old role or new role ampb), so not in amplify phase 1, where bank A keeps the held input
xswap swap_b ampb_en rampb vdd vss sg13g2_nor2_1
xgreset_n1 greset rtrk_b greset_n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xgreset_n2 greset w04 greset_n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xgreset_n3 greset_n w153_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xgreset_n4 greset_n swap_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xgreset_p1 greset_p1 rtrk_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xgreset_p2 greset w04 greset_p1 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xgreset_p3 greset_p3 w153_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xgreset_p4 greset swap_b greset_p3 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
.ends apura_clockgen
