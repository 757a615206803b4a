* current error of mos_mirror_p1 and mos_mirror_p4

* Each input gives 2.5 uA per um of gate width to ground, 40 uA from the four
* input fingers of the ratio 1 mirror and 20 uA from the two of the ratio 4
* mirror. The output is held 0.3 V below the supply, then 0.3 V above ground,
* then at the input's own voltage, which leaves only the mismatch.
XP1 IN1 OUT1 VDD mos_mirror_p1
XP4 IN4 OUT4 VDD mos_mirror_p4
VDD VDD 0 {vdd}
IIN1 IN1 0 40u
IIN4 IN4 0 20u
VOUT1 OUT1 0 {vdd - 0.3}
VOUT4 OUT4 0 {vdd - 0.3}

.control
* low: 0.3 V across the output device
op
let error1 = 100 * (i(vout1) / 40u - 1)
let error4 = 100 * (i(vout4) / (4 * 20u) - 1)
echo "p1_error_low_pct = $&error1"
echo "p4_error_low_pct = $&error4"

* high: 0.3 V above ground
alter VOUT1 dc = 0.3
alter VOUT4 dc = 0.3
op
let error1 = 100 * (i(vout1) / 40u - 1)
let error4 = 100 * (i(vout4) / (4 * 20u) - 1)
echo "p1_error_high_pct = $&error1"
echo "p4_error_high_pct = $&error4"

* match: the output at the input's voltage
let match1 = v(in1)
let match4 = v(in4)
alter VOUT1 dc = $&match1
alter VOUT4 dc = $&match4
op
let error1 = 100 * (i(vout1) / 40u - 1)
let error4 = 100 * (i(vout4) / (4 * 20u) - 1)
echo "p1_error_match_pct = $&error1"
echo "p4_error_match_pct = $&error4"
.endc
.end
