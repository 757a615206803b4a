* ballast share of hbt_array_bb_x4

* collector 0.3 V below the supply, 0.5 mA a finger
XDUT C B E SUB hbt_array_bb_x4
VC C 0 {vdd-0.3}
VB B 0 1.0
IE E 0 2m
VSUB SUB 0 0

.control
op
let ic0 = @q.xdut.xq0.qnpn13g2[ic]
let ic1 = @q.xdut.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xq2.qnpn13g2[ic]
let ic3 = @q.xdut.xq3.qnpn13g2[ic]
echo "$&ic0 $&ic1 $&ic2 $&ic3" > fingers.txt
.endc
.end
