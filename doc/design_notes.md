# Design notes

Failures met while building the converter, each with its cause and fix. Figures name the run that showed them and say whether they come from the schematic or the extracted core.

## Residue pair and bias

**Gain and linearity collapsed at ss, −40 °C.** A single beta multiplier biased the pair at gm/ID 20. At −40 °C its current fell by about 40 %, the pair slid into weak inversion, Gpair dropped to 1.77 and the slope at 0.13 V to 0.49 of small signal (own DC sweep of the pair). The reference is now the sum of a beta multiplier, whose current rises hot and at ff, and a loop that puts a Vgs across rsil, whose current rises cold and at ss. The pair is 16u/0.13u with degeneration of 0.1 RL per side, so the gain leans on the rsil ratio. Gpair is now 2.01 to 2.05 at all four corners.

**Tails short of current at ss.** The tail reference diode sat at 0.3 V while the tails run at about 0.16 V, so the 1 µm tails carried 10 to 20 % less than their ratio. A cascode with its gate on vcmi now holds the reference drain at the tail Vds.

**Main outputs 2.7 mV off the replica.** The pair had 4 µm fingers and the replica 2 µm; the narrow-width threshold shift moved the replica. Both now use 2 µm fingers.

**Replica amplifier gain of about 20.** Its NMOS inputs at 1 µm had gm/gds of 20. They are 4 µm long now, with the compensation capacitor enlarged to keep the phase margin.

**Phase margin of 22°.** A 12 MHz pole sat at the common-mode sense node, a 16 µm² amplifier gate on 120 kΩ of rhigh. Smaller amplifier inputs and 50 fF bypass capacitors moved it out.

**Fast common-mode loop fighting the replica loop.** The two loops drove the sinks to different DC levels. The fast amplifier now couples into the sink gate through 0.6 pF only, and that gate takes its DC level from the replica loop through about 1 MΩ of rhigh, so the fast loop acts above about 0.3 MHz.

**Supply steps corrected twice.** Both loops reacted to a vdd step and left −22 mV at 10 ns. The replica loop's compensation capacitor now returns to vdd, so the sink bias follows the supply.

**Start-up injected in normal operation.** With the core in weak inversion the device meant to switch the start-up off never turned on. It is now a copy of the core device. The start-up bench forces the zero-current state with initial conditions, because the models leave the bias at zero only at ss without the injector (own trial deck). With the start-up pull-up held off (the planted fault `tests/faults/circuit/bias_startup_pullup_off.patch`), the zero-current state held at ss, −40 °C (3.4 pA after 60 µs) and leakage alone started the loops at the other corners within 0.8 µs, so `bias_startup` catches that fault at ss only.

**Residue gain followed the supply.** At a fixed process and temperature the gain rose with vdd: `core_gain` read bank B at ss, −40 °C as 1.874 at 1.08 V and 2.047 at 1.32 V (input stage 2.100), and the rise was 4.1 to 9.2 % at every process and temperature (table in Crossed corners below, extracted core). A small-signal probe of the extracted core (the gates driven about vcmi by an AC source, bias from `apura_bias`, the banks' switches held in the amplify state, operating points printed, not a product bench) put it in the tail current, which rose 21 % from 1.08 to 1.32 V at ss, −40 °C. About half came from the core itself: the local reference mirror `xmpb1` (1 µm) had its drain on vpl, which moves one for one with vdd, and drain-induced barrier lowering raised its current 9 %. The other half came from `apura_bias`, whose vbn current rose 8 to 11 %. Its beta multiplier develops only about 40 mV across rcore, so the drain voltage of its 0.5 µm NMOS, which also follows vdd, moved its current 11 to 18 %, and at ss, −40 °C and 1.08 V the threshold loop's mirror sits out of saturation (its drain node needs 0.95 V). vcmi moved 55 mV with the bias block's supply, but the gain followed the current, not vcmi. The probe's pair gain times each corner's bank attenuation, taken from `core_gain` on the design before, predicted `core_gain` on the changed designs within 0.3 %; the figures marked probe below are such predictions.

`xmpb1` now has a cascode whose gate is on vcmi, so its drain sits at about 0.3 V whatever the supply, and it is 2.27 µm wide instead of 2 µm, since at the lower drain voltage it carried about 12 % less and the tails would have lost that current at the four corners. The bias block is unchanged. The gain's rise from 1.08 to 1.32 V is now 2.8 to 6.8 % at the six process and temperature pairs, against 4.1 to 9.2 % before (`core_gain`, bank B), and the locked corners kept their gains within 0.013 (`residue_dc` banks 1.835, 1.884 to 1.887, 1.871 to 1.873 and 1.775 at tt, ss, ss_hot and ff, against 1.843, 1.875 to 1.876, 1.857 to 1.859 and 1.787; `core_gain` input stage at ss 1.935 against 1.922).

Every way tried of also taking the bias block's share out moved the locked corners out of the row. At one supply and temperature the stage gain at ss with wcs resistors and capacitors is about 10 % above ff with bcs (3.5 % of it from the banks' attenuation, which falls with the smaller bcs capacitors), and `core_gain`'s input stage reads 2 to 3 % above bank B. That is 12 to 13 % against the row's 11.4 % (1.95 / 1.75). The locked corners put 1.08 V with ss and 1.32 V with ff, where the supply rise offsets the process spread, so a gain that no longer follows the supply lowers ff or raises ss and ss_hot. The attempts, each run on the extracted core:

| Attempt | Gain rise 1.08 to 1.32 V, ss and ff at −40 °C | Locked corners | Kept |
|---|---|---|---|
| Before | +9.2 %, +7.4 % (`core_gain`) | within 1.75 to 1.95, input stage 1.922 at ss | |
| 1. `xmpb1` cascoded, the local PMOS diode 3.45 µm instead of 4 µm to restore the tail current | +6.8 %, +5.2 % (probe) | within, 1.782 to 1.925 (`core_gain`) | no: settling at ss 110.2 ns against 81.7 ns (`residue_step`), the common-mode ringing's first lobe 25 % larger; the narrower diode alone gave 113.7 ns and the cascode with its gate on a quiet DC source 112.7 ns (the bench on the old layout's netlist with those devices edited in) |
| 1b. `xmpb1` cascoded and 2.27 µm, the diode as before (this design) | +6.8 %, +5.2 % (`core_gain`) | within, 1.777 to 1.935 (`core_gain`), `residue_dc` 1.775 to 1.887 | yes: settling 81.2 ns, stage memory 0.274 mV |
| 2. the cascode of 1 (`xmpb1` at 2 µm) with a bias block rebuilt for supply rejection: cascodes on the beta multiplier's 4x device and on the vbp mirror, their gate bias from a diode fed by the threshold loop, PMOS cascodes from a bias fed the same way, a threshold loop that needs less headroom, the vcmi source at 2 µm; the blend of the two currents and the vcmi current searched with the probe | +3.0 %, +1.6 % (`core_gain`); the bias current +2 to 4 % instead of +8 to 11 % | `core_gain` input stage 1.959 at ss_hot, out; no blend held the locked corners with the ss_hot sinks at 20 µA or more at 1.03 V | no |
| 3. 2 with the degeneration at 62, 70 or 80 µm instead of 54 µm and more tail current to restore the gain | the same as 2 (probe) | the ratio of the locked corners' highest to lowest gain stayed at 1.100 to 1.103, and the ss_hot tails at 70 to 75 µA left the sinks under 20 µA at 1.03 V | no |

With the beta multiplier's cascode alone added to 1b (three devices, probe), the bias current rose 2.5 % instead of 9 %, but the locked corners then spanned 1.14 in ratio and no centring held them. The bias block's share of the supply rise therefore stays until the gain's process spread is narrowed, which is the open item of the resistor corner below (the design review, DR-23).

## Switches and banks

**Gate reset over 0.5 kΩ.** The pair's gate reset PMOS were 12 µm and measured 645 to 880 Ω at vcmi = 0.76 to 0.72 V at ss, −40 °C and 1.03 V (switch table of `model/sizing.py`). They are 24 µm now, 443 Ω at worst over that range.

**PMOS top-plate switches too large.** At ss, −40 °C and 1.03 V a PMOS needs 15 µm at 0.76 V and 76 µm at 0.62 V to reach 0.5 kΩ. The top-plate and vcmi switches use the bootstrapped switch instead.

**Oxide stress in the bootstrapped switch.** Driving the top PMOS gate straight from on_b would put a + vdd, up to 2.3 V, across its oxide. Its gate now follows the bootstrap bottom plate through a small NMOS.

**One sampler switch per side tied the plates together.** Fanned out to four bottom plates, one switch per side would join the plates for good and short the references through the switches in the drive phase. Every unit now has its own pass devices, and the four units of a side share one bootstrapped gate drive (`apura_bootswitch_quad`).

## Comparator

**Threshold shift of 8.6 mV.** A NAND set-reset latch hung on the regenerative latch loaded it unequally with its stored state, so the last decision biased the next one. Equal inverter buffers now isolate the latch from a NOR set-reset latch; the nominal shift is under 1 mV.

**Tail ratio scaling the threshold.** With the threshold pair at ±0.1 V the preamplifier gain there is only about 1.3, and the ratio of the two tail currents scales the threshold. The tails are 12 µm² each. A shared tail would remove the ratio error but couple the threshold to the input common mode.

**Each decision was read at two instants.** The drivers take hi and lo through latches that close a few ns after the edge, while the sequencer read the comparators themselves at the falling edge, 31 ns after it, so a decision that resolved after the latches closed would have left the banks on the previous decision and the output word on the new one (the design review, DR-21). The drivers now give their held decisions out through inverters of their own, and those are the `hi` and `lo` outputs of `apura_adc` that the sequencer shifts out; the comparators' outputs are internal nets. With the speed bench's two conversions at tt (extracted core, trap, with the reference decoupling below as well) the 30 decisions came out as before the change. `benches/decision_time.sp` (schematic: the high comparator on the bias block, the clock generator and drivers, 1 mV below and above the comparator's own threshold) prints, after the strobe edge at the comparator:

| Corner | Threshold found | Decision | Latches close | Held decision at the drivers' output |
|---|---|---|---|---|
| tt | 99.33 mV | 0.40 ns | 5.35 ns | 4.64 ns |
| ss | 99.26 mV | 0.77 ns | 8.39 ns | 7.54 ns |

The threshold is where the preamplifier's outputs balance in a DC sweep before the transient. Its first form stepped at 0.05 ns for six strobes and took 113 CPU-s per corner; at the benches' 0.5 ns and four strobes it takes about 38, and the decision time moved by under 1 ps and the closing by 20 ps.

**Comparator tails at 80 % of their current.** `comparator_offset` fed vbn from an ideal 10 µA into a 2/1 µm diode, 0.419 V at tt. The bias block gives its own vbn diode 7.8 µA (4.3 and 3.5 µA from its two mirrors, against the 5.7 and 4.3 µA of its comments), so vbn sits at 0.396 V and each comparator tail carries 15.8 µA instead of 19.5 µA (operating points at tt, schematic). A copy of the vbn device with its drain at vdd, as `bias_startup` reads the current, carries about 9.8 µA there. The bench now takes vbn from the bias block (the design review, DR-24), and at tt over the 30 seeds of the row the thresholds spread wider, 3σ about the mean from −24.0 to +27.4 mV for the high comparator (σ 8.6 mV) and from −30.4 to +27.4 mV for the low one (σ 9.6 mV), against −16.2 to +15.8 and −13.3 to +16.3 mV with the ideal source (last CI). The row's ±40 mV holds; the architecture's 10 mV σ budget is nearly used. In DC sweeps of the same 30 seeds (probe decks), the preamplifier's balance point spread by 5.3 mV with the bias block and 5.0 mV with the ideal source, and the decided threshold lay 7.3 mV rms from it, so the wider spread comes from the latch, which the preamplifier's gain of 1.1 to 1.6, lower at the lower current, divides. The bias currents were not changed. The bench now takes about 89 CPU-s per seed (2,661 CPU-s for the 30).

## Clock generator and simulation time

**Whole-converter transients ten times slower than planned.** The first clock generator was built from the kit's delay and flip-flop cells: about 500 transistors whose many internal edges set the time step. The forced-decision run took about 500 s of CPU per simulated µs at tt, and the clock generator and drivers alone needed 112 s for 300 ns. The delays are now RC stages (`apura_delay`, rppd over cmim) and the registers a 16-transistor flip-flop (`apura_flop`); the sampler and bank output switches share one gate drive per four units. That halved the time, to about 300 s per µs; the whole converter with its sequencer runs at about 430. Looser tolerances (reltol 3e-4, trtol 20, KLU) saved another 20 to 40 % in single trials but stalled in longer runs, so they are not used. Even so the conversion and ripple benches do not fit in CI and are run by hand (`make conversion`, `make ripple`).

**Operating point of the whole converter not found.** ngspice could not find it and fell back to a transient operating point. Every whole-converter run now starts from zero with `uic` and ramps the supply over 100 ns, which is also a start-up test of every block. The first test point after 8 cycles was still 6.6 mV off the later repeats at ss_hot, so every run now settles for 13 cycles (0.8 µs) first.

**Time step collapsing on vdd.** Runs stopped on "timestep too small, trouble with node vdd" at switching instants, at every tolerance tried, with the supply through 1 Ω and with a 10 pF decoupling capacitor. A 10 GΩ shunt on every node (`rshunt`, for the floating top plates and gates) with gmin at 1e-10 and the supply straight from its source removed the stall at ss in a 1.5 µs trial, and none of the 20 transients of the CI rehearsal stalled; a run that still stalls is repeated with tighter truncation-error tolerances. The ripple bench keeps its 1 nH and 1 Ω, as the specification sets them.

**Measures in ngspice keep old values.** A `meas` that fails leaves its previous result in place. The decks keep results in variables and print a figure only when every measure behind it found its event.

**A measure that signoff reads even where the deck skips it.** `bias_startup` measured the start time of the zero-current copy inside an `if` that ran only once the copy had started. With the planted start-up fault at ss the copy never started, and signoff still reported the measure as having found nothing, so the run gave no figure instead of a failing ratio. The bench now prints the copy's peak current, a measure that always finds its value, and no start time.

**Role registers stuck at ss, −40 °C.** The first 12-transistor flip-flop held its nodes with ratioed keepers. At ss and −40 °C the pass gates could not overpower them and the register never changed, which the stretched-clock settling bench showed as a bank that never returned to the gates. The latches now use clocked feedback inverters that are off while their pass gate is on (16 transistors); a register check at all four corners passes.

## Benches

**Stage curves extrapolated past their samples.** The first test-point plan chose decisions from a linear stage of gain 1.85. The real stage compresses, so the residues it produced stayed inside about two thirds of each range, and conversions near full scale were decoded on the cubic's extrapolation: +0.3794 V came out 2.8 LSB high at tt (forced-decision and conversion runs at tt). The plan now uses a compressive nominal stage, starts with points that reach the ends of every range (full scale on the input stage, the largest residues of each bank), and may force a decision outside its own range to push the next residue to an end. Samples outside a curve's range are left out of its fit.

**Settling measured against a drifting value.** With the cycle stretched to 250 ns the output drifts by about 1.6 mV after settling at ss, −40 °C, so a band around the value at the end of the stretched cycle was left only after 177 ns. The bench now takes the value at the normal sampling instant as the reference and prints the later drift separately (`drift_mv`); the output is within 0.4 mV of it 24 ns after the edge.

**Stage output remembers the previous decision.** The cubic fits of the d = +1 and d = −1 curves leave about 1 mV rms, against 0.02 to 0.1 mV for d = 0. In the stage-curve transient of the CI run of `dc_sweep` at tt, every bank B sample with d2 = +1 lies 0.5 to 1.4 mV above the fit when d1 was +1 and 0.8 to 1.1 mV below it when d1 was −1; bank B's d = −1 samples show the mirror image. The residue of a phase therefore depends on the decision of the phase before, which a curve per bank and decision cannot hold. The slope of the output at the sampling instant is under 0.04 mV/ns, so it is not incomplete settling of the step. The candidates are the sampling bank's bottom plates, which come to the outputs from the previous reference pattern, and the charge that its top plates return to vcmi. This limits the decoded accuracy near full scale and is the next thing to fix.

## Stage memory and settling

**vcmi carried the stage's history.** A stage-memory bench (`benches/stage_memory.py`) at tt on the schematic moved the residue by 0.46 mV in phase 1, 1.21 mV in phase 2 and 0.99 mV in phase 3 when only the previous decision changed. Saving the inner nodes of two equal test points after opposite ones showed vcmi 10 mV apart and the gate common mode 6.5 mV apart at the sampling instants, decaying over several cycles. The 10 µA vcmi generator has about 32 kΩ of output impedance. The bootstrap drives of the vcmi switches and the gate reset take about 1 µA of charge from it on average, so it sat about 50 mV low, swung 17 mV within each test point and was still creeping up 1 µs after start-up. The generator now runs at 80 µA. In the same probe at tt vcmi then sits at 724 to 726 mV and the two equal test points differ by under 0.03 mV on vcmi. The tail Vds rose to 0.17 V at ss and 0.21 V at tt (`make tables`), which meets the 0.16 V budget.

**The input was sampled with a timing-dependent charge split.** With vcmi fixed, the two equal test points still held input samples 0.235 mV apart on the gates. The clock generator opened bank A's top-plate switch from 1 to 4 ns after every edge, also at the end of the track cycle, when bank A keeps the gates. Its opening coincided with the sampler's turn-off, so the sampler's charge kick on the bottom plates was shared between the top plates and the gates in a ratio set by sub-picosecond edge timing. The top-plate switch of bank A now stays closed when bank A keeps the gates (track to pre-decision to phase 1), from a latch that holds the old role through the window.

**The fast common-mode loop was not the carrier.** Coupling the fast loop to the sinks at DC instead of through 0.6 pF changed the stage-memory figures by under 0.01 mV at tt (schematic, first vcmi generator), so the AC coupling stays. Cutting the comparators' inputs from the pair outputs changed them by under 0.02 mV, so comparator kickback is not the carrier either.

**Phases 2 and 3 followed the next decision.** After both fixes the phase-1 residue moved 0.003 mV between equal test points, but the residue of phase 2 moved by −2.26 mV when bank A drove phase 1 with d = +1 instead of 0, and by +0.43 mV with d = −1 (`stage_memory`, tt, extracted core). Saving the plates, gates and references of those cases showed the cause. The decision reaches the drivers about 0.9 ns after the edge (the comparators, or the forced decision of the benches), while the bank that leaves the gates stays gated on until about 1.9 ns. For about 0.9 ns that bank's bottom plates took the next decision's pattern, its top plates left the gates at 2.0 ns about 80 mV apart from the d = 0 case, and their reset to vcmi at about 6 ns reached the gates through about 7 fF of drawn route after the gate reset had opened at 4.7 ns. The drivers now take the decisions through two latches that open in the 3 to 4 ns window with the role registers (20 transistors). Phase 2 went to −0.46 and −0.97 mV and phase 3 from −2.21 and −0.01 to −0.63 and −1.34 mV (`stage_memory`, tt, extracted core, two-point bench).

**The bench read the stage's curvature as memory.** With every decision at 0, the two-point brackets of `stage_memory` read −0.12 mV in phase 2 and −0.41 mV in phase 3 (probe decks at tt), because a straight line through two points misses the curve's bend, and in phase 3 the brackets held r2 at about −64 and −2 mV against +33 mV for the reference, so the line was extrapolated. Each bracket now has three points, read off the parabola through them, and the phase-3 brackets are centred on the reference residue.

**Unequal coupling between the banks.** In the drawn core, the top-plate route of each bank saw the two halves of the other bank's units 2 and 3 unequally: b_topp coupled 0.58 to 0.60 fF to a_botp2 and a_botm3 but only 0.12 to 0.22 fF to a_botm2 and a_botp3, and the other routes showed the same pattern. The sampling bank's charge is frozen about 0.6 ns after the edge, while the bank that drove still has its bottom plates at the previous decision's ±0.4 V pattern, and those plates move afterwards, so a differential charge that follows the previous decision stayed on the held plates. The bottom-plate routes went down to the array's bus, round a trunk and back up to the output switches, some 420 µm each on a 0.42 µm pitch beside the other bank's, which also put 0.6 to 0.7 pF per side between the banks. The bottom plates now go up under their own column, shielded from every top plate by the plates above, into the output switches' bus in groups of one bank and side between vss shields; the unit rows are ordered so that a top plate's vertical neighbours are its own bank's other side, the top lanes so that the other bank's p and m lanes lie beside them alike, and the top-plate tracks and outputs lie between vss shields. On the extracted core the coupling between the banks fell from 1.29 pF to 24 fF and the other-bank differential charge per volt from up to 1.3 fF to 0.11 fF; the top plates gained 1 to 4 fF and the gates lost 10 fF. `stage_memory` at tt fell from 0.88 to 0.30 mV (phase 2 +0.30/−0.30, phase 3 +0.29/−0.23 mV), `residue_dc` at tt fitted with 0.15 mV rms instead of 0.3, and the core grew to 236.3 × 290.1 µm. The remainder follows the previous decision's sign and is not carried by these couplings; the reference switches release different charge on the plates of the bank that drove (the PMOS-only vrefp switch against the bootstrapped vrefm switch), worth 0.1 to 0.27 mV in the probe decks before the change, and are the next suspect. vcmi held ideal, the fast loop coupled at DC and the references were each ruled out in those probe decks. `core_gain` now reads bank A 0.03 to 0.05 above bank B and a −5 to −6 mV offset (before −0.01 to +0.02 and −1.5 mV), while `residue_dc` at tt reads the banks equal; the cause was not found.

**Settling misses at ss (open).** Against the settled value, phase 1 at ss settles in 65 ns: the output overshoots by 7.5 mV at 20 ns and is still 6.9 mV off at 35 ns, while phases 2 and 3 settle in 33 to 45 ns (CI rehearsal, extracted core, 250 ns stretch). Probe decks built from the bench's runs at ss found four parts. The pair's source common mode drops about 50 mV when phase 1 closes, the two 192 µm tails couple that into the shared tail-bias node, which falls 5.5 mV and is restored by its 10 µA diode in about 17 ns. The tail current falls 2 to 3 %, and the output common mode rises 24 mV, which at a 0.31 V residue is the −6.9 mV lobe at 30 ns; a 40 µA tail bias removed the lobe in a probe deck, for about 30 µA more supply current. The dominant pole is 5.7 ns at ss against the 3.9 ns budget, because the two banks' bottom plates couple by 0.6 to 0.7 pF per side in the drawn core, which nearly doubles the sampling load; without that coupling it is 4.2 ns and phase 3 settles about 30 ns after closing. The AC-coupled fast common-mode loop rings with a period of about 90 ns and swings the output common mode by 10 to 25 mV, which shows at large residues; with the first two removed, phase 1 still keeps a +0.6 mV hump at 40 ns that decays in about 60 ns. Finally, the 10 GΩ shunts and gmin of the benches bleed the held gates by 0.25 mV per µs differentially, so in a 1000 ns stretch the output still moved 0.07 mV per 100 ns and the bench found no settled value; with gmin at 1e-12 and no shunt the gates held to 1 µV in a probe deck. The first, the second and the last are now changed, the third is not (below).

**Tail bias at 40 µA.** The tail bias of the pair runs at 40 µA through a diode, cascode and mirror four times as wide at the same density, so the tail currents and the gain stay (residue gain at tt 1.836/1.846 against 1.842/1.851), for about 30 µA more supply and 15 µm more core height. The tail-bias node now falls 4.4 mV and recovers in about 4 ns at ss instead of 17 ns, and the −6.9 mV lobe is gone. `residue_step` runs without node shunts and with gmin at 1e-12, so a 500 ns stretch settles at ss (moves under 0.003 mV in its last 100 ns). With that bench fix alone, settling at ss read 61.4 ns; with the tail bias as well 115.3 ns (phase 1 71 and 81 ns, phase 2 88 and 115 ns, phase 3 34 and 36 ns; gear, core before the bank coupling change). With the banks' bottom plates routed apart as well, the CI rehearsal read 81.8 ns (phase 1 69 ns, phase 2 82 ns, phase 3 24 ns, against 34 to 36 ns for phase 3 before), and the output at the normal sampling instant was within 0.38 mV of the settled value. The error left is small, about 0.5 mV, and crosses the 0.4 mV band late: the fast common-mode loop's ringing reaches the differential output through one-sided couplings in the drawn core between the loop nets and the pair's sources and outputs (rep to vsr 40 fF, to sp 39 fF, to outm 38 fF and to sm 31 fF; cms to sm 37 fF and about none to sp; sr to sm 36 fF and to sp 31 fF). With every coupling of the loop nets to other signal nets grounded in a probe deck, both inputs settled within 46 ns in all three phases, phase 1 with a +0.4 mV tail over about 50 ns whose cause was not found. Routing the loop nets symmetrically, or away from the pair, is the next layout change.

**Earlier switch closing not kept.** The RC taps of the clock generator close the switches 6.1 ns after the edge at tt and 9.5 ns at ss, not 4 ns, because each tap's inverter switches on the slow ramp of its RC node, 2.3 times slower at ss, −40 °C, 1.08 V. Shorter taps (9, 8, 19 and 14 µm) closed them at 4.4, 7.1 and 3.2 ns at tt, ss and ff (deck of the clock generator, drivers and banks), but `residue_dc` at tt then fitted its curves with 0.92 mV rms instead of 0.62, for a reason not found, and at ff the gate reset closed only 0.58 ns after the top switch opened. The taps were left as they were; `residue_settling` is timed from the closing, so the change would not have moved its figure.

**Settling measured in a stretched copy of the whole conversion.** The first settling bench stretched every cycle, so phase 1 followed a stretched pre-decision and vcmi recovered during the stretch. The bench now runs every cycle at the normal period and stretches only the measured one, once for each of phases 1, 2 and 3, and takes the settled value at the end of that cycle once the output moves less than 0.04 mV in its last 100 ns.

## Drawn core

**Extracted gain under the limit.** The drawn routes put about 70 fF on each top plate and 50 fF on each pair gate, against the 20 and 10 fF that the schematic estimated. The extracted core then gave 1.65 (ff) to 1.75 (ss) in `core_gain` (`signoff run signoff/apura_core.toml`). The degeneration went from 80 to 54 µm of rsil (560 to 380 Ω), which brought the extracted gain to 1.79 (ff) to 1.89 (ss). The slope at 0.13 V fell with it, to 0.74 of small signal at ss (`make tables`).

**Long shared buses ruined the gain.** The first routing gave every net a track, with both banks' tracks side by side, and put about 400 fF on each top plate: `core_gain` read 1.07 and 1.26 with a 31 mV offset. Keeping the top plates and gates in one row beside the array, with empty tracks around them, brought them to about 70 and 50 fF.

**Layout rules met on the way.** LU.a and LU.b want a substrate tie within 20 µm of every active area, so ties go in every 18 µm. rsil segments at 1.6 µm pitch break the EXTBlock spacing, so one merged EXTBlock covers the rsil block, while rhigh keeps 2 µm because it carries its own pSD and SalBlock. Short Metal4 tracks fail the 0.144 µm² minimum area and are lengthened. The kit's rhigh PCell draws l per segment, so a bent rhigh is (b + 1)·l long, and straight series segments are used instead.

**Wide-metal spacing that the kit's deck misses.** The unit plates are over 10 µm wide on Metal5, so M5.f wants 0.6 µm between them, and a top plate's 0.62 µm island beside its plate wants 0.24 µm (M5.e). The kit's deck checks these rules with each metal against its own wide part, where a wide line's own edge shields the other, and passes two wide lines side by side. The rows are 14.7 µm apart and the islands 0.25 µm from their plates, and `layout/wide_spacing.drc`, which `make layout` runs, checks the .e and .f rules of Metal1 to Metal5 with no shielding.

**Core bench judged on the schematic.** A core bench that lists cells which are not drawn is judged on the schematic, with an extra row/schematic item. `core_gain` lists only `apura_core` and includes the switch cells itself.

**One extracted MOSFET per finger.** Magic extracts every finger as a device of its own, so the extracted core had 329 MOSFETs against 83 instances in its schematic, 28 of them dummies, and each costs one device evaluation per time point. The bank pass devices are now one finger, the cascodes, loop-amplifier devices and gate reset use wider fingers, and every dummy is one finger, which leaves 245 (`signoff run signoff/apura_core.toml`, gain within 0.4 % of before). The pair tails and every other device mirrored from `vtail` stay in 4 µm fingers (119 devices). The kit's models give about 18 % more current per µm in 8 µm fingers than in 4 µm ones at l = 1 µm, so tails in 8 µm fingers with a 10 µm-finger reference dropped the extracted gain by about 6 %, under 1.78 at every corner. Moving them all to 8 µm fingers needs the reference device at 24 µm and its branch scaled with it; that has not been tried.

**Fingers merged with m.** The benches now simulate the extracted core with each device's parallel fingers as one instance: one finger's w and ng, m the finger count and the fingers' mean junction areas (`layout/merge_fingers.py`, `make merged`), which leaves 86 MOSFET instances of the 266 fingers. Merged with ng equal to the finger count instead, the kit's card would put the outer fringe once per instance, which changes the circuit (the design review, DR-20). On the merged core, `signoff run signoff/apura_core.toml` passed with `core_gain` banks A/B at 1.8855/1.8420 (tt), 1.9179/1.8723 (ss), 1.8949/1.8585 (ss_hot) and 1.8682/1.7889 (ff), with the benches' shunts still at 10 GΩ, each within 0.001 of the per-finger core's figure in the last CI.

**The extraction copies the netlist it is told to use.** With `extracted` set on the core, `signoff extract` refuses to run while the named file is missing, and once it exists writes a copy of it as `build/extracted/apura_core.spice` instead of Magic's netlist, so the merged netlist could not be made from it. The core's configuration now takes that path from a `[vars]` entry, which `make merged` sets empty to extract Magic's netlist into `build/magic/`. The planted layout fault (a unit on the wrong side of its bank) then stopped the fault's build, because the extraction refuses a layout that does not match its schematic, and signoff counts a failed build as no catch. The fault now runs `make merged` as its command, which must fail with "the layout does not match the schematic".

**Bias devices beside the outputs.** Filling the outputs' row with the leftover bias devices added 20 fF to each output and took bank A's gain at ff to 1.765 against 1.787 for bank B. They now fill the tails' and resistors' rows only.

**Gate reset in three 8 µm fingers.** The output offset went from −1.5 to −2.5 mV at tt and the gain fell 0.4 %, so the reset keeps four 6 µm fingers.

## Simulation time

**Clock generator and drivers rebuilt for fewer device evaluations.** The role registers are 8-transistor latches open only from 3 to 4 ns after the rising edge, the delay stages are RC plus one inverter with a bypass that returns the taps in order at the falling edge, and the decision gating sits in the first driver stage. The MOSFETs of the clock generator fell from 214 to 96 and of the drivers from 136 to 106. On one loaded machine (`make speed`, tt, schematic core) the whole converter with its sequencer went from 658 to 432 CPU-s per simulated µs and the forced-decision transient from 389 to 245. The first RC-plus-inverter taps came out 0.5 ns late, because the tap inverter drives the next RC with a slow edge, and were shortened. Clearing all taps at once at the falling edge could let c3 fall before c15 and pulse the gate reset mid-cycle, so each stage has its own bypass.

**Tolerances.** `make tolerance` compares one test point (0.41 V, d = +1, +1, +1) at the benches' settings against reltol 1e-5. On the stage-curve deck, with the new cells, the first three residues move by 44, 65 and 115 µV, over the 40 µV rule, and with the old cells by 20, 34 and 67 µV; a 2 ns maximum step moves them further. No tolerance or step of that deck was loosened. The error comes from the truncation-error tolerance: the whole-converter deck, which ngspice runs at trtol 1 because of `d_cosim`, moved them by only 0.0, 3.1 and 7.1 µV, and at `xtrtol=7` by 1.0, 18.1 and 39.6 µV, with 1.6 times less CPU (372 against 584 CPU-s per µs, extracted core with 329 MOSFETs, on a loaded machine). The whole-converter decks now run at `xtrtol=7`.

**Retries that changed nothing.** In the CI rehearsal with the whole-converter decks at `xtrtol=7`, two of `dc_sweep`'s eight conversion transients stopped on "timestep too small" at 2.05 µs. The first retry set trtol 5, which the deck's own xtrtol overrode, so it stopped at the same instant, and only the retry at reltol 5e-5 ran through; each stall cost about 700 CPU-s. A retry now sets xtrtol with trtol and drops the deck's own xtrtol line.

**A shared settled start.** Every stage-curve transient used to run 13 cycles of start-up. A bench now runs them once and starts each transient from the saved node voltages. Under `uic` the device models' internal nodes, which `.ic` cannot name, started at zero and left the first test point 0.7 to 1.6 mV off; without `uic` ngspice solves the operating point with every node held at its saved value, and the first test point lands within 4.3 µV of a full start. Tried on whole-converter runs, the same start stopped the sequencer in `d_cosim` (frame never rose). Whole-converter runs now start the same way, from a settling run of the whole converter with its sequencer held in reset (`whole.settled_state`), and keep 2 cycles of reset instead of 13. From that state the sequencer ran; in two conversions at tt the 30 decisions matched a run from zero, the first conversion's residues moved by 10.7, 3.1 and 13.3 µV in phases 1 to 3 and the second's by under 1.1 µV (probe runs). What stopped it before was not found. A start under `uic` from the same state moved the first residues by up to 0.36 mV and changed decisions, so it is not used.

**Where the time points go.** In the forced-decision transient at tt (gear, `make speed`), about 260 of the 466 accepted points of a cycle fall in the 7.5 ns after the rising edge (clock buffers, comparators, role change, the closing at about 6 ns), about 100 at the falling edge, and the 50 quiet nanoseconds take about 105 at the 0.5 ns maximum step. A quarter of all points are rejected.

**Trapezoidal integration and KLU.** On that transient (1.83 µs, probe runs side by side on a loaded machine) gear took 725 CPU-s, 18,225 points and 66,700 iterations; trapezoidal integration 549 CPU-s, 13,792 points and 53,653 iterations; KLU alone 658 CPU-s with the same points; a 1 or 2 ns maximum step 662 and 657 CPU-s. The benches now run trap with KLU (`harness.INTEGRATION`) at the standing tolerances and 0.5 ns step, which `make tolerance` held within 3.6 µV (stage curves) and 18.2 µV (whole converter) of reltol 1e-5. `make speed` then gave 257 CPU-s per simulated µs for the whole converter with its sequencer, against 358 with gear. Plain trap then stopped one of `make example`'s three conversions on "timestep too small" near its end (its retry with gear cost 400 CPU-s more); with xmu 0.4, a little damping, the same deck ran through with the same decisions, and `make tolerance` held the residues within 1.9 µV (stage curves) and 7.9 µV (whole converter), so the benches run trap with xmu 0.4. A stalled run is still retried with gear, which the kit's models needed at ss before. A 2 ns step was not kept: with gear it moved the whole converter's residues by 193 µV, with trap by 31 µV.

**Stalls under trapezoidal integration (open).** In the CI rehearsal at trap with xmu 0.4, three of `dc_sweep`'s eight conversion transients stopped on "timestep too small" (at 1.99, 2.74 and 3.74 µs, each 0.1 ns into a falling clock edge, where the sequencer changes the enables; one named node vrefp) and were rerun with gear, and plain trap stopped one of `make example`'s three; `make conversion` at tt ran its two through, and no stage-curve transient stalled. Each stall costs the CPU of the transient up to that instant and puts its rerun on the critical path, so trap gains nothing on the whole converter as it stands. The benches drive vrefp and vrefm through 50 Ω onto 40 fF of wire, a 2 ps pole that trap does not damp and gear does; the converter now decouples its references (next note).

**Reference decoupling.** A real reference pin has decoupling on the chip, so `apura_adc` now holds it: an NMOS capacitor on each reference, 80 fingers of 10 × 2 µm with source, drain and body on vss. In an AC probe of the device it gives 19.5 to 20.4 pF at 0.9 V and 17.6 to 18.9 pF at 0.5 V over tt, ss (−40 °C) and ff (125 °C): about 11 fF/µm² of gate even at vrefm at ss, −40 °C, 8 times the 1.5 fF/µm² of cap_cmim, which would need about 13,000 µm² per reference, three devices at the kit's largest MIM area (5,625 µm²). Each has 1,600 µm² of gate and about 2,500 µm² drawn with contacts and ties (estimate; not drawn), 0.005 mm² for both, which with the 0.0725 mm² core leaves about 0.022 mm² of the whole converter's 0.1 mm² for the blocks that are not drawn yet. Their gate leakage takes 140 nA from vrefp at tt and 1.0 µA at ff, 125 °C (51 µV across the benches' 50 Ω), and about 17 times less from vrefm. In the speed bench's two conversions at tt (extracted core, references saved; the same deck as `make speed`), the reference switches took at most 0.33 pC from vrefp and 0.21 pC from vrefm in a cycle, the references moved at most 11.0 and 9.5 mV, and were back within 0.1 mV of their value at the cycle's end 12 ns after the edge and within 10 µV at 36 ns. The 2 µm fingers keep each channel's RC, which the models' quasi-static channel leaves out, near 0.1 ns at 0.5 V (estimate). The benches' reference node now has a 1 ns pole (50 Ω and 20 pF) in place of 2 ps. That run went through under trap without a stall in 2.897 µs (949 CPU-s, 327 CPU-s per µs, 22,444 time points) against 973 CPU-s and 22,288 time points before the change on the same deck, with the same 30 decisions (both on a machine shared with other runs). The long conversions that stalled (four inputs, 4.2 µs, `dc_sweep`) were not run again.

**Stalls after the decoupling (open).** The decoupling did not remove the stalls. With it, trap stopped on "timestep too small" at 2.7386 µs in one of `dc_sweep`'s eight conversions (CI rehearsal), at 4.3324 µs in one of the two conversion transients at tt (`make conversion`), at 2.6761 µs in the whole-converter deck of `make speed` at xtrtol 4, and 3.1 ns after the first clock edge of a stage-curve transient at ff, the only one that named a node (vrefp); each was rerun with gear. Three of the four sit 0.1 ns into a falling clock edge (cycles 42 and 43) or 0.1 ns before a rising one, where the sequencer's bridges switch the enables and the clock generator registers them, as before. The reference pole is therefore not the cause, and the next suspects are the 0.2 ns bridge edges into 200 Ω and the clock generator's own edges.

**Stalls before a falling clock edge.** Of the stalls since the decoupling that name no node, all but one fall 0.10 to 0.15 ns before the middle of a clock edge: before a falling edge at 2.6761 µs (`make speed`), 2.7386, 3.5512 and 3.7386 µs (`dc_sweep`), 2.0512 µs (`conversion`, ss_hot), 1.6136 µs (a crossed corner) and 1.4886 µs (the whole converter's settling run of the ripple bench on seed 2, in both its ripple and phase benches, so on the same deck it is repeatable), and before a rising edge at 4.3324 µs (`make conversion`), 4.0824 µs (`dc_sweep`) and at three crossed corners; the other, at a crossed corner, sits 4.1 ns after a rising edge. In the seed-2 settling run's log ngspice reports the time step collapsed to 6e-22 s, about one rounding step of the time, with the cause "unrecorded", which is what an event-driven iteration that does not settle would leave. A band between the bridge's `in_low` and `in_high` was tried against it, since both sit at vdd/2: the two stalling decks then ran through, but `adc_bridge` gives an unknown level inside the band, which the sequencer took as extra clock edges (frame markers every eight cycles instead of sixteen), so that trial proves nothing and was dropped. Plain trap (xmu 0.5) also ran the seed-2 settling deck through, one deck only. The cause is still open.

**Stalls recorded.** A transient that stops is now recorded before its retry: `harness.run` prints the simulated time and the node that ngspice names, read from the log, and the CPU it has cost so far, so every stall that remains in a bench's output can be traced. A log that reports a time-step failure but no time fails the bench.

**Benches queue behind each other.** The transients of all benches share one pool of eight cores. `dc_sweep`'s conversions start after its whole-converter settling run, by which time the stage curves of `residue_dc` at four corners hold most of the pool, so in the CI rehearsal two of its eight conversions started at once, four about 20 minutes later and two about 50 minutes later, and `stage_memory` started only after them.

**Node shunts at 10 TΩ, not none.** The benches' 10 GΩ on every node (`rshunt`) leaked each floating plate once per finger that touches it (the design review, DR-20). With no shunt at all, a stage-curve run from the settled state stopped before its operating point, in its first run and both retries: KLU reported that it cannot create a matrix element for an `.ic`, then "doAnalyses: out of memory". Bisecting the 588 `.ic` lines found the ladder's four taps that join two rsil resistors and nothing else (`n55`, `n60`, `n80`, `n85`): the kit's resistor model leaves no diagonal entry there, and KLU cannot add one after setup. The shunt stays, at 1e13. A stage-curve run and a whole-converter run from their settled states then found their operating points and ran (probe runs at tt, 0.40 and 0.58 µs, extracted and merged core). `signoff run signoff/apura_core.toml` passed at 1e13 with `core_gain` banks A/B at 1.8847/1.8412 (tt), 1.9178/1.8723 (ss), 1.8944/1.8579 (ss_hot) and 1.8635/1.7875 (ff). In `make tolerance` (tt, merged core) the old shunts moved the residues of phases 1 to 3 by −72, −134 and −249 µV on the stage-curve deck and by −73, −126 and −233 µV on the whole converter. The 10 GΩ shunt had come in against stalls at ss ("Time step collapsing on vdd" above); at 1e13 no whole-converter or stage-curve run at ss has been made yet, only `core_gain`.

**The whole converter missed the 40 µV rule at xtrtol 7.** Against reltol 1e-5 with the shunts at 1e13, `make tolerance` moved the stage-curve deck's residues by −2.3, −3.7 and −4.5 µV, and the whole converter's by −4.5, +24.2 and +46.0 µV, over the rule in phase 3. With the 10 GΩ shunts in both runs the same deck had moved −5.0, −6.2 and −7.9 µV (per-finger core). In one probe run against the same reference, xtrtol 4 instead of 7 gave −3.3, +19.2 and +35.2 µV for 330 against 304 CPU-s. The whole-converter decks now run at xtrtol 4, and `make tolerance` (tolerance_whole, tt, merged core, from the settling run with its wake-up conversion) moved their residues by −3.3, +15.7 and +30.7 µV, within the rule. The stall retries set their own xtrtol and are unchanged.

**A path with `.probe` in it.** A trial bench named `probe_op` ran its whole-converter deck in a folder whose path held `.sim.probe_op`. ngspice took the `.probe` inside the `d_cosim` argument for its own statement and cut the path to `…sim.save`, Icarus found no file, and the transient ran on with a dead sequencer ("mismatched XSPICE/co-simulator input counts: 4/0"). The benches' own names hold no `.probe`, and `whole.decisions` fails on a missing frame marker.

**Device evaluations per cycle.** `make speed` now counts the MOSFET instances in ngspice's expanded listing of the deck it ran (an instance with m counts once) and multiplies them by the Newton iterations per cycle. On the merged core at tt (one loaded machine): the whole converter with its sequencer 247 CPU-s per simulated µs, 483 time points and 1,898 iterations per cycle, 662 MOSFETs, 1.26 million evaluations per cycle; the forced-decision transient 239 CPU-s per µs, 468 points and 1,801 iterations per cycle, 662 MOSFETs, 1.19 million evaluations. For the per-finger core the architecture's Verification cost gives about 1.57 million; it was not run again here. The listing writes every model card once per instance, about 10 MB for 424 MOSFETs, so the bench deletes it after counting.

**Fewer device evaluations per cycle.** `make speed` on the tree before the three changes below, of which the first two are kept (tt, merged core, three cores shared with other runs): the whole converter with its sequencer stopped under trap on "timestep too small" at 2.6761 µs, as in the stall note above, after 754 CPU-s, and its retry with gear gave the first row of the table, 1,570 CPU-s for both attempts. Up to the stall the trap run had as many accepted points per cycle as the changed decks (461 to 469 from 1 to 2.67 µs) and about 2,180 iterations per cycle, about 1.45 million evaluations per cycle (estimate from the total iterations in its log, whose transient count is twice that in the stopped run only). The forced-decision transient gave 228 CPU-s per µs, 469 points and 1,806 iterations per cycle, 668 MOSFETs and 1.21 million evaluations. Each change was then measured on the whole converter with its sequencer alone, on top of the ones before it (trap, no stall):

| Deck | MOSFETs | Points per cycle (rejected) | Iterations per cycle | Evaluations per cycle | CPU-s per µs |
|---|---|---|---|---|---|
| before the changes, gear retry after the trap stall | 668 | 709 (187) | 2,537 | 1.69 million | 542 (both attempts) |
| one drive for switches with one source and one control | 636 | 578 (147) | 2,159 | 1.37 million | 264 |
| and the vrefm switches as a bootstrapped nmos alone | 624 | 579 (147) | 2,161 | 1.35 million | 218 |
| and the delay taps returned all at once | 630 | 554 (138) | 2,044 | 1.29 million | 216 |

The CPU-s per µs follow the machine's load more than the evaluations. In all four runs the 30 decisions agreed except the fifteenth of each conversion, 0 or −1 from run to run, whose residue lies near a threshold after 14 gains.

With all three changes, at tt on the merged core (three cores shared with other runs), against the CI rehearsal's figures before them:

| Bench | After the changes | Before | CPU-s |
|---|---|---|---|
| `residue_dc`, gain bank A / bank B | 1.843 / 1.843 | 1.843 / 1.843 | 1,140 |
| `residue_dc`, input stage, difference, tail Vds, sink current | 1.854, +0.0003, 0.216 V, 95.9 µA | 1.854, +0.000, 0.216 V, 96 µA | |
| `stage_memory`, phases 1 / 2 / 3 | 0.015 / 0.277 / 0.266 mV, 0.277 mV | 0.263 mV | 1,545 |
| `conversion_few` (crossed configuration), −0.2763, +0.0468, +0.3794 V | 0, 0, +1 LSB, none extrapolated | within 1 LSB | 3,529 |

Stage memory, already over its 0.2 mV row, rose by 0.014 mV; which change moved it was not measured. Each of the three benches' stage-curve settling runs stopped under trap at 0.5199 µs and was rerun with gear (the note on the delay taps below).

**One drive for switches with one source and one control.** Both top-plate switches to vcmi of a bank have vcmi as source and `reset` as control, and the vrefm switches of the two fixed units (xfixed_p4, xfixed_m1) have vrefm and `fixed`. `apura_bootdrive` now takes the number of pass nmos on its gate (`units`): each of its devices gets m = units and its capacitor units times the width, so one drive keeps the capacitor's ratio to the gate node and the recharge time of separate drives but is evaluated as 8 MOSFETs. That saved 32 MOSFETs and changed no time point. Both reset switches of a bank now open on one gate edge, so the sampling instant is the same for both sides. The bank has one `reset_boost` port instead of one per side; `benches/core_gain.py` still wires one per side and must follow.

**vrefm switches without a pmos.** At 0.5 V, ss, −40 °C and 1.03 V a 3 µm pmos measures over 0.6 MΩ (`model/sizing.py --switch vrefm_pmos:pmos:3`), so the pmos half of the six vrefm switches of each bank carried nothing there (the design review, DR-3). They are now a bootstrapped nmos alone, 356 Ω at 0.5 V; its source stays on vrefm, so a plate coming from 0.95 V sees the same Vgs. That saved 12 MOSFETs. The switch table of `model/sizing.py` still reads bank_vrefm from xfixed_p4 as a transmission gate: it now finds a plain nmos there and prints it over 0.5 kΩ, until it reads an nmos-alone bootstrapped switch.

**Delay taps returned all at once (tried, not kept).** At the falling edge each delay stage's bypass ties its RC node to the stage's input, so the four taps return one after another over about 3 ns, and that order keeps the windows closed. Tied instead to the level where each node rests (vss or vdd), the four returned together, with each window taking the clock as a further input (clk_b into w14 and w34, clk into w153) so that it stayed closed whatever the order. Accepted points from 1.5 to 4.25 ns after the falling edge went from 25.6 to 6.3 per cycle, 6 MOSFETs more (1 to 2.67 µs of the speed decks). It has a cost that the speed decks do not show: the stage-curve settling run at tt now stops under trap at 0.5199 µs, 0.1 ns before a rising edge (node `xconverter.xbias.core1`), in `stage_memory`, `residue_dc` and `conversion_few` alike, and its retry with gear costs about 340 to 370 CPU-s on top of the 125 lost. The same deck stopped at 0.53 µs ran through under trap with the cells before the three changes and with the first two changes alone (probe runs, about 130 CPU-s each), so the clock generator's change is what makes it stop at tt; why was not found, and the other corners were not run. The same instant stopped the design before the change at one crossed corner (below). The stall costs each bench at tt about 500 CPU-s, about what the 4 % fewer time points save over a CI run, so the clock generator keeps its staggered bypasses; the stage memory of 0.277 mV in the table's runs was measured with all three changes, and which of them moved it from 0.263 mV was not measured.

**A shared boosted rail (not built).** A rail at about vrefm + vdd for the vrefm switches would replace each switch's capacitor and recharge devices, but the gate of each switch must still swing between 0 and the rail under its own control. With no oxide over 1.32 V, that takes a level shifter in the rail's domain with cascodes (about 6 MOSFETs and 2 capacitors) and a pull-up and cascoded pull-down (3) per control, against 8 MOSFETs and 1 capacitor for a bootstrap drive, plus a charge pump with its own clock edges. The rail would also have to stay under 0.45 + 1.32 = 1.77 V at ff, since a plate at 0.45 V meets the gate when the switch closes, yet give at least 1.39 V at ss and 1.03 V, where the bootstrap's vrefm + 0.86 vdd follows the supply by itself. It would not have saved devices, so it was not built or simulated.

**Conversion at the four corners.** `make conversion` (the eight inputs and both ends of full scale, extracted core, trap, outside CI) decoded every input within 1 LSB at tt and ss_hot, but at ss the input at +0.3794 V decoded to 1023 instead of 997, and at ff the inputs at −0.3871 and −0.2763 V came out 5 and 3 LSB high. At ss the decisions of that input were +1 +1 +1 0 0 −1 +1 …, and the decoded value ran past full scale and clipped. Decoding it again with that run's curves, phase 1 is where it goes wrong: the residue of phase 1 decoded back from the later phases, 0.302 V, lies above everything the fitted input-stage curve for d = +1 reaches, so its inverse clamps at the end of its extended range (u = −0.415 V against a fitted range of −0.21 to +0.20 V). Either the cubic falls short at the end of its range at ss, or the later curves carry the error; not settled yet; make example on the design before the tail bias and bank coupling changes had also read +4 LSB at +0.3794 V at tt, where it now reads +1. Both causes are found and fixed in the two notes below; `make conversion` on the fixed design decoded every input within 1 LSB at every corner, both ends included (tt and ss_hot 0 LSB, ss and ff 1 LSB), with no decode step extrapolated (extracted core merged, the machine shared with the CI rehearsal).

**The inverse clamped on a cubic that had turned over (ss part of the item above).** `Curve.inverse` searched each curve's fitted range widened by 50 %, while `fit_curves` checked the slope only over the fitted range. At ss the pair compresses more (its slope at 0.13 V of pair input is 0.74 of the small-signal slope), and a cubic fitted to such a stage turns over inside that widening, at u = −0.30 V on the input stage's d = +1 curve (the design review, DR-18). Its value at the widened end then lies below the residue of phase 1, the end test fails, and inputs from about +0.37 V decode to 1023. A cubic also cannot follow that stage over the 0.43 V that the d = ±1 curves of the input stage and of bank B span. The decoder and the plans now work as follows:

- The inverse searches the fitted range and 10 mV on each side, where the fit is checked to fall (on a grid and by the real roots of its slope), and beyond that follows the end slope. Each such step is counted, and `conversion`, `dc_sweep` and `ripple` print the count as `extrapolated_decodes`.
- The conversion plan fits those four curves as quintics from 8 samples; the other curves stay cubics from 6.
- Every plan is made on the nominal planning stage and must also give each fitted curve its samples on four corner stages (a tanh-shaped pair behind the bank's 0.9 attenuation, stage gain 1.79 and 1.88, slope ratio 0.74 and 0.90). Every plan but the gain plan must also reach the first and last bin of every range there. On the corner stages with ratio 0.90 the old conversion and ripple plans left 3 to 5 samples of some bank curves whose fits need 6 (model). The conversion plan's inputs reach ±0.43 V, and bank A's d = ±1 ranges end at 0.32 V instead of 0.46 V, since bank A holds at most about 0.28 V.
- The decoder starts from a last residue of ±0.14 V instead of ±0.26 V, which lay above what phase 14 reaches at ss and was itself extrapolated.

The plans' lengths in clock cycles (`forced.cycles`; a cycle of stage curves costs about 20 CPU-s on transistors):

| Plan (bench) | Cycles before | Cycles after |
|---|---|---|
| conversion (`conversion`, `dc_sweep`) | 115 | 133 |
| gain (`residue_dc`) | 63 | 61 |
| ripple (`ripple`) | 88 | 92 |
| ripple phases (`ripple --phases`) | 81 | 87 |

The new decoder test feeds the conversion plan's test points through a tanh-shaped stage of gain 1.88, keeps the samples as the bench does, fits them with the plan's degrees and decodes 2049 inputs from −0.4 to +0.4 V (model, `test_compressive_stage_decodes_within_half_lsb`). The largest error is 0.260 LSB at slope ratio 0.74 and 0.044 LSB at 0.90, and no step extrapolates. With cubics alone the same samples decode the top of full scale within 1.93 LSB (`test_turning_cubic_does_not_clamp`), and the old widened inverse puts them 387 LSB off (the planted fault `tests/faults/decoder_widened_inverse.patch`). Quintics follow noise more than cubics. With 0.3 mV rms of random error added to the samples (model, 20 seeds, 257 inputs), the quintics' largest error had a median of 0.74 LSB at gain 1.88 and ratio 0.74, against 1.97 LSB for cubics, and 0.57 LSB at gain 1.79 and ratio 0.90, against 0.50 LSB. No ngspice run was made for this change: the conversion at ss and ff has not been repeated with the new decoder and plans. The first-conversion offset at ff (the design review, DR-18) is not addressed by it.

**A wake-up conversion after reset (ff part of the item above).** At ff the two inputs that missed were each the first conversion of their transient, and every later conversion of the same transients decoded within 1 LSB (the design review, DR-18). The cause is the converter, not the saved start. Converting −0.3871 V three times in one whole-converter transient at ff (probe runs, extracted core), the first conversion's residues of phases 1 to 3 were 6.6, 9.2 and 16.4 mV off the next two, which agreed within 0.5 mV, after the saved state's 15 cycles of reset; after 45 cycles of reset from a supply ramp they were 9.1, 14.1 and 25.2 mV off. In reset the sequencer holds track, so the pair's outputs sit at zero difference every cycle. The fast common-mode loop is AC coupled (0.6 pF and about 0.8 MΩ), so for about a microsecond after the reset it holds the common mode of that pattern: its sink gate `vsf` sat 4.8 mV under its value in the second conversion and the output common mode 2.9 mV over it. How that common-mode offset reaches the difference at ff was not traced. The first conversion after a long reset is therefore a wake-up conversion whose word a user must discard, and the benches respect that: the whole converter's settling run now ends with one conversion of mid-scale and the reset asserted again as the counter wraps to track, and every transient starts from there with 2 cycles of reset. From that state −0.3871 V converted twice gave residues 0.09, 0.26 and 0.49 mV apart in phases 1 to 3 (probe run, ff). The settling run grew from 0.81 to 1.81 µs, about 310 CPU-s more per bench and corner. A DC-coupled common-mode loop, which the settling work of DR-22 asks for anyway, would make the wake-up conversion unnecessary.

**The longest chains first.** In the CI rehearsals the benches' transients took cores in the order they asked for them, so `residue_dc`'s stage curves at four corners held the pool while `dc_sweep`'s conversions, the longest chain, waited behind them (note above). A transient now waits with a ticket in `build/cores/queue` that names its priority, the simulated time still to run in its chain: its own stop time plus that of the longest run that starts from it, for a settling run. It takes a free core only when every live ticket ahead of it has one. A ticket is held locked while it waits, so one left by a dead run is passed over. `tests/test_core_queue.py` checks the order, a dead run's ticket and a foreign file in the queue. On a loaded machine the order test once let the shorter chain through: a run could count the tickets ahead of it just before a longer one arrived and take the core freed after, and a ticket could be read as dead in the instant between its creation and its lock. A ticket is now locked under a temporary name and renamed into the queue, and a run reads the tickets ahead again once it holds a free core.

**Conversion at every corner did not fit CI.** A clean-clone CI rehearsal with `conversion` in `signoff/apura.toml` (8 cores, empty HOME) decoded every input within 1 LSB at all four corners, for 5,744 (tt), 5,985 (ss), 6,195 (ss_hot) and 5,682 (ff) CPU-s: 22.15 µs of transients per corner, whole-converter runs at 237 to 304 CPU-s per simulated µs and stage curves at 223 to 244, and one of the twenty conversion runs stalled under trap (ss_hot, 2.0512 µs) and was rerun with gear (595 CPU-s per µs over both attempts). With the other benches' 22,000 CPU-s that is about 46,000 CPU-s, 96 minutes on 8 cores if no core ever idles. It was also slower than that: signoff starts at most eight bench runs at once, in the order of the configuration, and a bench whose transients wait in the core queue keeps its place, so `residue_dc` at four corners held four places from the start while the conversion benches held the cores, and `dc_sweep`, the longest chain, began only at 40 minutes and its conversions at 60. At 68 minutes 25,858 CPU-s of transients had finished and about 16,000 were still to run (34 minutes on 8 cores), so the rehearsal was stopped there, and the conversion bench went back outside CI (`sweeps/conversion.toml`, `make conversion`), with its figures from that rehearsal on the pending list. `dc_sweep` now stands first in the configuration.

**Settling runs not shortened.** A probe run of the stage-curve deck's settling pattern, 20 idle cycles from a supply ramp, compared the node voltages at every second cycle boundary with those at cycle 20 at ss and ff. At cycle 12 the largest difference was 43.5 mV (ss) and 36.6 mV (ff), at cycle 18 still 6.1 and 7.8 mV, every time on the fast common-mode loop's AC-coupled node (`xpair_fast`), which settles with a time constant of a few hundred nanoseconds after start-up. The 13 idle cycles do not reach a settled state either, so fewer would only move the first test points more. The settling runs keep their length; a DC-coupled fast loop (the design review, DR-22) is what would let them shrink.

**Ripple from the settled state.** The ripple bench's transients ran from a supply ramp and 13 cycles of reset, so the conversion of the row was a wake-up conversion (note on the wake-up conversion above). They now start from the whole converter's settled state with 2 cycles of reset, as the other whole-converter benches do, and each converts +0.15 V and then mid-scale, so the mid-scale conversion of the row follows a whole conversion under ripple. The phase sweep (`--phases`) converts mid-scale once per transient, 2 cycles after the ripple starts. The phase sweep converts the same two inputs, since the review's case is +0.15 V (the design review, R2-2).

**Leaner plans fell short of samples.** A ripple plan of 78 cycles instead of 92 (five samples on each d = 0 curve, one per bin on the d = ±1 curves) ran at tt on both seeds (`make ripple`): seed 1 gave a shift of 0 LSB at mid-scale and 2 LSB at +0.15 V with 4 decode steps extrapolated, and seed 2 stopped with 5 samples of bank A's d = 0 curve where its fit needs 6. The planner holds every fit's count on four modelled corner stages, but a mismatched stage's offset, amplified along a chain of forced phases, moved one sample out of range. The ripple plan and the gain plan (where five samples a curve over ±60 and ±80 mV would have saved 8 of 61 cycles, on chains of up to seven phases) went back to their earlier size. With the earlier ripple plan, seed 2 at tt then stopped the same way, with 5 samples of bank A's d = −1 curve (`make ripple` and `make ripple-phase`, after all their transients had run), so its nominal bins did not hold spares for that curve either. A plan may now ask spare samples of every fit on its four corner stages; the ripple plan asks 2, which takes it from 92 to 110 cycles. With it seed 1 at tt gave the same codes as before (`make ripple`, 3,944 CPU-s); seed 2's rerun had not finished when this note was written. The conversion and gain plans, which ran at every corner in CI, are unchanged.

## Crossed corners

`make crossed` ran each block's shortest bench once at the crossings of process, resistors and capacitors, supply and temperature below, on the extracted core before its finger change, on a machine shared with other runs. The short conversion of three inputs was not run then, because its stage curves cost about 8,000 CPU-s each; it ran later on the finished design (below).

| MOS, R and C, vdd, temperature | bias start-up | replica / fast loop margin | residue gain, bank A / B |
|---|---|---|---|
| ss, bcs, 1.08 V, −40 °C | 1.000 | 66.8° / 60.0° | not finished within the bench's 60 minutes |
| ss, bcs, 1.08 V, 125 °C | 1.000 | 87.0° / 97.5° | 1.689 / 1.691 |
| ff, wcs, 1.08 V, 125 °C | 1.000 | 116.8° / fast loop under unity gain | 1.890 / 1.904 |
| ff, bcs, 1.08 V, 125 °C | 1.000 | 112.7° / fast loop under unity gain | 1.746 / 1.724 |
| ff, wcs, 1.32 V, −40 °C | 1.000 | 50.5° / 43.7° | 1.996 / 2.020 |
| tt, wcs, 1.2 V, 27 °C | 1.000 | 63.0° / 55.1° | 1.924 / 1.932 |
| tt, bcs, 1.2 V, 27 °C | 1.000 | 66.1° / 59.7° | 1.772 / 1.754 |

The comparator thresholds stayed within −22.4 to +21.2 mV (3σ of two samples at every crossing), inside the ±40 mV row.

The short conversion (`conversion_few`, three inputs decoded with the crossing's own curves, extracted core merged, the decoder bounded to each curve's searched span, runs after a wake-up conversion) ran again at every crossing, on a machine shared with other runs at low priority (`make crossed`, conversion part only; its block benches were not rerun). All three inputs decoded within 1 LSB at all seven crossings, with no decode step extrapolated, including ff, wcs, 1.32 V, −40 °C, whose gain of about 2.0 had left the old plan short of samples, and ss, bcs, 1.08 V, 125 °C, whose gain of about 1.69 the measured curves absorb. Trap stalled at four crossings, each stall rerun with gear and counted in the CPU: at 1.6136 µs (ff, wcs, 1.08 V, 125 °C), 0.7699 µs (ff, bcs, 1.08 V, 125 °C), 0.4616 and 0.5199 µs (ff, wcs, 1.32 V, −40 °C) and 0.8949 µs (tt, bcs).

| MOS, R and C, vdd, temperature | −0.2763 V | +0.0468 V | +0.3794 V | largest | extrapolated | CPU-s |
|---|---|---|---|---|---|---|
| ss, bcs, 1.08 V, −40 °C | +0 | +1 | +1 | 1 | 0 | 3,653 |
| ss, bcs, 1.08 V, 125 °C | +0 | +0 | +1 | 1 | 0 | 3,340 |
| ff, wcs, 1.08 V, 125 °C | +0 | +0 | +0 | 0 | 0 | 4,044 |
| ff, bcs, 1.08 V, 125 °C | +0 | +0 | +0 | 0 | 0 | 3,704 |
| ff, wcs, 1.32 V, −40 °C | +0 | +0 | +1 | 1 | 0 | 4,765 |
| tt, wcs, 1.2 V, 27 °C | +0 | +0 | +0 | 0 | 0 | 3,799 |
| tt, bcs, 1.2 V, 27 °C | +0 | +0 | +1 | 1 | 0 | 3,902 |


**Supply crossings.** The locked corners tie 1.08 V to ss and 1.32 V to ff, where a gain that rises with the supply and the process spread offset each other, so `make crossed` also runs `core_gain` and `residue_dc` at both ends of supply and temperature for tt, for ss with wcs and for ff with bcs (`sweeps/crossed.toml`; ss, ss_hot and ff are locked corners). The table gives both benches on the design before the reference mirror's cascode (note "Residue gain followed the supply" above) and on this design (`signoff sim`, extracted core merged); at the three locked corners the `residue_dc` figures are the CI rehearsals'. Before, `residue_dc` took 1,000 to 1,230 CPU-s per crossing, and its trap stall at 1.2074 µs (node `vrefp`) of ff, bcs, 1.32 V, −40 °C was rerun with gear; on this design it took 550 to 804 CPU-s per crossing on the faster machine of the latest CI rehearsal, 15 runs side by side, with no stall.

| MOS, R and C, vdd, temperature | `residue_dc` A / B (input stage), before | now | `core_gain` input stage / B, before | now |
|---|---|---|---|---|
| tt, 1.08 V, −40 °C | 1.764 / 1.762 (1.772) | 1.772 / 1.771 (1.781) | 1.804 / 1.757 | 1.814 / 1.767 |
| tt, 1.08 V, 125 °C | 1.770 / 1.768 (1.778) | 1.783 / 1.780 (1.792) | 1.810 / 1.768 | 1.824 / 1.782 |
| tt, 1.32 V, −40 °C | 1.903 / 1.899 (1.912) | 1.874 / 1.874 (1.881) | 1.950 / 1.896 | 1.918 / 1.865 |
| tt, 1.32 V, 125 °C | 1.847 / 1.844 (1.863) | 1.836 / 1.833 (1.852) | 1.894 / 1.849 | 1.884 / 1.839 |
| ss, wcs, 1.08 V, −40 °C (ss) | 1.876 / 1.875 (1.891) | 1.889 / 1.886 (1.905) | 1.922 / 1.874 | 1.937 / 1.889 |
| ss, wcs, 1.08 V, 125 °C (ss_hot) | 1.859 / 1.857 (1.869) | 1.875 / 1.873 (1.886) | 1.897 / 1.859 | 1.915 / 1.876 |
| ss, wcs, 1.32 V, −40 °C | 2.063 / 2.056 (2.060) | 2.031 / 2.025 (2.030) | 2.100 / 2.047 | 2.070 / 2.017 |
| ss, wcs, 1.32 V, 125 °C | 1.960 / 1.956 (1.971) | 1.948 / 1.944 (1.960) | 2.003 / 1.960 | 1.992 / 1.949 |
| ff, bcs, 1.08 V, −40 °C | 1.705 / 1.702 (1.711) | 1.709 / 1.707 (1.716) | 1.745 / 1.696 | 1.749 / 1.701 |
| ff, bcs, 1.08 V, 125 °C | 1.722 / 1.723 (1.729) | 1.733 / 1.735 (1.742) | 1.763 / 1.718 | 1.776 / 1.730 |
| ff, bcs, 1.32 V, −40 °C | 1.825 / 1.827 (1.840) | 1.795 / 1.796 (1.808) | 1.876 / 1.821 | 1.844 / 1.789 |
| ff, bcs, 1.32 V, 125 °C (ff) | 1.787 / 1.787 (1.801) | 1.777 / 1.777 (1.792) | 1.863 / 1.788 | 1.840 / 1.779 |

Outside 1.75 to 1.95 now: ss, wcs, 1.32 V at both temperatures (at 125 °C the input stages alone), ff, bcs, 1.08 V at both temperatures. Before, tt, 1.32 V, −40 °C was out as well (`core_gain` input stage 1.9501), and the highest gain was 2.100 against 2.070 now. `residue_dc` also ran again at the seven crossings of the first table on this design: banks A / B 1.697 / 1.690 (ss, bcs, 1.08 V, −40 °C, which had not finished before), 1.712 / 1.712, 1.885 / 1.884, 1.733 / 1.735, 1.956 / 1.955, 1.905 / 1.900 and 1.765 / 1.764 in the table's order, outside the row at four crossings.

**Residue gain follows the resistor corner (open).** On this design the gain moves from 1.69 (ss, bcs, cold) to 1.96 (ff, wcs, cold), outside the 1.75 to 1.95 row at four crossings; before the reference mirror's cascode it reached 2.02 at ff, wcs, cold, past 2, where the stage loses its redundancy. The pair's gain is gm·RL/(1 + gm·Rdeg) with gm·Rdeg near 1 since the degeneration was cut to 380 Ω, so it leans on gm·RL. The bias makes gm follow 1/rsil only in part (the beta multiplier's share), and the locked corners pair slow devices with high resistors, where the two effects cancel. With the resistor corner crossed they add. The fix is a gain that rests on the ratio of RL to Rdeg (more degeneration at a higher gm), or a bias whose gm follows 1/rsil fully, which the beta multiplier alone did not do at ss, −40 °C. Not done yet.

**Replica loop out of range at 1.08 V and 125 °C on ff (open).** The output common mode sits 29 to 50 mV under vcmo, because the error amplifier cannot pull the sink gates below 0.43 to 0.46 V: its input devices are left with 0.12 to 0.16 V across them, and the replica loop keeps only 4 to 6 dB of gain (operating point at the crossing). The locked corners tie 1.08 V to ss, where the sinks need a higher gate voltage. Sinks at l = 4 µm instead of 2 µm brought that crossing to 18 mV under vcmo in the same operating-point trial, but pushed the sink gates to 0.96 V at ff, 1.32 V and 125 °C, near the top of the amplifier's range, so they were not changed. The fast loop's gain stays under unity at every frequency there, so the bench finds no crossing to take a margin from, and at ff, wcs, 1.32 V, −40 °C its margin is 43.7°, under the 45° row.


## Conversion model

**A polynomial did not hold the pair's curve.** A Chebyshev fit of degree 15 to the DC sweep of ±0.45 V left 0.26 mV rms, mostly in the saturating tails, and the model's SNDR at ss read 57.7 dB. The pair is now interpolated along a 1 mV sweep (under 2 µV between points), and the same run gave 58.9 dB. (`model_spectrum`, ss, schematic of the blocks beside the extracted core.)

**The core's operating point at tt needed ngspice's fallback.** At tt, a DC sweep of the pair from −0.45 V found no operating point by gmin or source stepping, and ngspice fell back to its pseudo-transient operating point, which the harness refused as it does for transients (a latch left metastable). Starting each half of the sweep from zero did not help at tt, though it did at ss, nor did more iterations, a smaller gmin, a lower rshunt or node sets on the comparators. The pair deck now accepts the fallback and checks its solution instead: the output common mode at zero input must be within 50 mV of the ladder's vcmo tap, which the replica loop holds. At first the check compared with a fixed 0.70 V and failed a copy whose ladder was damaged, where 0.60 V was the right answer.

**ngspice numbers its noise plots after the analyses before them.** `setplot noise2` held the integrated noise at ss, where the DC sweep's operating points converged, and the spectral densities at tt, where the fallback made extra plots. The deck prints the current plot straight after the noise analysis, and the parser fails unless the sources add up to `onoise_total` within 1 % in power.

**ngspice's per-device noise totals are not powers.** For each OSDI device the line without a suffix is not the root sum of its sources (a switch showed 660 µV of a 183 µV total). Only the sources are read; at ss the rsil resistors' thermal noise is 78 µV of the pair's 183 µV at its output (18 % of the power), so they do make noise in `.noise`.

**The first planted faults did not move the model.** The vcmi shift resistor ten times short (190 µm) took the model's stage gain at ss to 1.60 and the SNDR only to 57.9 dB: with fifteen 1.5-bit decisions a gain of 1.6 still resolves ten bits, and the decoder inverts the curve it is given. A ladder segment ten times long put the thresholds at ±0.26 V, outside the comparator bench's ramps, so the model's run could not measure them and the bench stopped, which is no catch. The resistor 100 times short (19 µm) gives a stage gain of 1.25 and 39.5 dB, and is the planted fault (`tests/faults/circuit/bias_vcmi_shift_short.patch`). The same resistor tied to vdd instead of vss left the model at 60 dB noise-free; that run was stopped before its noisy record.

**The model's curves spanned residues that bank A never holds.** The model fitted its decoder curves over the residue ranges of the synthetic decoder tests, up to ±0.44 V on every bank. Bank A holds the residues of phases 3 to 13, within about ±0.2 V, and its cubics over the wider span missed the model's own stage by 0.41 to 0.47 mV rms at ss. The model's quiet code-density INL was 0.85 LSB (8,192-sample ramp, from the runs of `make model-records` at ss). With bank A's d = ±1 curves ending at 0.26 V it was 0.62 LSB, no decode step left its span, `model_spectrum` at ss went from 58.89 to 59.00 dB, and the model agreement on the CI rehearsal's typical sweep from 0.466 to 0.383 LSB (same transistor runs, offline). Bank B holds the first residue, up to about 0.39 V, and keeps its full span: narrowed like bank A's, inputs near both ends of full scale could no longer be decoded.

**Two runs in one work tree shared core locks by number.** `make model-records` under `taskset` on one core waited about 25 minutes with no simulation running: the benches' core pool names its locks core0, core1 and so on by count, not by the CPU that a run may use, and a ripple run on seven other cores held core0 all that time. Runs side by side in one work tree therefore serialise on the low-numbered locks; separate work trees (their own `build/cores`) or one run at a time avoid it. Not changed in the harness.

## Sequencer

**Icarus warned about the enables.** `always_comb` blocks with a bit select of the cycle counter gave "constant selects in always_* processes are not fully supported" (the process is sensitive to the whole counter). The enables are now continuous assignments, with the same logic; the sequencer bench ran unchanged (0 failures, 0 unknown outputs).
