* apura_flop: role register, a latch open in a short window after the clock edge
.subckt apura_flop vdd vss d open open_b q q_b

* The window opens 3 ns after the rising edge and closes at 4 ns. The enables changed at the
* falling edge before, so the input is quiet while the latch is open and needs no second stage.
xpass_n d open q vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpass_p d open_b q vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

* inverted output, about 15 fF of gates
xout_n q_b q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xout_p q_b q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

* clocked feedback, on only while the pass gate is off, so nothing fights at the edge
* (ratioed keepers did not let the pass gate flip the latch at ss, -40 C)
xhold_p1 hold_p q_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_p2 q open hold_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_n2 q open_b hold_n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
xhold_n1 hold_n q_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u

.ends apura_flop
