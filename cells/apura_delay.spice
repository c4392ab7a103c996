* apura_delay: RC delay stage for the switch windows
.subckt apura_delay vdd vss a y length=26u

xin_n mid_b a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xin_p mid_b a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

* rppd over cmim: 26 um is about 13.5 kohm on 96 fF, 1 ns at tt
* every stage uses the same R and C per unit delay, so the order of the taps holds at every corner
xr mid_b slow vss rppd w=0.5u l={length}
xc slow vss cap_cmim w=8u l=8u

xout_n y slow vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xout_p y slow vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

.ends apura_delay
