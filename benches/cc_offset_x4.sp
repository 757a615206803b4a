* base-emitter offset of hbt_pair_cc_x4

* each side diode-connected at 100 uA from the supply
XDUT A A 0 B B 0 0 hbt_pair_cc_x4
VDD VDD 0 {vdd}
IA VDD A 100u
IB VDD B 100u

.control
op
let offset = 1000 * (v(a) - v(b))
echo "offset_mv = $&offset"
.endc
.end
