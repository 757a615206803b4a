* neutralising capacitance of hbt_pair_cn_x1

* Collectors and bases sit at one level, as in a DC-coupled chain, so the
* junction units are at zero bias. The tail node is held by a large capacitor
* so that only the cross capacitance carries current between the sides.
XDUT CA BA CB BB E 0 hbt_pair_cn_x1
VDD VDD 0 {vdd}
VMID MID VDD -0.3
VCA CA MID 0 AC 0
VCB CB MID 0
VBA BA MID 0 AC 0
VBB BB MID 0 AC 1
IE E 0 0.5m
CE E 0 1

.control
* each ac run makes a new plot, so carry the first side over as a variable
ac lin 1 1g 1g
let side_a = 1e15 * imag(i(vca)) / (2 * pi * 1e9)
set side_a = "$&side_a"
echo "cn_a_ff = $side_a"

alter VBB ac = 0
alter VBA ac = 1
ac lin 1 1g 1g
let side_b = 1e15 * imag(i(vcb)) / (2 * pi * 1e9)
let diff = $side_a - side_b
echo "cn_b_ff = $&side_b"
echo "cn_diff_ff = $&diff"

alter VBA ac = 0
alter VCA ac = 1
ac lin 1 1g 1g
let node_a = -1e15 * imag(i(vca)) / (2 * pi * 1e9)
echo "collector_a_ff = $&node_a"
.endc
.end
