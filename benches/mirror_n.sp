* current error of mos_mirror_n1 and mos_mirror_n4

* Each input takes 5 uA per um of gate width from the supply, 80 uA into the
* four input fingers of the ratio 1 mirror and 40 uA into the two of the ratio
* 4 mirror. The output is held 0.3 V above ground, then 0.3 V below the
* supply, then at the input's own voltage, which leaves only the mismatch.
XN1 IN1 OUT1 0 0 mos_mirror_n1
XN4 IN4 OUT4 0 0 mos_mirror_n4
VDD VDD 0 {vdd}
IIN1 VDD IN1 80u
IIN4 VDD IN4 40u
VOUT1 OUT1 0 0.3
VOUT4 OUT4 0 0.3

.control
* low: 0.3 V across the output device
op
let error1 = 100 * (-i(vout1) / 80u - 1)
let error4 = 100 * (-i(vout4) / (4 * 40u) - 1)
echo "n1_error_low_pct = $&error1"
echo "n4_error_low_pct = $&error4"

* high: 0.3 V below the supply
let high = v(vdd) - 0.3
alter VOUT1 dc = $&high
alter VOUT4 dc = $&high
op
let error1 = 100 * (-i(vout1) / 80u - 1)
let error4 = 100 * (-i(vout4) / (4 * 40u) - 1)
echo "n1_error_high_pct = $&error1"
echo "n4_error_high_pct = $&error4"

* match: the output at the input's voltage
let match1 = v(in1)
let match4 = v(in4)
alter VOUT1 dc = $&match1
alter VOUT4 dc = $&match4
op
let error1 = 100 * (-i(vout1) / 80u - 1)
let error4 = 100 * (-i(vout4) / (4 * 40u) - 1)
echo "n1_error_match_pct = $&error1"
echo "n4_error_match_pct = $&error4"
.endc
.end
