* apura_delay: RC delay stage for the switch windows, inverting
.subckt apura_delay vdd vss a y slow length=26u

* rppd over cmim: 26 um is about 13.5 kohm on 96 fF
* every stage uses the same R and C per unit delay, so the order of the taps holds at every corner
xr a slow vss rppd w=0.5u l={length}
xc slow vss cap_cmim w=8u l=8u

* tap inverter, also the driver of the next stage
xout_n y slow vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xout_p y slow vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

.ends apura_delay
