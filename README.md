# APURA

APURA is a 10-bit, 1 MS/s fully differential cyclic ADC on IHP SG13G2, the housekeeping converter beside the digital core of a controller chip. It converts 0.8 Vpp differential from a 1.2 V supply. One open-loop residue stage is used fifteen times per conversion: an rsil-loaded NMOS pair with a residue gain of about 1.85, fed by two ping-pong banks of cap_cmim units. Each cycle makes a 1.5-bit decision with two comparators at quarter scale. The gain below two leaves redundancy for comparator errors, and the decoder inverts the measured residue curve of each bank and decision instead of assuming a radix, so the pair's nonlinearity need not cost accuracy.

This is the first transistor-level cut: every block is a hand-written SPICE subcircuit on sg13_lv devices, the sequencer is SystemVerilog run inside ngspice, and nothing is drawn yet.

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

Figures are from the schematic (no layout exists yet), simulated by `signoff` with the runs named in each row. Corners: tt (1.2 V, 27 °C), ss (1.08 V, −40 °C), ss_hot (1.08 V, 125 °C), ff (1.32 V, 125 °C).

| Row (specification) | Limit | tt | ss | ss_hot | ff | Run |
|---|---|---|---|---|---|---|
| Residue gain, bank A / bank B | 1.75 to 1.95 | 1.848 / 1.870 | 1.875 / 1.895 | 1.862 / 1.885 | 1.789 / 1.807 | `residue_dc`, CI run |
| Gain difference between banks | recorded | −0.021 | −0.020 | −0.023 | −0.018 | `residue_dc`, CI run |
| Settling to 0.05 % of 0.8 V | ≤ 35 ns at ss | | 24.1 ns | | | `residue_step`, CI run |
| 32 DC inputs, decoded | ≤ 3 LSB | 2 LSB (0.98 LSB rms) | | | | `dc_sweep`, CI run |
| Eight DC inputs, decoded | ≤ 3 LSB | 3 LSB (see below) | not run | not run | not run | `conversion`, run by hand |
| Supply current | ≤ 0.8 mA at tt | 0.593 mA (see below) | | | | `conversion`, run by hand |
| Mid-scale shift under supply ripple, both polarities | ≤ 2 LSB | 1 LSB (seed 1 only; +0.15 V: 1 LSB) | not run | not run | not run | `ripple`, run by hand |
| Comparator threshold error, 3σ of 30 seeds | ±40 mV | +16.3 (low), −16.2 (high) mV | | | | `comparator_offset`, CI run |
| Phase margin, worse of the two loops | ≥ 45° | 57.2° | 55.7° | 85.0° | 79.5° | `replica_loop`, CI run |
| Bias current after start from zero | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | `bias_startup`, CI run |
| Model SNDR at −1 dBFS | ≥ 56 dB | not built | | | | |

"CI run" figures come from a rehearsal of `.ci/run` on a clean clone; only documents changed after it. The conversion bench ran once at tt by hand (`signoff sim`), before the last change to the stage-curve plan and the role registers, and is kept out of CI for its run time, as is the ripple bench, which ran by hand (`signoff sim sweeps/ripple.toml ripple --corner tt`) for the first of its two seeds only; the second was stopped unfinished. The decoded accuracy is limited by a memory of the previous decision in the stage output, described in the design notes. At the pair output, the operating point that `residue_dc` prints at the sampling instants is a tail Vds of at least 0.128 V at tt (0.085 V at ss) and a sink current of at least 94 µA per side at tt (34 µA at ss_hot); the tail falls below the 0.16 V budget at the largest residues.

Simulation speed at tt: about 300 CPU-seconds per simulated µs for the forced-decision transient of `benches/forced.py` (0.8 µs in 237 s on an idle core), and about 430 for the whole converter with its sequencer in d_cosim (4.87 µs in 35 CPU-minutes, `conversion` bench, on a loaded machine). A CI run took 62 minutes on 8 cores.

Open rows and parts not built yet are listed in `signoff/pending`, which CI prints.

## Blocks

| Cell | Function |
|---|---|
| `apura_bias` | beta-multiplier plus Vgs/rsil reference with start-up; `vbn`, `vbp`, `vcmi` |
| `apura_respair` | degenerated NMOS pair, rsil loads, cascoded sinks, 1/8 replica loop, fast common-mode loop, gate reset |
| `apura_bootswitch` | transmission gate with bootstrapped NMOS gate |
| `apura_bootswitch_quad` | four such gates on one bootstrapped gate drive, one pass pair per unit |
| `apura_sample` | input sampler onto the bottom plates of bank A |
| `apura_bank` | 4 + 4 units of 250 fF with top, vcmi, output and reference switches |
| `apura_comparator` | rsil-loaded four-input preamplifier, regenerative latch, set-reset latch |
| `apura_ladder` | eight rsil segments between the references, taps at 0.65, 0.70 and 0.75 V |
| `apura_clockgen` | role registers and the 0, 1, 1.5, 3 and 4 ns switch windows |
| `apura_flop`, `apura_delay` | register and RC delay stage of the clock generator |
| `apura_drivers` | decision gating and complementary drivers for every switch |
| `apura_core` | pair and both banks, the part to be drawn as one common-centroid core |
| `apura_adc` | the whole analog converter |
| `rtl/apura_seq.sv` | sequencer: phase enables, decision capture, serial output |

Ports of the converter (`apura_adc`) and the sequencer:

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `inp`, `inm` | input | differential input, 0.70 V common mode, ±0.4 V |
| `vrefp`, `vrefm` | input | 0.90 V and 0.50 V references |
| `clk` | input | 16 MHz, 50 % duty |
| `smp_en`, `pre_en`, `ampa_en`, `ampb_en` | input | phase enables from the sequencer, changed on the falling edge |
| `hi`, `lo` | output | comparator decisions, d = hi + lo − 1 |
| `rst_n` | sequencer input | active-low reset |
| `dout[1:0]`, `frame` | sequencer output | one decision {hi, lo} per cycle, `frame` with d1 |

## Decoding

Stage curves are measured on transistors by forcing the decisions through the real clock generator and drivers (`benches/forced.py`): each test point holds a DC input on bank A and runs three amplify phases, which gives one sample each of the input-stage curve, bank B and bank A. `model/stage.py` fits one falling cubic per bank and decision and decodes backwards from the last decision with r(k−1) = d(k)·0.2 V − F⁻¹(r(k)).

## Using it

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off.

Convert the eight test inputs at typical and print their decisions, codes and errors (about 40 minutes on 4 cores):

    make example

Pass the tests (decoder tests, then `signoff run` on every configuration in `signoff/`; about an hour on 8 cores):

    make test

`make conversion CORNERS=tt,ss,ss_hot,ff`, `make ripple` and `make ripple-phase` run the benches that are too long for CI.

`model/sizing.py` prints the switch on-resistance table and the pair's DC figures at every corner; `--only gmid` writes the gm/ID tables.
