* apura_comparator: preamplified latched comparator
.subckt apura_comparator vdd vss outp outm thp thm strobe d d_b vbn

* signal pair
* 4 um2 each for 2 mV sigma of Vt, weak inversion at 0.70 V input
xm1 pre_m outp tail_s vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm2 pre_p outm tail_s vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* threshold pair
xm3 pre_p thp tail_t vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm4 pre_m thm tail_t vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* tail sources
* 20 uA each from vbn, 12 um2: the ratio of the two tails scales the threshold
xm5 tail_s vbn vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xm6 tail_t vbn vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* loads
* 16 kohm, 0.3 V drop at tt, latch inputs at 0.65 V or more at ss_hot
xr1 vdd pre_p vss rsil w=0.5u l=1150u
xr2 vdd pre_m vss rsil w=0.5u l=1150u

* latch tail
xm10 lat_s strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* latch inputs
* 3.2 um2 each: the preamplifier gain at the threshold is only about 1.1 to 1.6
xm11 lat_dp pre_p lat_s vss sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm12 lat_dm pre_m lat_s vss sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* regenerative pair
xm13 lat_a lat_b lat_dp vss sg13_lv_nmos w=2u l=0.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm14 lat_b lat_a lat_dm vss sg13_lv_nmos w=2u l=0.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm15 lat_a lat_b vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm16 lat_b lat_a vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* reset while strobe is low
xm17 lat_a strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 lat_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm19 lat_dp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm20 lat_dm strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffers
* equal loads on both latch outputs whatever the state of the output latch
xm21 set lat_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm22 set lat_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm23 reset lat_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm24 reset lat_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* set rises when the input is above the threshold and makes d high
xm25 d_up reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm26 d d_b d_up vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm27 d reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm28 d d_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm29 d_b_up set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm30 d_b d d_b_up vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm31 d_b set vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm32 d_b d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends apura_comparator
