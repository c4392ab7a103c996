ladder trial
vdd vdd 0 {vdd}
vp vp 0 0.9
vm vm 0 0.5
rp vp vrefp 50
rm vm vrefm 50
x1 vrefp vrefm t65 t70 t75 0 apura_ladder
.control
set num_threads=1
op
print v(t65) v(t70) v(t75) i(vp)
let r = (0.4/ -i(vp))/8
echo "seg_ohm = $&r"
.endc
.end
