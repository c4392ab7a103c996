# APURA

APURA is a 10-bit, 1 MS/s fully differential cyclic ADC on IHP SG13G2, the housekeeping converter beside the digital core of a controller chip. It converts 0.8 Vpp differential from a 1.2 V supply. One open-loop residue stage is used fifteen times per conversion: an rsil-loaded NMOS pair with a residue gain of about 1.85, fed by two ping-pong banks of cap_cmim units. Each cycle makes a 1.5-bit decision with two comparators at quarter scale. The gain below two leaves redundancy for comparator errors, and the decoder inverts the measured residue curve of each bank and decision instead of assuming a radix, so the pair's nonlinearity costs no accuracy.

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

RESULTS_TABLE

Simulation speed of the whole converter at tt: SPEED_LINE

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

Convert the eight test inputs at typical and print their decisions, codes and errors:

    make example

Pass the tests (decoder tests, then `signoff run` on every configuration in `signoff/`):

    make test

`model/sizing.py` prints the switch on-resistance table and the pair's DC figures at every corner; `--only gmid` writes the gm/ID tables.
