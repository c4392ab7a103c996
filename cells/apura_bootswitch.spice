* apura_bootswitch: bootstrapped nmos switch to a fixed low reference
.subckt apura_bootswitch vdd vss a b on on_b

* pass device, source at vrefm
* Ron 356 ohm at 0.5 V, ss, -40 C, 1.03 V; a 3 um pmos beside it measured over 0.6 Mohm there
* (switch table), so there is none
xpass_n a gate b vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.5p ad=0.75p ps=6.2u pd=3.1u

xdrive vdd vss a gate on on_b apura_bootdrive

.ends apura_bootswitch
