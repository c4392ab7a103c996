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

Every row below comes from `signoff` runs of the converter with the extracted core and the schematic of the other blocks, unless the row says otherwise. Corners: tt (1.2 V, 27 °C), ss (1.08 V, −40 °C), ss_hot (1.08 V, 125 °C), ff (1.32 V, 125 °C).

| Row | Limit | tt | ss | ss_hot | ff | Run |
|---|---|---|---|---|---|---|
| Residue gain, bank A / bank B (`residue_gain`) | 1.75 to 1.95 | 1.843 / 1.842 | 1.876 / 1.875 | 1.859 / 1.857 | 1.787 / 1.786 | `residue_dc`, CI rehearsal |
| Core gain, bank A / bank B (`core_residue_gain`) | 1.75 to 1.95 | 1.885 / 1.841 | 1.918 / 1.872 | 1.895 / 1.858 | 1.868 / 1.789 | `core_gain`, CI rehearsal |
| Gain difference between banks | recorded | +0.001 | +0.001 | +0.001 | +0.002 | `residue_dc`, CI rehearsal |
| Least tail Vds / sink current per side at the sampling instants | recorded | 0.216 V / 96 µA | 0.167 V / 75 µA | 0.214 V / 36 µA | 0.261 V / 100 µA | `residue_dc`, CI rehearsal |
| Settling to 0.05 % of 0.8 V, against the settled value (`residue_settling`) | ≤ 35 ns at ss | | 81.8 ns (phase 2) | | | `residue_step`, CI rehearsal |
| Residue change when only the previous decision changes (`stage_memory`, the project's own) | ≤ 0.2 mV | 0.32 mV | | | | `stage_memory`, CI rehearsal |
| 32 DC inputs, decoded (`sweep_accuracy_typical`) | ≤ 3 LSB | 1 LSB (0.53 LSB rms) | | | | `dc_sweep`, CI rehearsal |
| Eight DC inputs and both ends, decoded (`conversion_accuracy`) | ≤ 3 LSB | 1 LSB | 26 LSB | 1 LSB | 5 LSB | `make conversion`, outside CI |
| Supply current (`supply_current`) | ≤ 0.8 mA at tt | 0.669 mA | 0.585 mA | 0.401 mA | 0.728 mA | `make conversion`, outside CI |
| Mid-scale shift under supply ripple (`supply_ripple`) | ≤ 2 LSB | not run | not run | not run | not run | `ripple`, outside CI |
| Comparator threshold error, 3σ about the mean of 30 seeds | ±40 mV | −16.2 to +15.8 (high), −13.3 to +16.3 (low) mV | | | | `comparator_offset`, CI rehearsal |
| Phase margin, worse of the two loops | ≥ 45° | 56.5° | 55.5° | 85.4° | 78.3° | `replica_loop`, CI rehearsal |
| Bias current after start from zero | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | `bias_startup`, CI rehearsal |
| Model SNDR at −1 dBFS | ≥ 56 dB | not built | | | | |

"CI rehearsal" figures come from one run of `.ci/run` on a clean clone of this design, with an empty HOME, on a machine with 8 cores that ran `make conversion` beside it for 40 of its minutes: 84 minutes and 24,726 CPU-seconds, of which `dc_sweep` took 15,222 (three of its eight conversion transients stalled under trap and were rerun with gear, about 3,000 CPU-s), the four `residue_dc` corners 1,180 to 1,300 each, `stage_memory` 1,629 and `residue_step` 971. The 12,000 CPU-s budget is not met (pending as `ci_budget`). After it only documents, the pending list, comments and one refactor of the settling run changed (its decks compared byte for byte with the rehearsed ones). `make conversion` ran on the same design at all four corners on the same machine (19.4 µs of transients and about 5,100 CPU-s per corner): at ss the input at +0.3794 V decoded to 1023 instead of 997 and at ff the inputs at −0.3871 and −0.2763 V 5 and 3 LSB high; every other input at every corner, both ends of full scale included, within 1 LSB. The two banks' gains agree within 0.002 in `residue_dc`, but `core_gain` reads bank A 0.04 to 0.08 above bank B since the bank coupling change, a difference not found yet.

Settling at ss is 69 ns in phase 1, 82 ns in phase 2 and 24 ns in phase 3 against the settled value, which the bench now finds (it runs without node shunts); at the normal sampling instant the output is within 0.38 mV of it. What is left is the fast common-mode loop's ringing, which reaches the output through one-sided wire couplings in the core (design notes).

The core (`doc/apura_core.png`) is 236.3 × 304.6 µm (0.072 mm², over the 0.04 mm² budget), with zero DRC errors and an LVS match (`signoff run signoff/apura_core.toml`). Magic extracts one MOSFET per finger: 266 in the core. Its drawn routes put about 72 fF on each top plate and 41 fF on each pair gate, so the pair's degeneration was cut to 380 Ω to bring the extracted gain back to about 1.85. The banks' bottom plates run up under their own columns in shielded groups, so the two banks couple by 24 fF instead of 1.29 pF, and each top plate sees both halves of the other bank's units alike (design notes).

At the crossed corners (`make crossed`, block benches only, extracted core before its finger change, design notes), bias start-up and the comparator thresholds held everywhere, but the residue gain ran from 1.69 (ss, bcs, 1.08 V, 125 °C) to 2.02 (ff, wcs, 1.32 V, −40 °C), outside its row at three crossings, and the fast common-mode loop had 43.7° at ff, wcs, 1.32 V, −40 °C. The short conversion of three inputs (final design) decoded within 1 LSB at ss, bcs, 1.08 V at −40 °C and at 125 °C, stopped for want of curve samples at ff, wcs, 1.32 V, −40 °C, and was not run at the other crossings.

`make tables` (DC sweep of the pair alone) gives a tail Vds of 0.167 V at ss at zero input and a slope at 0.13 V input of 0.74 of small signal at ss, under the 0.85 budget.

Stage memory: in phase 1 the residue no longer depends on the previous test point (0.014 mV), after vcmi was made stiff and bank A's top-plate switch kept closed from track to phase 1. The drivers hold each decision from the role change, and the banks' routes in the core no longer couple unequally, which took phases 2 and 3 from about 2.3 mV to 0.32 and 0.29 mV (`stage_memory`, CI rehearsal). The rest follows the previous decision's sign and is not in the core's couplings.

Simulation speed at tt (`make speed`, extracted core with 266 MOSFETs, on a machine shared with other runs): 277 CPU-seconds per simulated µs for the whole converter with its sequencer (481 time points per cycle, 115 of them rejected) and 239 for the forced-decision transient, against 358 and 332 with gear on the 245-MOSFET core and the architecture's 60. The benches integrate with trap (xmu 0.4) and KLU, which moved the residues of phases 1 to 3 by at most 1.9 µV (stage curves) and 7.9 µV (whole converter) against reltol 1e-5 (`make tolerance`), and conversions start from a settling run of the whole converter with 2 cycles of reset instead of 13. Trap stalled three of `dc_sweep`'s eight conversions in the CI rehearsal, which were rerun with gear. The conversion and ripple benches still do not fit the 12,000 CPU-s budget of CI and run outside it (`make conversion`, `make ripple`).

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

## Using it

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice, Icarus Verilog, KLayout, Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off.

Both commands below first make `build/venv` from the pinned `requirements.txt`, so a Python with none of the project's packages is enough, and then build the layout and its merged extraction. Convert three inputs at typical and print their decisions and codes on the terminal (each transient prints a line in the bench's `command.log` as it finishes):

    make example

Pass the tests (decoder tests, the core's layout, then `signoff run` on every configuration in `signoff/`; 84 minutes and 24,700 CPU-s on 8 cores in the CI rehearsal):

    make test

| Target | What it runs |
|---|---|
| `make layout` | draws the core into `build/gds/apura_core.gds` |
| `make merged` | extracts the core and merges its parallel fingers into `build/extracted/apura_core_merged.spice`, the core's netlist in every configuration |
| `make conversion CORNERS=tt,ss,ss_hot,ff` | eight inputs and both ends of full scale, decoded, and the supply current (outside CI) |
| `make ripple`, `make ripple-phase` | supply ripple on two seeds, and the ripple edge before the sensitive instants (outside CI) |
| `make crossed` | each block's shortest bench and a short conversion at the crossed corners |
| `make decision` | the comparator's decision time 1 mV from threshold beside the instant the drivers' hold latches close, at every corner (no row, so `signoff run` leaves it out) |
| `make speed` | CPU-seconds per simulated µs and device evaluations per clock cycle at tt, a benchmark that judges nothing |
| `make tolerance` | residues of one test point at the benches' tolerances against reltol 1e-5 |
| `make tables` | switch on-resistance and pair DC tables at every corner; `model/sizing.py --only gmid` writes the gm/ID tables |
