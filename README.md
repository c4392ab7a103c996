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
| Residue gain, bank A / bank B (`residue_gain`) | 1.75 to 1.95 | 1.842 / 1.851 | 1.872 / 1.883 | 1.856 / 1.865 | 1.787 / 1.799 | `residue_dc`, CI rehearsal |
| Core gain, bank A / bank B (`core_residue_gain`) | 1.75 to 1.95 | 1.850 / 1.841 | 1.887 / 1.871 | 1.852 / 1.855 | 1.785 / 1.791 | `core_gain`, CI rehearsal |
| Gain difference between banks | recorded | −0.009 | −0.011 | −0.010 | −0.012 | `residue_dc`, CI rehearsal |
| Least tail Vds / sink current per side at the sampling instants | recorded | 0.216 V / 96 µA | 0.168 V / 74 µA | 0.214 V / 36 µA | 0.261 V / 100 µA | `residue_dc`, CI rehearsal |
| Settling to 0.05 % of 0.8 V, against the settled value (`residue_settling`) | ≤ 35 ns at ss | | no figure, see below | | | `residue_step`, CI rehearsal |
| Residue change when only the previous decision changes (`stage_memory`, the project's own) | ≤ 0.2 mV | 0.88 mV | | | | `stage_memory`, CI rehearsal |
| 32 DC inputs, decoded (`sweep_accuracy_typical`) | ≤ 3 LSB | 3 LSB (0.73 LSB rms) | | | | `dc_sweep`, CI rehearsal |
| Eight DC inputs and both ends, decoded (`conversion_accuracy`) | ≤ 3 LSB | not run | not run | not run | not run | `conversion`, outside CI |
| Supply current (`supply_current`) | ≤ 0.8 mA at tt | not run | | | | `conversion`, outside CI |
| Mid-scale shift under supply ripple (`supply_ripple`) | ≤ 2 LSB | not run | not run | not run | not run | `ripple`, outside CI |
| Comparator threshold error, 3σ about the mean of 30 seeds | ±40 mV | −16.2 to +15.8 (high), −13.3 to +16.3 (low) mV | | | | `comparator_offset`, CI rehearsal |
| Phase margin, worse of the two loops | ≥ 45° | 57.2° | 55.9° | 85.2° | 79.3° | `replica_loop`, CI rehearsal |
| Bias current after start from zero | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | `bias_startup`, CI rehearsal |
| Model SNDR at −1 dBFS | ≥ 56 dB | not built | | | | |

"CI rehearsal" figures come from one run of `.ci/run` on a clean clone, on an otherwise idle machine with 8 cores: 88 minutes and 33,557 CPU-seconds, of which `dc_sweep` took 20,140 (two of its eight conversion transients stalled and were retried), the four `residue_dc` corners 1,530 to 1,760 each and `stage_memory` 2,260. The 12,000 CPU-s budget is not met (pending as `ci_budget`). Only documents, the pending list and the retry options of stalled runs changed after it. The worst input of `dc_sweep` was −0.38188 V, 3 LSB low.

The settling bench found no settled value at ss: in stretches of 500 and 1000 ns the output still moved 0.065 mV in the last 100 ns, over the bench's 0.04 mV, because the 10 GΩ shunts and gmin that keep the benches from stalling bleed the held gates. The causes of the slow settling itself are in the design notes.

The core (`doc/apura_core.png`) is 244.0 × 272.1 µm (0.066 mm², over the 0.04 mm² budget), with zero DRC errors and an LVS match (`signoff run signoff/apura_core.toml`). Magic extracts one MOSFET per finger: 245 in the core, 6 of them dummies, down from 329 with narrower fingers. Its drawn routes put about 70 fF on each top plate and 50 fF on each pair gate, so the pair's degeneration was cut to 380 Ω to bring the extracted gain back to about 1.85.

At the crossed corners (`make crossed`, block benches only, extracted core before its finger change, design notes), bias start-up and the comparator thresholds held everywhere, but the residue gain ran from 1.69 (ss, bcs, 1.08 V, 125 °C) to 2.02 (ff, wcs, 1.32 V, −40 °C), outside its row at three crossings, and the fast common-mode loop had 43.7° at ff, wcs, 1.32 V, −40 °C. The short conversion was not run at any crossing.

`make tables` (DC sweep of the pair alone) gives a tail Vds of 0.167 V at ss at zero input and a slope at 0.13 V input of 0.74 of small signal at ss, under the 0.85 budget.

Stage memory: in phase 1 the residue no longer depends on the previous test point (0.006 mV), after vcmi was made stiff and bank A's top-plate switch kept closed from track to phase 1. The drivers now hold each decision from the role change, so the bank that leaves the gates no longer sees the next decision; that took phases 2 and 3 from about 2.3 mV to 0.85 and 0.88 mV (`stage_memory`, `signoff sim` at tt, extracted core). The rest comes from unequal coupling between the banks in the drawn core (design notes).

Simulation speed at tt (`make speed`, extracted core with 245 MOSFETs, on a machine shared with other runs): 358 CPU-seconds per simulated µs for the whole converter with its sequencer and 332 for the forced-decision transient, against the architecture's 60. The whole-converter decks now run at `xtrtol=7` (1.6 times less CPU, residues moved by at most 37 µV against reltol 1e-5, `make tolerance`); before, they ran at about 690 CPU-s per µs in the CI rehearsal. The conversion and ripple benches still do not fit the 12,000 CPU-s budget of CI and run outside it (`make conversion`, `make ripple`).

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

Stage curves are measured on transistors by forcing the decisions through the real clock generator and drivers (`benches/forced.py`): each test point holds a DC input on bank A and runs up to seven amplify phases, which give samples of the input-stage curve and then of bank B and bank A in turn. Each bench plans only the curves it decodes, and its transients start from the node voltages of one shared settling run. `model/stage.py` fits one falling cubic per bank and decision and decodes backwards from the last decision with r(k−1) = d(k)·0.2 V − F⁻¹(r(k)).

## Using it

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice, Icarus Verilog, KLayout, Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off.

Convert three inputs at typical and print their decisions and codes (14.1 µs of transients, 4,900 CPU-s; on 8 free cores about 15 minutes, estimated from its transients, which run side by side, and each prints a line in the bench's `command.log` as it finishes):

    make example

Pass the tests (decoder tests, the core's layout, then `signoff run` on every configuration in `signoff/`; about an hour on 8 cores):

    make test

| Target | What it runs |
|---|---|
| `make layout` | draws the core into `build/gds/apura_core.gds` |
| `make conversion CORNERS=tt,ss,ss_hot,ff` | eight inputs and both ends of full scale, decoded, and the supply current (outside CI) |
| `make ripple`, `make ripple-phase` | supply ripple on two seeds, and the ripple edge before the sensitive instants (outside CI) |
| `make crossed` | each block's shortest bench and a short conversion at the crossed corners |
| `make speed` | CPU-seconds per simulated µs at tt, a benchmark that judges nothing |
| `make tolerance` | residues of one test point at the benches' tolerances against reltol 1e-5 |
| `make tables` | switch on-resistance and pair DC tables at every corner; `model/sizing.py --only gmid` writes the gm/ID tables |
