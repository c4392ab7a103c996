* apura_sample: input sampler, one switch per unit
.subckt apura_sample vdd vss inp inm botp1 botp2 botp3 botp4 botm1 botm2 botm3 botm4 trk trk_b

* one gate drive per side; every unit keeps its own pass devices,
* so the plates are never tied together while off
xtrack_p vdd vss inp botp1 botp2 botp3 botp4 trk trk_b apura_bootswitch_quad
xtrack_m vdd vss inm botm1 botm2 botm3 botm4 trk trk_b apura_bootswitch_quad

* input wiring, wire estimate
cwire_inp inp vss 20f
cwire_inm inm vss 20f

.ends apura_sample
