* apura_respair: residue pair with common-mode loops
.subckt apura_respair vdd vss gp gm outp outm vcmi vcmo vbn rst rst_b

* local pmos mirror, 8.4 uA at tt
* The cascode holds the mirror's drain at vcmi less a Vgs, about 0.3 V, so its current
* no longer follows vdd; with the drain on vpl it rose about 9 % from 1.08 to 1.32 V
* at ss, -40 C, and the residue gain with it.
* 2.27 um against the 2 um diode in the bias block: at the lower drain voltage the
* mirror carries about 12 % less, and the ratio gives the tails their former current.
xmpb1 mirror vbn vss vss sg13_lv_nmos w=2.27u l=1u ng=1 as=0.77p ad=0.77p ps=5.22u pd=5.22u
xmpb3 vpl vcmi mirror vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb2 vpl vpl vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* local tail bias, 40 uA
* xmtb3 at half the pair density holds the drain of xmtb2 near the tail Vds;
* a plain diode at 0.3 V made the tails carry 10 to 20 % less at ss.
* 40 uA, not 10: the closing of phase 1 drops the pair sources by about 50 mV,
* the tails couple that into vtail, and a 10 uA diode took about 17 ns to
* restore it, a -6.9 mV lobe in the residue at 30 ns at ss.
xmtb1 vtail vpl vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtb3 vtail vcmi tref vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtb2 tref vtail vss vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* local cascode bias, 10 uA
* sink drains sit at the Vgs of a low-density sink device
xmcb3 vcasc vpl vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcb5 vcasc vcasc cmid vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmcb6 cmid cmid vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loads, about 2.7 kohm
xrlp vdd outp vss rsil w=1u l=400u
xrlm vdd outm vss rsil w=1u l=400u

* pair, 80 uA per side at tt, 2 um fingers as in the replica
* Stronger inversion than gm/ID 20 compresses less for the same gain, and
* the drop near 0.22 V keeps the current swing at 0.13 V input to about 60 %.
xmp outp gp sp vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.7u
xmm outm gm sm vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.7u
* degeneration, about 380 ohm, 0.07 of RL per side
* The rsil ratio carries about a seventh of the gain, so the gain moves less
* than gm/ID does over temperature. 54 um sets the extracted gain (drawn
* top-plate and gate routes, about 70 and 50 fF) to about 1.85 at tt;
* 80 um gave 1.65 to 1.75 over the corners.
xrdeg sp sm vss rsil w=1u l=54u

* tails, 80 uA each, gm/ID 22 at 0.2 V
* Two tails and a resistor between the sources carry no dc in the resistor.
* 4 um fingers as every device on vtail: the current per um of the kit's
* models rises with finger width (18 % more at 8 um than at 4 um, l=1u,
* Vgs 0.4 V, tt), and 4 um is the widest finger that divides 20, 24 and 192 um.
xmtp sp vtail vss vss sg13_lv_nmos w=192u l=1u ng=48 as=33.32p ad=32.64p ps=266.3u pd=263.6u
xmtm sm vtail vss vss sg13_lv_nmos w=192u l=1u ng=48 as=33.32p ad=32.64p ps=266.3u pd=263.6u

* common-mode sinks, cascoded, cascodes in 8 um fingers
xmcp outp vcasc kp vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xmcm outm vcasc km vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* replica-set part, six units (three quarters)
xmsap kp vsr vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.19p ad=1.02p ps=12.38u pd=10.2u
xmsam km vsr vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.19p ad=1.02p ps=12.38u pd=10.2u
* fast-loop part, two units
xmsbp kp vsf vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.51p ad=0.34p ps=4.68u pd=2.68u
xmsbm km vsf vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.51p ad=0.34p ps=4.68u pd=2.68u

* replica half circuit, one eighth
xrr1 vdd rep1 vss rsil w=1u l=400u
xrr2 rep1 rep2 vss rsil w=1u l=400u
xrr3 rep2 rep3 vss rsil w=1u l=400u
xrr4 rep3 rep4 vss rsil w=1u l=400u
xrr5 rep4 rep5 vss rsil w=1u l=400u
xrr6 rep5 rep6 vss rsil w=1u l=400u
xrr7 rep6 rep7 vss rsil w=1u l=400u
xrr8 rep7 rep vss rsil w=1u l=400u
xmr rep vcmi sr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtr sr vtail vss vss sg13_lv_nmos w=24u l=1u ng=6 as=4.42p ad=4.08p ps=32.1u pd=28.7u
xmcr rep vcasc kr vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* one unit stands for all eight of a side
xmsr kr vsr vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica error amplifier, 12 uA
* l=4u inputs: at l=1u gm/gds of the nmos was only 20
xme1p d1 rep te1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme1m vsr vcmo te1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme1l d1 d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xme1o vsr d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xme1t te1 vtail vss vss sg13_lv_nmos w=24u l=1u ng=6 as=4.42p ad=4.08p ps=32.1u pd=28.7u
* dominant pole of the replica loop, returned to vdd
* A vdd step then moves vsr by about three quarters of itself, which raises
* the sink current by the step over RL and holds the output common mode.
xcff1 vdd vsr cap_cmim w=8u l=8u
xccr vdd vsr cap_cmim w=22u l=22u

* common-mode sense, 120 kohm rhigh with bypass
* rhigh keeps the sense load to 2 % of RL
xrsp outp cms vss rhigh w=0.5u l=37u
xrsm outm cms vss rhigh w=0.5u l=37u
xcsp outp cms cap_cmim w=5.8u l=5.8u
xcsm outm cms cap_cmim w=5.8u l=5.8u

* fast common-mode amplifier, 12 uA
xme2p d2 cms te2 vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xme2m fast vcmo te2 vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xme2l d2 d2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xme2o fast d2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xme2t te2 vtail vss vss sg13_lv_nmos w=24u l=1u ng=6 as=4.42p ad=4.08p ps=32.1u pd=28.7u
* ac coupling, the fast loop acts only above about 0.3 MHz
* At dc vsf equals vsr, so all eight sink units follow the replica and its
* loop sets the output common mode alone.
xcfc fast vsf cap_cmim w=20u l=20u
xrfb vsr vsf vss rhigh w=0.5u l=300u

* gate reset
* vcmi sits near 0.75 V at ss, where an NMOS at 1.03 V has no drive at -40 C,
* so the reset is three PMOS: two to vcmi and an equaliser between the gates
* 24 um: under 0.45 kohm from vcmi = 0.72 V up, ss, -40 C, 1.03 V (switch table)
* 6 um fingers: three 8 um fingers gave 1 mV more output offset
xmrp gp rst_b vcmi vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=3.4p ps=31.4u pd=25.4u
xmrm gm rst_b vcmi vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=3.4p ps=31.4u pd=25.4u
xmrq gp rst_b gm vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=3.4p ps=31.4u pd=25.4u
.ends apura_respair
