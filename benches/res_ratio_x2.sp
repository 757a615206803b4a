* ratio error of res_array_x2

* both resistors across the supply, each current read by its own source
XDUT VDD A2 VDD B2 0 res_array_x2
VDD VDD 0 {vdd}
VA A2 0 0
VB B2 0 0

.control
op
let error = 100 * (i(vb) / i(va) - 1)
let resistance = v(vdd) / i(va)
echo "ratio_error_pct = $&error"
echo "ra_ohm = $&resistance"
.endc
.end
