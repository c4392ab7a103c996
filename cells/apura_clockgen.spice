* apura_clockgen: role registers and switch windows
.subckt apura_clockgen vdd vss clk smp_en pre_en ampa_en ampb_en strobe track atop bsel adrive apre areset breset greset

* clock input
xclk0 clk_b clk vdd vss sg13g2_inv_2
xclk1 c0 clk_b vdd vss sg13g2_inv_4
xclk2 c0_b c0 vdd vss sg13g2_inv_2
xstb strobe clk_b vdd vss sg13g2_inv_4

* delay taps at about 1, 1.5, 3 and 4 ns, all one kind of RC stage,
* so 0 < 1 < 1.5 < 3 < 4 ns holds at every corner
xtap1 vdd vss c0 c1 apura_delay length=26u
xtap15 vdd vss c1 c15 apura_delay length=13u
xtap3 vdd vss c15 c3 apura_delay length=39u
xtap4 vdd vss c3 c4 apura_delay length=26u

* windows, active low
xw04 w04_b c4 c0 vdd vss sg13g2_nand2b_1
xw14 w14_b c4 c1 vdd vss sg13g2_nand2b_1
xw015 w015_b c15 c0 vdd vss sg13g2_nand2b_1
xw153 w153_b c3 c15 vdd vss sg13g2_nand2b_1

* holding stage: roles of the cycle that starts at this edge, and bank B's role one cycle back
xdrive drive_en pre_en ampa_en vdd vss sg13g2_or2_1
xrtrk vdd vss smp_en c0 c0_b rtrk apura_flop
xrpre vdd vss pre_en c0 c0_b rpre apura_flop
xrampb vdd vss ampb_en c0 c0_b rampb apura_flop
xrdrive vdd vss drive_en c0 c0_b rdrive apura_flop
xrprev vdd vss rampb c0 c0_b rprev apura_flop

* roles delayed like c1, for the switches that open 1 ns after the edge
xdtrk vdd vss rtrk rtrk_d apura_delay length=26u
xdpre vdd vss rpre rpre_d apura_delay length=26u
xdampb vdd vss rampb rampb_d apura_delay length=26u
xddrive vdd vss rdrive rdrive_d apura_delay length=26u

* switch phases
xot track rtrk_d w14_b vdd vss sg13g2_and2_1
xoa atop rampb_d w14_b vdd vss sg13g2_nor2b_1
xob bsel rampb_d w14_b vdd vss sg13g2_and2_1
xod adrive rdrive_d w14_b vdd vss sg13g2_and2_1
xop apre rpre_d vdd vss sg13g2_buf_1
xor1 areset rampb w04_b vdd vss sg13g2_and2_1
xor2 breset rampb w04_b vdd vss sg13g2_nor2b_1

* gate reset: through the track cycle, and as a pulse wherever the bank on the gates changes
* (so not in amplify phase 1, where bank A keeps the held input)
xg1 change rampb rprev vdd vss sg13g2_xor2_1
xg2 pulse w153_b change vdd vss sg13g2_nor2b_1
xg3 greset rtrk w015_b pulse vdd vss sg13g2_a21o_1
.ends apura_clockgen
