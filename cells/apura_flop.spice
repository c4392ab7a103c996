* apura_flop: rising-edge register for the clock generator
.subckt apura_flop vdd vss d clk clk_b q

* master, transparent while clk is low
xmaster_n d clk_b master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_p d clk master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_in master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_ip master_b master vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
* clocked feedback, on only while the pass gate is off, so nothing fights at the edge
* (ratioed keepers did not let the pass gate flip the latch at ss, -40 C)
xmaster_fp1 master_f1 master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmaster_fp2 master clk_b master_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmaster_fn2 master clk master_f0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmaster_fn1 master_f0 master_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* slave, transparent while clk is high
xslave_n master_b clk slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_p master_b clk_b slave vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverter sized for about 20 fF of gates and wire
xslave_in q slave vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xslave_ip q slave vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xslave_fp1 slave_f1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xslave_fp2 slave clk slave_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xslave_fn2 slave clk_b slave_f0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xslave_fn1 slave_f0 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends apura_flop
