Ladder tap step at DC

vrefp vrefp_drive 0 1.05
vrefn vrefn_drive 0 0.15
rrefp vrefp_drive vrefp 200
rrefn vrefn_drive vrefn 200

xlad vrefp vrefn thp thn vcm_tap 0 ladder

.control
op
let step = 1e3 * (v(thp) - v(thn))
let upper = 1e3 * (v(thp) - v(vcm_tap))
let lower = 1e3 * (v(vcm_tap) - v(thn))
let string_k = (v(vrefp) - v(vrefn)) / (-i(vrefp)) / 1e3
echo "step_mv = $&step"
echo "upper_mv = $&upper"
echo "lower_mv = $&lower"
echo "string_kohm = $&string_k"
.endc
.end
