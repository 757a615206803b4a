* current error of mos_mirror_n1s and mos_mirror_n8s with the input drain held at the output's voltage

* Both drains of each mirror draw from the supply through a source that
* holds them at SET, first 0.25 V and then 0.6 V above ground.
* The gates are driven by a current-controlled source that closes the loop on
* the input device's drain current, and the error is the output current over
* the ratio times that current, less one. The ratio 8 mirror is fed the
* stage's 56.25 uA (450 uA of tail), the ratio 1 mirror 5 uA per um of input
* width like the other nmos benches.
*
* The gate source is a tanh of the current error, so that the gate stays
* between 0 and 1.5 V. A VCVS that held the input drain at VSET while a
* current source fed it settled in about 1 of 1000 mismatch samples with
* the input drain below ground and the gate at zero, and a steeper tanh let
* ngspice stop on its flat part. The loop figures show any such sample.
X1 IN1 G1 OUT1 0 0 mos_mirror_n1s
X8 IN8 G8 OUT8 0 0 mos_mirror_n8s
VDD VDD 0 {vdd}
VDROP VDD SET {vdd - 0.25}
VIN1 SET IN1 0
VIN8 SET IN8 0
VOUT1 SET OUT1 0
VOUT8 SET OUT8 0
BG1 G1 0 V = 0.75 + 0.75 * tanh(100 * (1 - i(vin1) / 80u))
BG8 G8 0 V = 0.75 + 0.75 * tanh(100 * (1 - i(vin8) / 56.25u))

.control
* 0.25 V across both devices
op
let error1 = 100 * (i(vout1) / i(vin1) - 1)
let error8 = 100 * (i(vout8) / (8 * i(vin8)) - 1)
let loop1 = 100 * (i(vin1) / 80u - 1)
let loop8 = 100 * (i(vin8) / 56.25u - 1)
let gate1 = v(g1)
let gate8 = v(g8)
echo "n1s_error_250mv_pct = $&error1"
echo "n8s_error_250mv_pct = $&error8"
echo "n1s_loop_250mv_pct = $&loop1"
echo "n8s_loop_250mv_pct = $&loop8"
echo "n1s_gate_250mv_v = $&gate1"
echo "n8s_gate_250mv_v = $&gate8"

* 0.6 V across both devices
let drop = v(vdd) - 0.6
alter VDROP dc = $&drop
op
let error1 = 100 * (i(vout1) / i(vin1) - 1)
let error8 = 100 * (i(vout8) / (8 * i(vin8)) - 1)
let loop1 = 100 * (i(vin1) / 80u - 1)
let loop8 = 100 * (i(vin8) / 56.25u - 1)
let gate1 = v(g1)
let gate8 = v(g8)
echo "n1s_error_600mv_pct = $&error1"
echo "n8s_error_600mv_pct = $&error8"
echo "n1s_loop_600mv_pct = $&loop1"
echo "n8s_loop_600mv_pct = $&loop8"
echo "n1s_gate_600mv_v = $&gate1"
echo "n8s_gate_600mv_v = $&gate8"
.endc
.end
