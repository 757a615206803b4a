* ballast share of hbt_array_bb_x4

* collector 0.3 V below the supply, 0.5 mA a finger
XDUT C B E SUB hbt_array_bb_x4
VC C 0 {vdd-0.3}
VB B 0 1.0
IE E 0 2m
VSUB SUB 0 0

* Go straight to gmin stepping. The first plain Newton pass fails in every
* run of this bench, mostly on a NaN from the npn13G2 self-heating nodes, and
* the gmin stepping that follows it loses up to one sample in a hundred,
* because E is held only by the 2 mA source. Started directly, the stepping
* finds every operating point and ends on the same one, so the finger
* currents do not change.
.options noopiter

.control
op
let ic0 = @q.xdut.xq0.qnpn13g2[ic]
let ic1 = @q.xdut.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xq2.qnpn13g2[ic]
let ic3 = @q.xdut.xq3.qnpn13g2[ic]
echo "$&ic0 $&ic1 $&ic2 $&ic3" > fingers.txt
.endc
.end
