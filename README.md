# APURA

APURA is a 10-bit, 1 MS/s fully differential cyclic ADC on IHP SG13G2, the housekeeping converter beside the digital core of a controller chip. It converts 0.8 Vpp differential from a 1.2 V supply. One open-loop residue stage is used fifteen times per conversion: an rsil-loaded NMOS pair with a residue gain of about 1.85, fed by two ping-pong banks of cap_cmim units. Each cycle makes a 1.5-bit decision with two comparators at quarter scale. The gain below two leaves redundancy for comparator errors, and the decoder inverts the measured residue curve of each bank and decision instead of assuming a radix, so the pair's nonlinearity need not cost accuracy.

Every block is a hand-written SPICE subcircuit on sg13_lv devices and the sequencer is SystemVerilog run inside ngspice. The core (pair, replica, both banks' units and the pass devices on their plates) is drawn by `layout/core.py` and the converter benches simulate its extraction; the rest stays schematic.

## Block diagram

```
 vinp/vinm --[apura_sample]--+
                             v
               +--- bank A (4+4 cmim) ---+             +--[apura_ladder]-- vrefp/vrefm
 vrefp/vrefm --+                         +--> pair --> +--> comparator hi --+
               +--- bank B (4+4 cmim) ---+   (rsil)    +--> comparator lo --+
                      ^ bottom plates <---- pair outputs                    | hi, lo
 clk --> apura_clockgen --> apura_drivers <---------------------------------+
            ^ phase enables                 apura_bias (constant-gm, start-up, vcmi)
 rst_n --> apura_seq (SystemVerilog) --> dout[1:0], frame
```

A conversion is sixteen clock cycles at 16 MHz: one track cycle, one pre-decision cycle in which bank A amplifies the held input with d = 0, and fourteen amplify phases in which the banks alternate. In each phase the bank holding the residue drives the pair gates with vg = att·(d·0.2 V − r), and the other bank samples the pair output. The comparators latch the next decision on the same output at the rising edge.

## Results

Every row below comes from `signoff` runs of the converter with the extracted core (merged finger by finger) and the schematic of the other blocks, unless the row says otherwise. Corners: tt (1.2 V, 27 °C), ss (1.08 V, −40 °C), ss_hot (1.08 V, 125 °C), ff (1.32 V, 125 °C).

| Row | Limit | tt | ss | ss_hot | ff | Run |
|---|---|---|---|---|---|---|
| Residue gain, bank A / bank B (`residue_gain`) | 1.75 to 1.95 | 1.837 / 1.837 | 1.889 / 1.886 | 1.875 / 1.873 | 1.777 / 1.777 | `residue_dc`, CI rehearsal |
| Gain of the input stage | recorded | 1.849 | 1.905 | 1.886 | 1.792 | `residue_dc`, CI rehearsal |
| Core gain, input stage / bank B (`core_residue_gain`) | 1.75 to 1.95 | 1.882 / 1.838 | 1.937 / 1.889 | 1.915 / 1.876 | 1.840 / 1.779 | `core_gain`, CI rehearsal |
| Gain difference between banks | recorded | −0.000 | +0.004 | +0.002 | +0.000 | `residue_dc`, CI rehearsal |
| Least tail Vds / sink current per side at the sampling instants | recorded | 0.217 V / 97 µA | 0.167 V / 74 µA | 0.214 V / 35 µA | 0.262 V / 101 µA | `residue_dc`, CI rehearsal |
| Settling to 0.05 % of 0.8 V, against the settled value (`residue_settling`) | ≤ 35 ns at ss | | 81.2 ns (phase 2) | | | `residue_step`, CI rehearsal |
| Residue change when only the previous decision changes (`stage_memory`, the project's own) | ≤ 0.2 mV | 0.279 mV | | | | `stage_memory`, CI rehearsal |
| 32 DC inputs, decoded (`sweep_accuracy_typical`) | ≤ 3 LSB | 1 LSB (0.35 LSB rms) | | | | `dc_sweep`, CI rehearsal |
| Eight DC inputs and both ends, decoded (`conversion_accuracy`) | ≤ 3 LSB | 1 LSB | 1 LSB | 0 LSB | 1 LSB | `conversion`, first rehearsal (CI cannot hold it), design before the mirror cascode |
| Supply current (`supply_current`) | ≤ 0.8 mA at tt | 0.669 mA | 0.585 mA | 0.401 mA | 0.728 mA | `conversion`, first rehearsal, design before the mirror cascode |
| Current from vrefp / vrefm | recorded | 30.5 / −28.7 µA | 33.1 / −31.9 µA | 21.8 / −20.3 µA | 28.3 / −25.2 µA | `conversion`, first rehearsal, design before the mirror cascode |
| Mid-scale shift under supply ripple (`supply_ripple`), seed 1 / seed 2 | ≤ 2 LSB | 0 LSB / fit short of samples | 0 / 1 LSB | 0 LSB / fit short of samples | 0 LSB / fit short of samples | `make ripple`, outside CI, design before the mirror cascode |
| Shift at +0.15 V under supply ripple, seed 1 / seed 2 | recorded | 2 LSB / – | 4 / 5 LSB | 2 LSB / – | 1 LSB / – | `make ripple`, design before the mirror cascode |
| Ripple edge 5 ns before a sensitive instant, mid-scale / +0.15 V, seed 1 (the design review, R2-2) | ≤ 2 LSB (the project's own) | 1 / 2 LSB | | | | `make ripple-phase`, design before the mirror cascode |
| Comparator threshold error, 3σ about the mean of 30 seeds, bias from `apura_bias` | ±40 mV | −24.0 to +27.4 (high), −30.4 to +27.4 (low) mV | | | | `comparator_offset`, CI rehearsal |
| Comparator decision 1 mV from threshold / drivers' hold latches close, after the edge | recorded | 0.40 / 5.35 ns | 0.77 / 8.39 ns | | | `make decision` (schematic) |
| Phase margin, worse of the two loops | ≥ 45° | 56.5° | 55.7° | 86.2° | 79.0° | `replica_loop`, CI rehearsal |
| Bias current after start from zero | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | `bias_startup`, CI rehearsal |
| Model SNDR / SFDR / ENOB at −1 dBFS, 4096-point FFT (`model_sndr`) | ≥ 56 dB (58 dB stretch) | | 58.9 dB / 79.8 dB / 9.50 | | | `model_spectrum`, CI rehearsal (model) |
| Input-referred noise of the model, an estimate (kT/C, gate reset, `.noise` of the amplifier) | recorded | | 146 µV rms | | | `model_spectrum`, CI rehearsal (model) |
| Largest INL difference, model against transistors, 32 inputs (`model_agreement`) | ≤ 1 LSB | 0.378 LSB | | | | `dc_sweep`, CI rehearsal (model and extracted core) |
| Code-density DNL / INL of the model, 65,536-sample ramp; missing codes | recorded | | 0.25 / 0.76 LSB; none | | | `make model-records` (model, design before the mirror cascode) |
| Model SNDR / SFDR, 65,536-point FFT at −1 dBFS | recorded | | 59.0 / 83.9 dB | | | `make model-records` (model, design before the mirror cascode) |
| Sequencer bench failures / unknown outputs after reset (`sequencer_bench`, `sequencer_reset`) | 0 / 0 | 0 / 0 | | | | `sequencer_bench`, CI rehearsal (RTL in Icarus) |
| Sequencer routing and antenna violations / worst slack, slow and fast corners, 5 % derate (`sequencer_route`, `sequencer_slack_slow`, `sequencer_slack_fast`) | 0 / ≥ 0 ns | 0 / 0.398 ns, 0.137 ns | | | | `sequencer_flow`, CI rehearsal (stock OpenROAD flow) |

"CI rehearsal" figures come from one run of `.ci/run` on a clean clone of this design (commit 5c9d0e2), with an empty HOME, on the 8-core machine with nothing else running: it exited 0 in 40 minutes and 13,595 CPU-seconds, with `signoff run` ending in SIGNOFF OPEN for `apura` (13 of 18 rows met, every miss on the pending list, the three planted faults caught) and SIGNOFF PASS for `apura_core`. Two `dc_sweep` conversions stalled under trap and were rerun with gear (table below), and `dc_sweep` ended last. That machine ran the decks faster than the one of the rehearsal before (22,169 CPU-s): on it, `residue_dc` at tt took 636 CPU-s on the design before the plates' spacing and 687 on this one, run side by side, against 1,034 there. After it, only documents, the pending list's texts and the plots, made from that rehearsal's folder, changed.

| Bench | Corner | CPU-s |
|---|---|---|
| `dc_sweep` | tt | 8,021 (with the model's runs; two of its eight conversions stalled under trap, at 3.7386 and 4.0824 µs, each rerun with gear) |
| `residue_dc` | tt, ss, ss_hot, ff | 563, 588, 535, 529 |
| `stage_memory` | tt | 898 |
| `residue_step` | ss | 433 |
| `model_spectrum` | ss | 75 |
| `sequencer_flow` | once | 289 |
| `sequencer_bench` | once | under 1 |
| `core_gain` | each corner | 20 to 25 |
| deck benches, tests, layout, extraction, the planted faults' reruns (the model fault's `model_spectrum` 93) and sign-off's own work | | 1,575 |
| in all | | 13,595 |

The model, the sequencer's bench and flow and their two faults add about 460 CPU-s to CI.

The 12,000 CPU-s budget is not met (pending as `ci_budget`). The comparator thresholds spread about 60 % wider than with the ideal 10 µA bias the bench used before, because the bias block gives the comparators' vbn diode 7.8 µA, so their tails carry 15.8 µA instead of 19.5 µA (design notes); the row still holds.

The conversion rows come from a first clean-clone CI rehearsal, with `conversion` in `signoff/apura.toml` at every corner (8 cores, empty HOME), of the design before the cascode of the core's reference mirror, which moved the tail currents at the four corners by 2 % or less; they were not run again since. Every input, both ends of full scale included, decoded within 1 LSB at every corner, and no decode step left its curve's searched span: +1 LSB at +0.3794 V (tt, ss) and at +0.2686 V (ss, ff), every other input exact. Each corner took 22.15 µs of transients and 5,682 to 6,195 CPU-s (23,606 for the four). With the other benches that CI needs about 46,000 CPU-s, more than 8 cores give in 100 minutes: at 68 minutes that rehearsal had finished 25,858 CPU-s of transients with about 16,000 still to run, and was stopped. `conversion` therefore runs outside CI (`make conversion`), and its rows stay on the pending list with these figures (design notes). The supply current is the largest one-conversion average of the bench's five runs; a minus sign on a reference current means that the source takes current in.

`make ripple` ran on both seeds of the row at every corner, and `make ripple-phase` at tt, on the design before that cascode, from the whole converter's settled state, each transient converting +0.15 V and then mid-scale (3,500 to 4,500 CPU-s per seed and corner for `make ripple`, 7,427 for `make ripple-phase`). Mid-scale moved 0 LSB on seed 1 at every corner and 1 LSB on seed 2 at ss, and by 1 LSB on seed 1 at tt with an edge 5 ns before a sensitive instant. +0.15 V moved up to 5 LSB (seed 2 at ss, where 4 decode steps left their curves' spans). On seed 2 at tt, ss_hot and ff every transient ran, but the stage-curve fit stopped short of samples (5 of bank A's d = 0 curve where 6 are needed, at tt also 5 of the d = −1 curve before the plan kept 2 spare samples per fit), so the row is not judged there.

Settling at ss is 81.2 ns in phase 2 against the settled value; what is left is the fast common-mode loop's ringing, which reaches the output through one-sided wire couplings in the core (the design review, DR-22, and design notes).

The core (`doc/apura_core.png`) is 236.3 × 307.0 µm (0.0725 mm², over the 0.04 mm² budget), with zero errors in the kit's DRC deck as `signoff` runs it and an LVS match (`signoff run signoff/apura_core.toml`), and no gap against the wide-metal spacing rules, which that deck misses between two wide lines (`layout/wide_spacing.drc`, run by `make layout`; Known issues). The kit's deck run on its own on the core (`run_drc.py`, antenna rules off) breaks only its density rules, since the core has no fill. Magic extracts one MOSFET per finger, 267 in the core, which `layout/merge_fingers.py` joins into 87 instances of one finger's w and ng and m the finger count, exact in DC and AC; the benches simulate that netlist. Its drawn routes put about 71 fF on each top plate and 41 fF on each pair gate, so the pair's degeneration was cut to 380 Ω to bring the extracted gain back to about 1.85. The banks' bottom plates run up under their own columns in shielded groups, so the two banks couple by 24 fF instead of 1.29 pF, and each top plate sees both halves of the other bank's units alike (design notes). `core_gain` compares unlike stages: the input stage reaches bank A through the sampler and bank B's residue comes through the output switches, which is why its two figures differ by 0.04 to 0.08 while `residue_dc` reads both banks equal within 0.002.

At the crossed corners (`make crossed`, design notes), the short conversion of three inputs (−0.2763, +0.0468 and +0.3794 V, decoded with each crossing's own curves, extracted core merged) decoded all three inputs within 1 LSB at all seven crossings, with no decode step extrapolated, on the design before the reference mirror's cascode (3,340 to 4,765 CPU-s per crossing, on a machine shared with other runs). The block benches, run there on the core before its finger change, found bias start-up and the comparator thresholds held everywhere and the fast common-mode loop at 43.7° at ff, wcs, 1.32 V, −40 °C. `residue_dc`, run again on this design, puts the residue gain from 1.69 (ss, bcs, 1.08 V, −40 °C) to 1.96 (ff, wcs, 1.32 V, −40 °C), outside its row at four crossings, because the gain follows the resistor corner (the design review, DR-23).

The locked corners tie 1.08 V to ss and 1.32 V to ff, so `make crossed` also measures the residue gain at both ends of supply and temperature for tt, for ss with wcs and for ff with bcs. The gain still rises 3 to 7 % from 1.08 to 1.32 V (`core_gain`, bank B), through the bias block's current; the core's own part of that rise, through its reference mirror, is gone since the mirror was cascoded (it was 4 to 9 % in all). `residue_dc` reads the banks from 1.707 (ff, bcs, 1.08 V, −40 °C) to 2.031 (ss, wcs, 1.32 V, −40 °C), outside 1.75 to 1.95 at four of the twelve crossings, and `core_gain` from 1.701 to 2.070 (pending as `apura_crossed:spec:residue_gain` and `apura_crossed:spec:core_residue_gain`). Taking the bias block's share out as well moved the locked corners out of the row, because at one supply and temperature ss with wcs is about 10 % above ff with bcs (design notes, Residue gain followed the supply).

`make tables` (DC sweep of the pair alone) gives a tail Vds of 0.167 V at ss at zero input and a slope at 0.13 V input of 0.74 of small signal at ss, under the 0.85 budget.

Stage memory: in phase 1 the residue no longer depends on the previous test point, after vcmi was made stiff and bank A's top-plate switch kept closed from track to phase 1. The drivers hold each decision from the role change, and the banks' routes in the core no longer couple unequally, which took phases 2 and 3 from about 2.3 mV to 0.32 mV; with the node shunts at 10 TΩ instead of 10 GΩ the bench read 0.263 mV, since the banks' shared drives 0.278 mV, since the reference mirror's cascode 0.274 mV, and with the unit plates 0.6 µm apart 0.279 mV (`stage_memory`, CI rehearsal). The rest follows the previous decision's sign.

Simulation speed at tt (`make speed`, merged core, trap and KLU at the benches' xtrtol 4, on a machine shared with other runs, on the design before the reference mirror's cascode, one MOSFET fewer): the whole converter with its sequencer takes 1.35 million device evaluations per clock cycle (624 MOSFET instances, 579 time points and 2,161 Newton iterations per cycle, 218 CPU-seconds per simulated µs), after one bootstrap drive was given to the switches that share a source and a control and the vrefm switches lost their pmos half (design notes). Before those changes the same deck stalled under trap at 2.6761 µs, at about 1.45 million evaluations per cycle up to the stall (estimate from its log), and its gear rerun gave 1.69 million. The 0.95 million of the architecture's Verification cost is not met (pending as `simulation_speed`). A clock generator whose delay taps return at once saved 4 % more time points but made every stage-curve settling run at tt stall, so it was not kept. Trap still stops at a few clock edges of the whole-converter transients, and each such run is repeated with gear (pending as `trap_stalls`).

Open rows and parts not built yet are listed in `signoff/pending`, which CI prints with the CPU-seconds of every bench.

## Blocks

| Cell | Function |
|---|---|
| `apura_bias` | beta-multiplier plus Vgs/rsil reference with start-up; `vbn`, `vbp`, `vcmi` |
| `apura_respair` | degenerated NMOS pair, rsil loads, cascoded sinks, 1/8 replica loop, fast common-mode loop, gate reset |
| `apura_bootdrive` | bootstrap gate drive of one pass pair |
| `apura_bootdrive_quad` | bootstrap gate drive shared by four pass pairs |
| `apura_bootswitch` | transmission gate with bootstrapped NMOS gate |
| `apura_bootswitch_quad` | four such gates on one bootstrapped gate drive, one pass pair per unit |
| `apura_sample` | input sampler onto the bottom plates of bank A |
| `apura_bank` | gate drives of one bank's plate switches and its reference switches, beside the core |
| `apura_comparator` | rsil-loaded four-input preamplifier, regenerative latch, set-reset latch |
| `apura_ladder` | eight rsil segments between the references, taps at 0.65, 0.70 and 0.75 V |
| `apura_clockgen` | role latches and the switch windows, set by RC taps meant for 0, 1, 1.5, 3 and 4 ns (the switches close 6.1 ns after the edge at tt and 9.5 ns at ss, from a deck of the clock generator, drivers and banks) |
| `apura_flop`, `apura_delay` | role latch and RC delay stage of the clock generator |
| `apura_drivers` | decision latches, decision gating and complementary drivers for every switch |
| `apura_core` | pair, the 16 units of both banks and the pass devices on their plates, drawn by `layout/core.py` |
| `apura_adc` | the whole analog converter, with the references' decoupling (an NMOS capacitor of about 19 pF on each, about 0.005 mm² for both, estimated, not drawn) |
| `rtl/apura_seq.sv` | sequencer: phase enables, decision capture, serial output |

Ports of the converter (`apura_adc`) and the sequencer:

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `inp`, `inm` | input | differential input, 0.70 V common mode, ±0.4 V |
| `vrefp`, `vrefm` | input | 0.90 V and 0.50 V references |
| `clk` | input | 16 MHz, 50 % duty |
| `smp_en`, `pre_en`, `ampa_en`, `ampb_en` | input | phase enables from the sequencer, changed on the falling edge |
| `hi`, `lo` | output | the decisions that the drivers held and the banks used, d = hi + lo − 1 |
| `rst_n` | sequencer input | active-low reset |
| `dout[1:0]`, `frame` | sequencer output | one decision {hi, lo} per cycle, `frame` with d1 |

## Decoding

Stage curves are measured on transistors by forcing the decisions through the real clock generator and drivers (`benches/forced.py`): each test point holds a DC input on bank A and runs up to seven amplify phases, which give samples of the input-stage curve and then of bank B and bank A in turn. Each bench plans only the curves it decodes, every plan is checked on corner-like stages as well as the nominal one, and its transients start from the node voltages of one shared settling run. `model/stage.py` fits one falling polynomial per bank and decision (quintics for the input stage's and bank B's d = ±1 curves, which span up to 0.43 V and compress most, cubics for the rest) and decodes backwards from the last decision with r(k−1) = d(k)·0.2 V − F⁻¹(r(k)). An inverse is searched only over its curve's fitted range and 10 mV beyond, where the fit is checked to fall, and is extrapolated along the end slope past that; the benches print how many decode steps needed that (`extrapolated_decodes`).

The first conversion after a long reset is a wake-up conversion and its word must be discarded. In reset the sequencer holds track, and the fast common-mode loop, which is AC coupled with a time constant of about 0.5 µs, keeps the output common mode of that pattern for about a microsecond: at ff, 125 °C the first conversion's phase-1 residue was 6.6 to 9.1 mV off the next conversions' after 15 to 45 cycles of reset, and within 0.1 mV of them after a 2-cycle reset that followed a conversion (probe runs of the whole-converter deck, design notes). Every whole-converter bench starts from a settling run that ends with one such wake-up conversion.

## Model

`model/converter.py` is the conversion model, and `benches/model_runs.py` makes it from short transistor runs at one corner: the pair's DC transfer curve with the gates set around vcmi from the bench and bank B sampling the outputs (1 mV steps, interpolated), the pair's output noise from `.noise` in the same deck, integrated from 100 kHz to 100 GHz, the stage gain of the input stage and of bank B from `core_gain`'s transient, from which each bank's attenuation follows, the 16 unit capacitors at 1 MHz, and the two comparators' thresholds from the comparator bench's ramps. With mismatch, each deck loads the kit's mismatch sections at seed 1, so each is one draw. In the model a bank turns its sampled residue and decision into the gate voltage by charge sharing over its own units, the pair maps that to the next residue, and every sampling event adds its kT/C, the amplifier its noise estimate and the gate reset its own kT/C. ngspice has no periodic noise analysis, so the amplifier noise is an estimate. The model's curves for the decoder are fitted to its own noise-free stages, and the same decoder as the transistor benches' decodes it.

`model_spectrum` builds the model at ss on one mismatch draw and converts a coherent 4096-point record of a −1 dBFS sine at 89.6 kHz (367 cycles); `model/spectrum.py` measures SNDR, SFDR, THD and ENOB from a plain FFT. `dc_sweep` builds the model at tt from its own short runs (no mismatch and no noise, as its transistor run) and prints `model_error_lsb`, the largest difference between the model's and the transistors' INL on its 32 inputs, each INL the decoded voltage's error in LSB, not rounded to a code.

## Sequencer

The sequencer has a self-checking bench in Icarus (`rtl/apura_seq_tb.sv`, run by `benches/sequencer_bench.py` as `sequencer_bench`, or `make sequencer`), with its own reference model of the conversion taken from the architecture: the enables change on the falling edge, and each decision is captured on the falling edge after it latches, with `frame` on d1. It drives random `hi` and `lo` from a fixed seed through 13 whole conversions and three resets (from power-up, in amplify phase 6, and in the track cycle that would show d15), compares every output after every clock edge and counts every output bit that is unknown after reset.

`flow/sequencer.py` (`make flow`, or the `sequencer_flow` bench) takes `rtl/apura_seq.sv` through the stock OpenROAD flow for ihp-sg13g2, read with Yosys's SystemVerilog reader and timed at 16 MHz at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners, with cell and net delays derated by 5 %, early and late. The die is 140 × 140 µm with the core 20 µm inside it, as the power ring requires; the block has 41 cells covering 633 µm². After the flow the script times the routed block with one corner loaded at a time and reads the routing and antenna violations from the flow's reports. The flow extracts its wire parasitics with one rule set for both corners.

## Known issues

| Item | State |
|---|---|
| `apura_core:drc:apura_core/M5.e`, `apura_core:drc:apura_core/M5.f` | Met: 0 gaps in `layout/wide_spacing.drc`, which `make layout` runs. The kit's deck, which `signoff`'s drc runs, checks each metal against its own wide part, where a line's own edge shields it, so two wide lines too close side by side pass (the kit's bug report "Mn.{e,f}: doesn't account for spacing between metals that reach width threshold"). The check holds the core to the .e and .f rules of Metal1 to Metal5; its cases are in `tests/test_wide_spacing.py`. |

## Using it

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice, Icarus Verilog, KLayout, Magic, netgen, Yosys, OpenROAD, OpenROAD-flow-scripts (its flow folder in `$FLOW_HOME`, by default `/opt/orfs/flow`) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off.

Both commands below first make `build/venv` from the pinned `requirements.txt`, so a Python with none of the project's packages is enough, and then build the layout and its merged extraction. Convert three inputs at typical and print their decisions and codes on the terminal (each transient prints a line in the bench's `command.log` as it finishes):

    make example

Pass the tests (decoder, bench and netlist tests, the core's layout and merged extraction, then `signoff run` on every configuration in `signoff/`; 40 minutes and 13,600 CPU-s on 8 cores in the CI rehearsal):

    make test

| Target | What it runs |
|---|---|
| `make layout` | draws the core into `build/gds/apura_core.gds` and checks its wide-metal spacing |
| `make merged` | extracts the core and merges its parallel fingers into `build/extracted/apura_core_merged.spice`, the core's netlist in every configuration |
| `make conversion CORNERS=tt,ss,ss_hot,ff` | eight inputs and both ends of full scale, decoded, and the supply and reference currents (outside CI, for its CPU) |
| `make ripple`, `make ripple-phase` | supply ripple on two seeds, and the ripple edge 5 ns before the sensitive instants (outside CI, for their CPU) |
| `make crossed` | each block's shortest bench and a short conversion at the crossed corners, and the residue gain at both ends of supply and temperature for each process with its own resistor and capacitor corner |
| `make decision` | the comparator's decision time 1 mV from threshold beside the instant the drivers' hold latches close, at every corner (no row, so `signoff run` leaves it out) |
| `make speed` | CPU-seconds per simulated µs and device evaluations per clock cycle at tt, a benchmark that judges nothing |
| `make tolerance` | residues of one test point at the benches' tolerances against reltol 1e-5 |
| `make tables` | switch on-resistance and pair DC tables at every corner; `model/sizing.py --only gmid` writes the gm/ID tables |
| `make sequencer` | the sequencer's self-checking bench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, with its violations and slack at the slow and fast corners |
| `make plots` | the datasheet's plots in `doc/` (`doc/plots.py`) from a sign-off run's folder, `RUNS=build/signoff/apura` by default, `ONLY=NAME` for one of them |
