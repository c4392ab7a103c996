# APURA datasheet

APURA is a 10-bit, 1 MS/s fully differential cyclic ADC on IHP SG13G2, meant as the housekeeping converter beside the digital core of a controller chip. It converts ±0.4 V differential from a 1.2 V supply with a 16 MHz clock. One open-loop residue stage, an rsil-loaded NMOS pair with a gain of about 1.85, is used fifteen times per conversion, and each cycle makes a 1.5-bit decision. The converter shifts out the raw decisions, and a decoder that inverts the measured stage curves turns them into a 10-bit code.

Every figure names the run that made it and says whether it comes from the model, the schematic or the extracted core.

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

The analog converter is `apura_adc` and the sequencer is `apura_seq`. The pair, the 16 capacitor units of both banks and the pass devices on their plates form the drawn core (236.3 × 307.0 µm). The other blocks are schematics, so the area of the whole converter is not known yet.

## Ports

| Port | Block | Direction | Function |
|---|---|---|---|
| `vdd`, `vss` | `apura_adc` | supply | 1.08 to 1.32 V |
| `inp`, `inm` | `apura_adc` | input | differential input, ±0.4 V about a 0.70 V common mode |
| `vrefp`, `vrefm` | `apura_adc` | input | 0.90 V and 0.50 V references |
| `clk` | both | input | 16 MHz, 50 % duty |
| `rst_n` | `apura_seq` | input | active-low asynchronous reset |
| `dout[1:0]` | `apura_seq` | output | one decision {hi, lo} per cycle, d = hi + lo − 1 |
| `frame` | `apura_seq` | output | high for the cycle in which `dout` carries d1 |
| `smp_en`, `pre_en`, `ampa_en`, `ampb_en` | between the two | sequencer to converter | phase enables, changed on the falling clock edge |
| `hi`, `lo` | between the two | converter to sequencer | the decisions that the drivers held and the banks used |

## Operating conditions

| Quantity | Condition |
|---|---|
| Supply `vdd` | 1.20 V nominal, 1.08 to 1.32 V |
| Temperature | −40 to 125 °C |
| References | `vrefp` 0.90 V and `vrefm` 0.50 V. The benches drive each through 50 Ω, and `apura_adc` decouples each with an NMOS capacitor of about 19 pF (estimated, not drawn). About 20 to 33 µA flows out of `vrefp` and into `vrefm` over the corners |
| Input | ±0.4 V differential (0.8 Vpp full scale, 1 LSB = 0.78 mV), 0.70 V common mode. Bank A's four 250 fF units per side are the sampling load, and the benches drive each side through 100 Ω |
| Clock | 16 MHz, 50 % duty, 1.2 V CMOS with 1 ns edges (driven through 50 Ω in the benches) |

## Timing

A conversion takes 16 clock cycles (1 µs), and conversions follow each other without a gap. The sequencer changes the phase enables on the falling edge, and the clock generator registers them at the next rising edge, so each phase below runs from one rising edge to the next.

| Cycle | Phase | What happens |
|---|---|---|
| 1 | track | Bank A's bottom plates follow `inp` and `inm`. The rising edge that ends the cycle is the sampling instant |
| 2 | pre-decision | Bank A amplifies the held input with d = 0. The comparators latch d1 at the end of the cycle |
| 3 to 16 | amplify phases 1 to 14 | The bank holding the residue drives the pair and the other bank samples the pair output (bank A in odd phases, bank B in even ones). Phase k ends with decision d(k+1) |

`dout` and `frame` change on the falling clock edge, so they can be sampled on the following rising edge. d1 appears with `frame` high half a cycle after the edge that latched it, and d2 to d15 follow one per cycle. The slot just before `frame` carries no decision. d15 reaches `dout` half a cycle into the next conversion's track cycle, 15.5 cycles (969 ns) after the sampling instant.

The 15 decisions are not a binary code. `model/stage.py` decodes them backwards from the last one with the stage curves of each bank and decision, and gives code 512 at 0 V, from 0 to 1023. The benches measure those curves on the transistors at each corner. How a chip would obtain its own curves is not part of this design yet. The specification names a split-converter background estimator as a later step.

While `rst_n` is low the sequencer holds track, with `dout` at 00 and `frame` low. The first conversion after a reset is a wake-up conversion and its word must be discarded. The fast common-mode loop is AC coupled and holds the output common mode of the reset pattern for about a microsecond. At ff, 125 °C the first conversion's phase-1 residue came out 6.6 to 9.1 mV off the next conversions' after 15 to 45 cycles of reset, and within 0.1 mV of them after a 2-cycle reset that followed a conversion (probe runs of the whole-converter deck, extracted core).

## Results

Runs: "CI rehearsal" is one run of the CI script on a clean clone of this design, with an empty HOME, on 8 cores (commit 5c9d0e2, exit 0). "First CI rehearsal" is an earlier one with the conversion bench at every corner, which now runs outside CI as `make conversion`; the converter has changed since only in the cascode of the core's reference mirror, which moved the tail currents at the four corners by 2 % or less, and in the spacing of the core's unit plates, which took about 0.7 fF off each top plate. `make ripple`, `make ripple-phase`, `make decision` and `make model-records` are make targets run outside CI, and all four ran before those changes (`make decision` simulates no part of the core). "Extracted core" means the converter with the drawn core's extraction (parallel fingers merged) and the schematics of the other blocks; "model" is the conversion model made by the bench's own short transistor runs (see Model below). Limits are the specification's unless the row says otherwise.

| Row | Limit | tt | ss | ss_hot | ff | Run | From |
|---|---|---|---|---|---|---|---|
| Residue gain, bank A / bank B | 1.75 to 1.95 | 1.837 / 1.837 | 1.889 / 1.886 | 1.875 / 1.873 | 1.777 / 1.777 | `residue_dc`, CI rehearsal | extracted core |
| Core gain, input stage / bank B | 1.75 to 1.95 | 1.882 / 1.838 | 1.937 / 1.889 | 1.915 / 1.876 | 1.840 / 1.779 | `core_gain`, CI rehearsal | extracted core |
| Settling to 0.05 % of a 0.8 V step | ≤ 35 ns at ss | | 81.2 ns, unmet | | | `residue_step`, CI rehearsal | extracted core |
| Residue change when only the previous decision changes | ≤ 0.2 mV (the project's own) | 0.279 mV, unmet | | | | `stage_memory`, CI rehearsal | extracted core |
| 32 DC inputs, largest error | ≤ 3 LSB | 1 LSB (0.35 LSB rms) | | | | `dc_sweep`, CI rehearsal | extracted core |
| Eight DC inputs and both ends of full scale, largest error | ≤ 3 LSB | 1 LSB | 1 LSB | 0 LSB | 1 LSB | `conversion`, first CI rehearsal | extracted core |
| Supply current | ≤ 0.8 mA at tt | 0.669 mA | 0.585 mA | 0.401 mA | 0.728 mA | `conversion`, first CI rehearsal | extracted core |
| Energy per conversion from `vdd` | | 0.80 nJ | 0.63 nJ | 0.43 nJ | 0.96 nJ | computed from the supply current row | extracted core |
| Current from `vrefp` / `vrefm` | | 30.5 / −28.7 µA | 33.1 / −31.9 µA | 21.8 / −20.3 µA | 28.3 / −25.2 µA | `conversion`, first CI rehearsal | extracted core |
| Mid-scale shift under supply ripple, seed 1 / seed 2 | ≤ 2 LSB | 0 LSB / not judged | 0 / 1 LSB | 0 LSB / not judged | 0 LSB / not judged | `make ripple` | extracted core |
| Shift at +0.15 V under supply ripple, seed 1 / seed 2 | | 2 LSB | 4 / 5 LSB | 2 LSB | 1 LSB | `make ripple` | extracted core |
| Ripple edge 5 ns before a sensitive instant, mid-scale / +0.15 V, seed 1 | ≤ 2 LSB (the project's own) | 1 / 2 LSB | | | | `make ripple-phase` | extracted core |
| Comparator threshold error, 3σ about the mean of 30 seeds | ±40 mV | −24.0 to +27.4 mV (high), −30.4 to +27.4 mV (low) | | | | `comparator_offset`, CI rehearsal | schematic |
| Comparator decision 1 mV from threshold / drivers' hold latches close, after the edge | | 0.40 / 5.35 ns | 0.77 / 8.39 ns | | | `make decision` | schematic |
| Phase margin, worse of the replica and fast common-mode loops | ≥ 45° | 56.5° | 55.7° | 86.2° | 79.0° | `replica_loop`, CI rehearsal | schematic |
| Bias current after start from zero, over its operating value | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | `bias_startup`, CI rehearsal | schematic |
| SNDR / SFDR / ENOB at −1 dBFS, 4096-point FFT, ss coefficients | SNDR ≥ 56 dB (58 dB stretch) | | 58.9 dB / 79.8 dB / 9.50 bits | | | `model_spectrum`, CI rehearsal | model |
| Input-referred noise (kT/C, gate reset and the amplifier's `.noise`, an estimate) | | | 146 µV rms | | | `model_spectrum`, CI rehearsal | model |
| Largest INL difference between the model and the transistors on the 32 DC inputs | ≤ 1 LSB | 0.378 LSB | | | | `dc_sweep`, CI rehearsal | model and extracted core |
| DNL / INL by code density, 65,536-sample ramp; missing codes | | | 0.25 / 0.76 LSB; none | | | `make model-records` | model |
| SNDR / SFDR, 65,536-point FFT at −1 dBFS | | | 59.0 / 83.9 dB | | | `make model-records` | model |
| Sequencer bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 (482 checks, 13 conversions, 3 resets) | | | | `sequencer_bench`, CI rehearsal | sequencer RTL in Icarus |
| Sequencer routing and antenna violations / worst slack at the slow and fast corners with a 5 % derate | 0 / ≥ 0 ns | 0 / 0.398 ns (slow), 0.137 ns (fast) | | | | `sequencer_flow`, CI rehearsal | sequencer RTL, stock OpenROAD flow |

The energy per conversion is the supply current times `vdd` times 1 µs, computed here from the supply current row and not measured on its own. It leaves out the references. The supply current is the largest one-conversion average of the bench's five runs. A minus sign on a reference current means that the source takes current in.

On seed 2 at tt, ss_hot and ff the ripple bench ran every transient, but its stage-curve fit stopped short of samples (at tt in both attempts, with and without spare samples in the plan), so the row is not judged there yet. At seven crossed corners of process, resistor corner, supply and temperature (`make crossed`), a short conversion of three inputs decoded within 1 LSB everywhere (extracted core, before the reference mirror's cascode). On this design the residue gain leaves its 1.75 to 1.95 range at four of them (1.69 to 1.96, `residue_dc`), because it follows the resistor corner.

The gain also rises with the supply, by 3 to 7 % from 1.08 to 1.32 V at one process and temperature (`core_gain`, bank B), through the bias block's current. At both ends of supply and temperature for tt, for ss with wcs and for ff with bcs, `residue_dc` reads the banks from 1.707 (ff, 1.08 V, −40 °C) to 2.031 (ss, 1.32 V, −40 °C), outside the row at four of those twelve crossings (`make crossed`, extracted core). The four locked corners hold.

## Model

The model figures come from a conversion model that each bench makes from its own short transistor runs at its corner (75 CPU-s at ss in the CI rehearsal): the pair's DC transfer curve and its output noise from `.noise` with the sampling bank as load, the stage gain of both banks from a controlled transient of the core, from which each bank's attenuation follows, the 16 unit capacitors, and the comparators' thresholds. `model_spectrum` takes one mismatch draw of the kit (seed 1) for all of them. Each sampling event adds its kT/C (76 µV rms differential at ss, −40 °C, for 1.1 pF per side), the gate reset its own (24 µV at the gates), and the amplifier 182 µV rms at its output, the `.noise` integral from 100 kHz to 100 GHz, of which the rsil loads make 77 µV. ngspice has no periodic noise analysis, so the noise figures are estimates. The model is decoded by the same decoder as the transistors, with curves fitted to the model's own noise-free stages. Without noise the 4096-point record gives 60.8 dB, the quantisation limit of 10 bits at −1 dBFS. The figures of this paragraph are those that `model_spectrum` printed at ss in the CI rehearsal (model).

## Plots

![Drawn core](apura_core.png)

The drawn core, 236.3 × 307.0 µm, zero errors in the kit's DRC deck as `signoff` runs it and an LVS match (`signoff run signoff/apura_core.toml`), no wide-metal spacing gap (`layout/wide_spacing.drc`, which the kit's deck misses between two wide lines), rendered in KLayout by `layout/picture.py` from the GDS that `layout/core.py` draws.

![Stage curves](stage_curves.png)

The d = 0 stage curves of the input stage and both banks at every corner, samples and fitted cubics, with their departure from a straight stage of gain 1.85 below (`residue_dc`, CI rehearsal, extracted core).

![INL of the typical sweep](dc_sweep_inl.png)

INL of the transistors and of the model on the 32 DC inputs at tt, each the decoded voltage's error in LSB before rounding to a code (`dc_sweep`, CI rehearsal, extracted core and model).

![Model spectrum](model_spectrum.png)

The model's output spectrum at ss, 4096 points at −1 dBFS, with its SNDR, SFDR and ENOB (`model_spectrum`, CI rehearsal, model).

`make plots` makes the last three plots (`doc/plots.py`) from the folder of a sign-off run, by default `build/signoff/apura`, and `make plots ONLY=stage_curves` makes one of them.

## Unmet and not built

Everything of the specification is built. These rows are unmet, or met only outside CI, as `signoff/pending` lists them:

| Item | Figure | Limit |
|---|---|---|
| Eight DC inputs (`conversion_accuracy`) | 1 LSB at every corner, met, but run outside CI (`make conversion`), which cannot hold it within 100 minutes | ≤ 3 LSB |
| Supply current | 0.669 mA at tt, met, but run outside CI with the conversion bench | ≤ 0.8 mA |
| Supply ripple | mid-scale 0 LSB on seed 1 at every corner, 1 LSB on seed 2 at ss; seed 2 not judged at tt, ss_hot and ff (fit short of samples); run outside CI | ≤ 2 LSB |
| Settling at ss | 81.2 ns | ≤ 35 ns |
| Stage memory | 0.279 mV at tt | ≤ 0.2 mV (the project's own) |
| Core area | 0.0725 mm² | 0.04 mm² (the architecture's budget) |
| Pair slope at 0.13 V, ss | 0.74 of small signal | ≥ 0.85 (the architecture's budget) |
| CI CPU budget | 13,595 CPU-s in 40 minutes on 8 cores (CI rehearsal, on a machine that ran the same decks about 1.6 times as fast as the one of the rehearsal before), without the conversion and ripple benches | 12,000 CPU-s (the architecture's budget) |
| Simulation speed | 1.35 million device evaluations per clock cycle and 218 CPU-s per simulated µs at tt | 0.95 million per cycle and 60 CPU-s per µs (the architecture's budget) |
| Crossed corners | residue gain 1.69 to 1.96 at four crossings, fast common-mode loop margin 43.7° at ff, wcs, 1.32 V, −40 °C | 1.75 to 1.95, ≥ 45° |
| Supply crossings | residue gain 1.707 to 2.031 (`residue_dc`), 1.701 to 2.070 (`core_gain`), outside the row at four of twelve crossings | 1.75 to 1.95 |
| Ripple edge before a sensitive instant | seed 1 1 / 2 LSB, seed 2 not judged | ≤ 2 LSB (the project's own) |
| Trapezoidal stalls | whole-converter and stage-curve transients stop under trap at a few clock edges and are rerun with gear | |
