comparator thresholds by slow differential ramps

* supply and references
vdd vdd 0 {vdd}
vrefp_source vrefp_in 0 0.9
vrefm_source vrefm_in 0 0.5
rrefp vrefp_in vrefp 50
rrefm vrefm_in vrefm 50
xladder vrefp vrefm t65 t70 t75 0 apura_ladder

* comparator tails from the converter's own bias block
xbias vdd 0 vbn vbp vcmi apura_bias

* strobe: 16 MHz clock, 1 ns edges, first rising edge at 100 ns
vstrobe strobe_in 0 pulse(0 {vdd} 99.5n 1n 1n 30.25n 62.5n)
rstrobe strobe_in strobe 50

* inputs: 0.5 mV of differential ramp per strobe period, common mode 0.70 V
* at the strobe edges, high from +50 mV to +150 mV, low from -150 mV to -50 mV
.param rate = {0.5m / 62.5n}
.param tend = 12.61u
.param high_origin = {0.05 - rate * 100n}
.param low_origin = {-0.15 - rate * 100n}
vhigh_p high_p_in 0 pwl(0 {0.70 + high_origin / 2} {tend} {0.70 + (high_origin + rate * tend) / 2})
vhigh_m high_m_in 0 pwl(0 {0.70 - high_origin / 2} {tend} {0.70 - (high_origin + rate * tend) / 2})
vlow_p low_p_in 0 pwl(0 {0.70 + low_origin / 2} {tend} {0.70 + (low_origin + rate * tend) / 2})
vlow_m low_m_in 0 pwl(0 {0.70 - low_origin / 2} {tend} {0.70 - (low_origin + rate * tend) / 2})

* pair output impedance
rhigh_p high_p_in high_p 1k
rhigh_m high_m_in high_m 1k
rlow_p low_p_in low_p 1k
rlow_m low_m_in low_m 1k

xhigh vdd 0 high_p high_m t75 t65 strobe d_high d_high_b vbn apura_comparator
xlow vdd 0 low_p low_m t65 t75 strobe d_low d_low_b vbn apura_comparator

* logic load
chigh d_high 0 20f
chigh_b d_high_b 0 20f
clow d_low 0 20f
clow_b d_low_b 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd d_high d_low high_p high_m low_p low_m
tran 0.1n 12.61u 0 2n
let period = 62.5e-9
let first_edge = 100e-9
let half = 0.5 * v(vdd)[0]
let in_high_pins = v(high_p) - v(high_m)
let in_low_pins = v(low_p) - v(low_m)

* both decisions must start low, after the first strobe
let high_start = -1
let low_start = -1
meas tran high_start find v(d_high) at=130n
meas tran low_start find v(d_low) at=130n

* first rising flip after the first decision
let t_high = -1
let t_low = -1
meas tran t_high when v(d_high)=half rise=1 from=130n
meas tran t_low when v(d_low)=half rise=1 from=130n

* threshold midway between the last low and the first high decision
if high_start >= 0 & high_start < half & t_high > 0
  let k_high = floor((t_high - first_edge) / period + 1e-3)
  let edge_high = first_edge + k_high * period
  let in_high = -1
  meas tran in_high find in_high_pins at=$&edge_high
  if in_high > -1
    let error_high_mv = 1000 * (in_high - 0.25e-3 - 0.1)
    let delay_high_ns = 1e9 * (t_high - edge_high)
    echo "error_high_mv = $&error_high_mv"
    echo "flip_delay_high_ns = $&delay_high_ns"
  end
end
if low_start >= 0 & low_start < half & t_low > 0
  let k_low = floor((t_low - first_edge) / period + 1e-3)
  let edge_low = first_edge + k_low * period
  let in_low = -1
  meas tran in_low find in_low_pins at=$&edge_low
  if in_low > -1
    let error_low_mv = 1000 * (in_low - 0.25e-3 + 0.1)
    let delay_low_ns = 1e9 * (t_low - edge_low)
    echo "error_low_mv = $&error_low_mv"
    echo "flip_delay_low_ns = $&delay_low_ns"
  end
end
.endc
.end
