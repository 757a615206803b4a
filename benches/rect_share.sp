* zero-signal share of hbt_rect_x4

* every base at one level 0.12 V below the supply, both collectors on the
* supply, a 60 uA tail
XDUT C B B CR B E SUB hbt_rect_x4
VC C 0 {vdd}
VCR CR 0 {vdd}
VB B 0 {vdd-0.12}
IT E 0 60u
VSUB SUB 0 0

.control
op
let share = 100 * -i(vc) / 60u
let reference = 100 * -i(vcr) / 60u
echo "share_pct = $&share"
echo "reference_pct = $&reference"
.endc
.end
