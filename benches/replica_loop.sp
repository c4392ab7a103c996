replica and common-mode loop gain
* Each loop is broken at one node by a 1 F capacitor to a test source, which
* holds the node's ac voltage without moving its operating point. Two copies
* are broken at the two ends of a loop: copy a at the amplifier output gives
* the path from there to the amplifier input, copy b at the amplifier input
* gives the amplifier with its real gate load. The loop gain is -a*b.

.param ccut=1

* pair with its bias, ladder and loads
.subckt loaded_pair vdd
xbias vdd 0 vbn vbp vcmi apura_bias
vrefp_src refp 0 0.9
vrefm_src refm 0 0.5
rrefp refp vrefp 50
rrefm refm vrefm 50
xladder vrefp vrefm t65 vcmo t75 0 apura_ladder
* reset on: the cell holds the gates at vcmi
vrst rst 0 {vdd}
vrstb rst_b 0 0
* top plates of the driving bank
xctp gp 0 cap_cmim w=25.8u l=25.8u
xctm gm 0 cap_cmim w=25.8u l=25.8u
xpair vdd 0 gp gm outp outm vcmi vcmo vbn rst rst_b apura_respair
* one bank side of 1 pF through a 0.5 kohm switch
rswp outp bankp 500
rswm outm bankm 500
xcbp bankp 0 cap_cmim w=25.8u l=25.8u
xcbm bankm 0 cap_cmim w=25.8u l=25.8u
* two comparator inputs (estimate) and 50 fF of wire (estimate)
cinp outp 0 90f
cinm outm 0 90f
.ends loaded_pair

vdd vdd 0 {vdd}

* replica loop, cut at the sink bias and at the replica output
xra vdd loaded_pair
vra tra 0 dc 0 ac 1
cra tra xra.xpair.vsr {ccut}
xrb vdd loaded_pair
vrb trb 0 dc 0 ac 1
crb trb xrb.xpair.rep {ccut}

* fast common-mode loop, cut at its sink bias and at the sensed common mode
xfa vdd loaded_pair
vfa tfa 0 dc 0 ac 1
cfa tfa xfa.xpair.vsf {ccut}
xfb vdd loaded_pair
vfb tfb 0 dc 0 ac 1
cfb tfb xfb.xpair.cms {ccut}

.control
set num_threads=1
ac dec 40 1k 10g
let treplica = -(v(xra.xpair.rep)/v(xra.xpair.vsr))*(v(xrb.xpair.vsr)/v(xrb.xpair.rep))
let tfast = -(v(xfa.xpair.cms)/v(xfa.xpair.vsf))*(v(xfb.xpair.vsf)/v(xfb.xpair.cms))
let treplica_db = db(treplica)
let tfast_db = db(tfast)
let treplica_ph = cph(treplica)*180/pi
let tfast_ph = cph(tfast)*180/pi
let dc_replica = treplica_db[0]
let dc_fast = tfast_db[0]
echo "replica_dc_gain_db = $&dc_replica"
echo "fast_cm_dc_gain_db = $&dc_fast"
let f_replica = -1
let f_fast = -1
meas ac f_replica when treplica_db=0 fall=1
meas ac f_fast when tfast_db=0 fall=1
let ok = 1
if f_replica > 0
  meas ac ph_replica find treplica_ph at=f_replica
  let pm_replica = 180 + ph_replica
  let ugf_mhz = f_replica/1e6
  echo "replica_ugf_mhz = $&ugf_mhz"
  echo "replica_pm_deg = $&pm_replica"
else
  let ok = 0
  echo "replica loop gain has no unity crossing"
end
if f_fast > 0
  meas ac ph_fast find tfast_ph at=f_fast
  let pm_fast = 180 + ph_fast
  echo "fast_cm_pm_deg = $&pm_fast"
else
  let ok = 0
  echo "fast common-mode loop gain has no unity crossing"
end
if ok > 0
  let pm = pm_replica
  if pm_fast < pm
    let pm = pm_fast
  end
  echo "phase_margin_deg = $&pm"
end
.endc
.end
