comparator decision time against the drivers' hold window, 1 mV from threshold
* The high comparator on apura_bias, with the clock generator and drivers as in the converter,
* sees 1 mV below and then 1 mV above its own threshold. The deck prints, in ns after the strobe
* edge, the slower decision, the closing of the drivers' decision latches and the held decision
* at their hi output; a decision after the closing would leave the banks on the previous one.

* supply, references and thresholds
vdd vdd 0 {vdd}
vrefp_source vrefp_in 0 0.9
vrefm_source vrefm_in 0 0.5
rrefp vrefp_in vrefp 50
rrefm vrefm_in vrefm 50
xladder vrefp vrefm t65 t70 t75 0 apura_ladder
xbias vdd 0 vbn vbp vcmi apura_bias

* clock: 16 MHz, 1 ns edges through 50 ohm, rising edges at 20 ns + k * 62.5 ns
vclock clk_in 0 pulse(0 {vdd} 19.5n 1n 1n 30.25n 62.5n)
rclock clk_in clk 50

* enables as the sequencer gives them in amplify phases: banks A and B alternate, changing
* at the falling edges, through its 200 ohm output stage
vsmp smp_en 0 0
vpre pre_en 0 0
vampa ampa_src 0 pulse(0 {vdd} 51.25n 0.2n 0.2n 62.3n 125n)
vampb ampb_src 0 pulse({vdd} 0 51.25n 0.2n 0.2n 62.3n 125n)
rampa ampa_src ampa_en 200
rampb ampb_src ampb_en 200

* pair output: common mode 0.70 V, differential threshold plus step, 1 kohm per side.
* vthr is set to the comparator's threshold before the transient; the step is 0 at DC and
* from 5 ns on -1 mV before strobes 0 and 2 and +1 mV before strobes 1 and 3, changing at the
* falling clock edges.
vcm cm 0 0.70
vthr thr 0 0.1
vstep sum thr pwl(0 0 5n 0 5.5n -1m 51.25n -1m 51.75n 1m 113.75n 1m 114.25n -1m 176.25n -1m
+ 176.75n 1m)
ep out_p_in cm sum 0 0.5
em cm out_m_in sum 0 0.5
rout_p out_p_in outp 1k
rout_m out_m_in outm 1k

* both comparators as in the converter; the low one stays high, 0.2 V above its threshold
xcomp_hi vdd 0 outp outm t75 t65 cmp_strobe compare_hi compare_hi_b vbn apura_comparator
xcomp_lo vdd 0 outp outm t65 t75 cmp_strobe compare_lo compare_lo_b vbn apura_comparator

xclock vdd 0 clk smp_en pre_en ampa_en ampb_en strobe track atop bsel adrive apre areset breset greset
+ w34 w34_b apura_clockgen

* switch controls unloaded: none of them feeds back into the decision path
xdrive vdd 0 strobe track atop bsel adrive apre areset breset greset compare_hi compare_lo
+ w34 w34_b hi lo cmp_strobe trk trk_b rst rst_b
+ a_top a_top_b a_reset a_reset_b a_sample a_sample_b a_fixed a_fixed_b
+ a_raise2 a_raise2_b a_lower2 a_lower2_b a_raise3 a_raise3_b a_lower3 a_lower3_b
+ b_top b_top_b b_reset b_reset_b b_sample b_sample_b b_fixed b_fixed_b
+ b_raise2 b_raise2_b b_lower2 b_lower2_b b_raise3 b_raise3_b b_lower3 b_lower3_b apura_drivers

* wire estimates of the converter
cwire_strobe cmp_strobe 0 15f
cwire_hi hi 0 20f
cwire_lo lo 0 20f

.control
set num_threads=1

* threshold: where the preamplifier outputs balance, with the latch in reset
dc vthr 0.08 0.12 0.2m
let threshold = -1
meas dc threshold when v(xcomp_hi.pre_p)=v(xcomp_hi.pre_m)
if threshold < 0.08 | threshold > 0.12
  echo "decision_time: preamplifier balance not found between 80 and 120 mV"
  quit 1
end
let threshold_mv = 1000 * threshold
echo "threshold_mv = $&threshold_mv"
alter vthr dc = $&threshold

save vdd cmp_strobe compare_hi w34 hi
tran 0.1n 240n 0 0.5n
let half = 0.5 * v(vdd)[0]

* strobes 2 and 3 at the comparator; 0 and 1 bring every latch out of its start
let strobe2 = -1
let strobe3 = -1
meas tran strobe2 when v(cmp_strobe)=half rise=1 from=140n to=150n
meas tran strobe3 when v(cmp_strobe)=half rise=1 from=202.5n to=212.5n
if strobe2 < 0 | strobe3 < 0
  echo "decision_time: strobe edges not found"
  quit 1
end
let end2 = strobe2 + 25n
let end3 = strobe3 + 25n

* decisions: falling at strobe 2 (1 mV below), rising at strobe 3 (1 mV above); a decision of
* the wrong sign finds no edge
let fall2 = -1
let rise3 = -1
meas tran fall2 when v(compare_hi)=half fall=1 from=$&strobe2 to=$&end2
meas tran rise3 when v(compare_hi)=half rise=1 from=$&strobe3 to=$&end3

* latch window closing and the held decision at the drivers' output
let close2 = -1
let close3 = -1
meas tran close2 when v(w34)=half fall=1 from=$&strobe2 to=$&end2
meas tran close3 when v(w34)=half fall=1 from=$&strobe3 to=$&end3
let held2 = -1
let held3 = -1
meas tran held2 when v(hi)=half fall=1 from=$&strobe2 to=$&end2
meas tran held3 when v(hi)=half rise=1 from=$&strobe3 to=$&end3

if fall2 < 0 | rise3 < 0 | close2 < 0 | close3 < 0 | held2 < 0 | held3 < 0
  echo "decision_time: a decision, window closing or held decision not found"
  quit 1
end
let decision_ns = 1e9 * (fall2 - strobe2)
if rise3 - strobe3 > fall2 - strobe2
  let decision_ns = 1e9 * (rise3 - strobe3)
end
let window_close_ns = 1e9 * (close2 - strobe2)
if close3 - strobe3 < close2 - strobe2
  let window_close_ns = 1e9 * (close3 - strobe3)
end
let held_ns = 1e9 * (held2 - strobe2)
if held3 - strobe3 > held2 - strobe2
  let held_ns = 1e9 * (held3 - strobe3)
end
echo "decision_ns = $&decision_ns"
echo "window_close_ns = $&window_close_ns"
echo "held_ns = $&held_ns"
.endc
.end
