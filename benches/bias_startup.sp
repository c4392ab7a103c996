bias start-up from zero current
* Copy a sees its supply rise from 0 V over 20 us. Copy z has its full supply
* from the start, with every node of both loops forced by .ic to the
* zero-current state (pmos gates at the supply, nmos gates at 0 V). With the
* start-up pull-up held off, that state held at ss and -40 C (3.4 pA after
* 60 us), while leakage alone started the loops at the other corners within
* 0.8 us. Copy b gives the reference
* current at its normal operating point. The reference current is read in a
* copy of the vbn device (2u/1u) on each vbn.

.param vfull={vdd}
vsupply_a vdd_a 0 pwl(0 0 20u {vdd})
vsupply_z vdd_z 0 {vdd}
vsupply_b vdd_b 0 {vdd}

xbias_a vdd_a 0 vbn_a vbp_a vcmi_a apura_bias
xbias_z vdd_z 0 vbn_z vbp_z vcmi_z apura_bias
xbias_b vdd_b 0 vbn_b vbp_b vcmi_b apura_bias

* reference copies
vmeter_a vdd_a copy_a 0
vmeter_z vdd_z copy_z 0
vmeter_b vdd_b copy_b 0
xcopy_a copy_a vbn_a 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcopy_z copy_z vbn_z 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcopy_b copy_b vbn_b 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate loads of the pair, tails and switches (estimate)
cvbn_a vbn_a 0 200f
cvbn_z vbn_z 0 200f
cvbn_b vbn_b 0 200f
cvbp_a vbp_a 0 50f
cvbp_z vbp_z 0 50f
cvbp_b vbp_b 0 50f

* zero-current state of copy z
.ic v(xbias_z.core1)=0 v(xbias_z.source2)=0 v(xbias_z.bpb)={vfull}
.ic v(xbias_z.va)=0 v(xbias_z.vgate)=0 v(xbias_z.pv)={vfull}
.ic v(vbn_z)=0 v(vbp_z)={vfull} v(vcmi_z)=0 v(xbias_z.shift)=0
.ic v(xbias_z.kick)=0 v(xbias_z.kmid)=0

.control
set num_threads=1
op
let iref_op = i(vmeter_b)
set iref_op_value = "$&iref_op"
tran 20n 60u uic
let iref_b = $iref_op_value
let ia = i(vmeter_a)
let iz = i(vmeter_z)
let iref_a = -1
let iref_z = -1
let iz_early = -1
meas tran iref_a avg ia from=50u to=60u
meas tran iref_z avg iz from=50u to=60u
meas tran iz_early find iz at=20n
if iref_b > 1e-6
  if iref_a > 0
    if iref_z > 0
      let ratio_a = iref_a/iref_b
      let ratio_z = iref_z/iref_b
      let ub = iref_b*1e6
      let uz0 = iz_early*1e6
      echo "operating_current_ua = $&ub"
      echo "zero_state_start_ua = $&uz0"
      echo "ramp_ratio = $&ratio_a"
      echo "zero_state_ratio = $&ratio_z"
      let ratio = ratio_a
      if abs(ratio_z - 1) > abs(ratio_a - 1)
        let ratio = ratio_z
      end
      echo "current_ratio = $&ratio"
      meas tran kick_final avg v(xbias_z.kick) from=50u to=60u
      echo "startup_kick_final_v = $&kick_final"
      meas tran iz_peak max iz from=0 to=60u
      let iz_peak_ua = iz_peak*1e6
      echo "zero_state_peak_ua = $&iz_peak_ua"
    end
  end
end
.endc
.end
