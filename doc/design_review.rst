Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases
by hand. A second reading of the plan added the cases R2-1 and R2-2. Each finding below is fixed
in the circuits or benches, or stays open with its reason. "Covered by" names the run or test
that exercises it; rows of the sign-off configuration are named as in the specification's table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - vin = +0.30 V, d1 = +1: the bank inverts, so a non-inverting pair gives a stage gain of
       -1.85 and a decoder on the old equation reads the input 256 LSB off.
     - serious
     - vg = att(d 0.2 V - r); ``outp`` is the drain of the device on ``gp``. The decoder inverts
       r(k-1) = d(k) 0.2 V - F^-1(r(k)).
     - ``residue_gain`` (sign and size), decoder test of the sign convention,
       ``sweep_accuracy_typical``
   * - DR-2
     - A .dc sweep treats the banks as open and reports Gpair of about 2.05; a decoder with att
       1 % high misreads +0.40 V by 4 LSB; no bank difference is visible.
     - serious
     - ``residue_dc`` is a transient through the real clock generator and drivers with forced
       decisions on both banks; the decoder uses a fitted curve per bank and decision, plus one
       for the input stage.
     - ``residue_gain``, ``gain_difference`` printed by ``residue_dc``, ``sweep_accuracy_typical``;
       ``conversion_accuracy`` at every corner (met in the first CI rehearsal, then kept
       outside CI for its CPU, on the pending list)
   * - DR-3
     - At ss, -40 C and 1.03 V an NMOS passes only below 0.38 V and a PMOS only above 0.62 V, so
       plain transmission gates stall near 0.5 V.
     - serious
     - Signal and output switches are bootstrapped transmission gates, vrefm switches a
       bootstrapped NMOS alone (a PMOS at 0.5 V is over 0.6 Mohm there), vrefp a PMOS, the
       top-plate and vcmi switches bootstrapped too; the pair's gate reset is a 24 um PMOS. The
       comparator input multiplexer is replaced by the pre-decision cycle.
     - switch table of ``model/sizing.py`` (every signal switch at or under 0.44 kohm),
       ``residue_settling``; ``conversion_accuracy`` at ss (met in the first CI rehearsal,
       outside CI for its CPU)
   * - DR-4
     - The settling budget left out the sampling switch: at ss tau = 4.8 ns and 0.05 % takes
       36.5 ns.
     - serious
     - tau budget includes the switch; switches under 0.5 kohm.
     - ``residue_settling``
   * - DR-5
     - At ss_hot and 1.03 V the pair drop leaves the sinks no current and the tail no margin;
       the gain falls to 1.60.
     - serious
     - Slope budget at 0.13 V, cascoded sinks, vcmi = Vgs + 0.16 V, degenerated pair whose bias
       mixes a PTAT and a Vgs/R current.
     - pair table of ``model/sizing.py`` (slope 0.79 at ss, under the 0.85 budget, stays open),
       ``residue_gain`` at ss and ss_hot; the tail Vds printed by ``residue_dc`` falls to
       0.085 V at ss at the largest residues
   * - DR-6
     - A +100 mV supply edge 10 ns before sampling leaves the outputs' common mode 90 mV high;
       at +0.15 V the code moves by about 6 LSB while mid-scale hides it.
     - serious
     - Fast common-mode loop on the main outputs beside the replica loop.
     - ``replica_loop_stability`` (both loops); ``supply_ripple`` and the shift at +0.15 V
       printed by ``ripple`` (``make ripple`` at tt, seed 1: 0 LSB at mid-scale, 2 LSB at
       +0.15 V; seed 2 stopped on a fit short of samples), on the pending list
   * - DR-7
     - Nominal corners make the ripple pure common mode, so the ripple row passes by
       construction.
     - serious
     - Two fixed mismatch seeds at every corner, each against a no-ripple run on the same seed.
     - ``supply_ripple``, ``supply_ripple_stretch`` (``make ripple`` at tt on both seeds, seed 2
       not decoded yet; outside CI for its CPU, on the pending list)
   * - DR-8
     - One 34 us ``dc_sweep`` transient would take 18 to 40 minutes.
     - serious
     - No whole-converter transient over 10 us; ``dc_sweep`` runs eight transients of four
       inputs side by side, because one of eight inputs took about an hour of CPU at tt.
     - CI wall time; seconds per simulated us recorded in the README
   * - DR-9
     - The SNDR estimate was optimistic: 200 uV of noise gives 58.45 dB, not 59 dB.
     - minor
     - Plan quotes 58.4 dB and budgets other errors under 100 uV rms.
     - ``model_sndr`` and ``model_sndr_stretch`` (``model_spectrum`` at ss: the input-referred
       noise estimate and the SNDR of the model, which CI prints)
   * - DR-10
     - The gate reset opened on the edge that closed the new bank onto the gates, bleeding 2 to
       4 % of the residue into vcmi.
     - minor
     - Gate reset 1.5 to 3 ns, closing at 4 ns; roles registered at the rising edge and delayed
       like the 1 ns tap, so the openings act on the old roles.
     - ``residue_gain``, ``residue_settling`` through the real clock generator
   * - R2-1
     - One sampler switch per side, fanned out to four bottom plates, ties the plates together
       and, with d = 0, puts about 250 ohm between the references, pulling vrefp from 0.40 V
       to about 0.29 V above vrefm.
     - serious
     - Every unit has its own pass devices; the four units of a side share one bootstrapped gate
       drive (``apura_bootswitch_quad``), in the sampler and the bank output switches.
     - ``sweep_accuracy_typical`` (references through 50 ohm, stage curves per bank)
   * - R2-2
     - The ripple bench aligned to the conversion never puts an edge just before a sensitive
       instant; an edge 5 ns before the end of phase 1 could shift +0.15 V by over 2 LSB.
     - serious
     - ``ripple --phases`` places the rising or falling edge 5 ns before the input sampling
       instant and before the ends of amplify phases 1 and 2.
     - ``ripple_phase_shift``, the project's own row in ``sweeps/ripple.toml``: ``make
       ripple-phase`` at tt, seed 1, 1 LSB at mid-scale and 2 LSB at +0.15 V; seed 2 stopped on
       a fit short of samples (pending list)
   * - DR-11
     - Settling was measured against the output at the normal sampling instant in a run whose
       every cycle was stretched; phase 1 was not measured and its output still moved 1.2 mV
       after 35 ns at ss.
     - serious
     - ``residue_step`` runs every cycle at the normal period and stretches only the measured
       one, for phases 1, 2 and 3, and takes the settled value once the output moves less than
       0.04 mV in the last 100 ns of the stretched cycle. One slow carrier was vcmi, whose
       10 uA generator the switches' charge moved from cycle to cycle; it now runs at 80 uA. At
       ss the output still moved 0.15 mV in the last 100 ns of a 250 ns stretch. Probe decks
       traced the rest to the shared tail-bias node (kicked at the closing, restored in about
       17 ns), 0.6 to 0.7 pF of drawn coupling between the banks' bottom plates, the fast
       common-mode loop's ringing, and the benches' 10 Gohm shunts, which bleed the held gates
       by 0.25 mV per us. The tail bias now runs at 40 uA (the node recovers in about 4 ns),
       the banks' bottom plates run apart in shielded groups (24 fF between the banks), and
       the settling bench runs without shunts. The loop's ringing still reaches the output
       through one-sided wire couplings in the core (up to 40 fF), not yet rerouted.
     - ``residue_settling`` on the extracted core, with the stretch and the offset at the
       normal sampling instant printed; on the pending list
   * - DR-12
     - The residue followed the previous decision by 0.5 to 1.4 mV at tt.
     - serious
     - vcmi at 80 uA; bank A's top-plate switch stays closed while bank A keeps the gates, so
       the input sample no longer depends on edge timing; the drivers hold each decision from
       the role change, so the bank leaving the gates no longer takes the next decision's
       pattern; the core's bottom-plate routes run under their own columns in shielded groups
       and the top lanes see both halves of the other bank alike. Phase 1 moves 0.006 mV and
       phases 2 and 3 about 0.30 mV; the rest follows the previous decision's sign and is not
       in the core's couplings.
     - ``stage_memory``, the project's own row at 0.2 mV at tt, on the pending list;
       ``sweep_accuracy_typical``
   * - DR-13
     - About 300 CPU-s per simulated us and 88,000 CPU-s for the locked benches at every
       corner: CI could not land on a 2-core machine.
     - serious
     - Clock generator and drivers with 202 instead of 350 MOSFETs; stage-curve plans sized per
       bench, more samples per test point and one shared settled start per bench; CPU-seconds
       of every bench printed by ``.ci/run``.
       The whole-converter decks run at ``xtrtol=7`` after the residue check, the extracted
       core has 245 instead of 329 MOSFETs (266 after the tail bias change), every bench
       integrates with trap and KLU, and conversions start from a settling run of the whole
       converter with 2 cycles of reset instead of 13.
     - ``make speed`` (277 CPU-s per us with the sequencer, tt, extracted core),
       ``make tolerance``; the budget is not met and conversion and ripple stay out of CI,
       on the pending list
   * - DR-14
     - ``apura_core`` held both complete banks while the switches were to stay outside the
       drawing, so LVS would fail.
     - serious
     - ``apura_core`` holds exactly what is drawn: the pair, the 16 units and the pass devices
       of the top-plate, vcmi and output switches. Their bootstrap drives and the reference
       switches stay schematic in ``apura_bank``.
     - LVS of ``apura_core`` in ``signoff/apura_core.toml``
   * - DR-15
     - The gate and top-plate parasitics would have stayed estimates outside the drawn core.
     - serious
     - Every device and wire on those nodes is drawn; the benches simulate the extracted core.
       The drawn routes carry about 70 and 50 fF against estimates of 20 and 10 fF, and the
       degeneration was cut from 560 to 380 ohm to bring the gain back.
     - ``residue_gain`` and ``core_residue_gain`` on the extracted core
   * - DR-16
     - Near full scale the pair was thought to be driven past its budget (the case misread the
       pre-decision output).
     - minor
     - None needed. The conversion bench takes the first and last code centres too.
     - ``conversion_accuracy``: both ends within 1 LSB at every corner in the first CI
       rehearsal; kept outside CI for its CPU, on the pending list
   * - DR-17
     - ``model/converter.py`` carried the 3 LSB limit and judged it.
     - minor
     - The model prints figures and sign-off judges them.
     - none needed
   * - DR-18
     - At ss +0.3794 V decoded to 1023 instead of 997: the inverse searched each curve's fitted
       range widened by 50 %, where a cubic fitted to the compressive ss stage had turned over.
       At ff the first conversion of each transient came out 5 and 3 LSB high.
     - serious
     - The inverse searches the fitted range and 10 mV, where the fit is checked to fall, and
       extrapolates along the end slope beyond it, counted as ``extrapolated_decodes``. The
       input stage's and bank B's d = +1 and -1 curves are quintics; every plan reaches
       +-0.43 V on the input stage and is checked on four corner stages. The first conversion
       after a long reset is a wake-up conversion (the fast loop's AC coupling holds the reset
       pattern's common mode), so whole-converter runs start after one.
     - ``test_compressive_stage_decodes_within_half_lsb`` (tanh stage at slope ratios 0.74 and
       0.90, 0.26 LSB at most), ``test_turning_cubic_does_not_clamp`` and the planted
       ``decoder_widened_inverse`` patch; ``conversion`` at four corners in the first CI
       rehearsal (README), kept outside CI for its CPU and on the pending list
   * - DR-19
     - The simulator has no fourfold lever: the plan's 60 CPU-s per simulated us needs a
       converter with fewer switching devices and edges.
     - serious
     - The benches simulate the extracted core merged finger by finger with ``m``, without
       10 Gohm shunts, and ``make speed`` prints device evaluations per clock cycle. The banks
       give one bootstrap drive to switches with one source and one control, and the vrefm
       switches are a bootstrapped nmos alone: 1.35 million evaluations per cycle against about
       1.45 million before (the 0.95 million goal is open as ``simulation_speed``). Transients
       take cores by the length of their chain. Conversion at every corner did not fit CI
       within 100 minutes and stays outside it with its figures; the 12,000 CPU-s goal stays
       open as ``ci_budget``.
     - ``make speed``, the CPU table that ``.ci/run`` prints, the first CI rehearsal with
       ``conversion`` in CI (README)
   * - DR-20
     - ``rshunt=1e10`` leaked the floating plates once per finger (405 uV at phase 3), and a
       merge with ng equal to the finger count moved residues by millivolts.
     - serious
     - ``layout/merge_fingers.py`` merges Magic's fingers with one finger's w and ng and m the
       finger count; the shunts are 10 Tohm, since without any the solver found no operating
       point at a saved state.
     - ``tests/test_merge_fingers.py``, LVS and the capacitance check of the merged netlist in
       ``signoff/apura_core.toml``, ``make tolerance``
   * - DR-21
     - The drivers latched each decision in the 3 to 4 ns window while the sequencer read the
       comparators at the falling edge, so a late decision would be recorded differently from
       what the banks used.
     - serious
     - The sequencer shifts out the decisions that the drivers held; the comparators' outputs
       are internal nets of ``apura_adc``.
     - ``make decision`` (1 mV from threshold: 0.40 ns at tt and 0.77 ns at ss against the
       latch closing at 5.35 and 8.39 ns; it has no row, so ``signoff run`` does not run it),
       ``sequencer_bench`` (each held decision on ``dout`` in its slot), every whole-converter
       bench
   * - DR-22
     - The output common mode rings with the fast loop after the closing (period about
       80 ns), which sets the ss settling and the remaining stage memory.
     - serious
     - Not fixed yet: a damped or DC-coupled common-mode loop and equalised couplings are the
       settling and memory work that follows.
     - ``residue_settling`` and ``stage_memory``, both on the pending list
   * - DR-23
     - The gain follows the resistor corner: 1.69 to 1.96 at the crossed corners.
     - serious
     - Not fixed yet: a gain resting on a ratio, or a bias whose gm follows 1/rsil at the
       pair's own density.
     - ``make crossed`` (design notes, Crossed corners), ``crossed_corners`` on the pending list
   * - DR-24
     - ``comparator_offset`` was biased by an ideal source, ``supply_current`` left out the
       references' current, and ``core_gain`` called the input stage bank A.
     - minor
     - The comparator bench takes vbn from ``apura_bias``; ``conversion`` prints the current of
       each reference beside ``idd_ma``; ``core_gain`` prints ``gain_input_stage`` and
       ``gain_bank_b``.
     - ``comparator_threshold_high`` and ``_low``, ``conversion``'s ``iref_p_ua`` and
       ``iref_m_ua``, ``core_residue_gain``
   * - X-1
     - Crossed corners (ss with bcs at 1.08 V cold and hot, ff with wcs or bcs at 1.08 V hot,
       ff with wcs at 1.32 V cold, tt with wcs and bcs) were never simulated.
     - major
     - ``make crossed`` runs each block's shortest bench and a short conversion at each
       crossing (``sweeps/crossed.toml``). Its block benches found the residue gain outside
       1.75 to 1.95 at four crossings (1.69 to 1.96) and the fast common-mode loop at 43.7°
       or under unity gain; both are open and listed. Bias start-up and the comparators held.
     - ``make crossed`` block benches (design notes, Crossed corners); the short conversion
       decoded all three inputs within 1 LSB at all seven crossings, with no decode step extrapolated (3,340 to 4,765 CPU-s per crossing, on a machine shared with other runs)
   * - X-2
     - ss, 1.32 V, -40 C: residue gain 2.06, rising 4 to 9 % with the supply.
     - serious
     - Core reference mirror cascoded; 3 to 7 % remains from the bias block.
     - ``make crossed`` supply crossings, ``apura_crossed:spec:residue_gain`` pending
