* neutralising capacitance of hbt_pair_nx3

* Collectors and bases sit at one level, so the junction units are at zero
* bias. The pair's tail is left open and its emitter is held by a large
* capacitor, so both halves sit at zero bias too, and so do the replica's
* terminals. Their bias does not enter the cross capacitance.
XDUT CA BA CB BB E CR BR ER 0 hbt_pair_nx3
VDD VDD 0 {vdd}
VMID MID VDD -0.3
VCA CA MID 0 sin(0 0 1g)
VCB CB MID 0 sin(0 0 1g)
VBA BA MID 0 sin(0 0 1g)
VBB BB MID 0 sin(0 0 1g)
VCR CR MID 0
VBR BR MID 0
VER ER MID 0
CE E MID 1

* An npn13G2 with its base-emitter junction near zero bias does not converge
* in ngspice's operating point at 24 C and above, and the self-heating model
* then passes a NaN temperature to the gmin-stepping fallback, which fails in
* about 3 of 1000 mismatch samples. Every device of this bench sits there, so
* skip the operating point with uic from the known DC state, and take each
* capacitance from the 1 GHz component of the current of a 1 mV sine.
.ic v(VDD)={vdd} v(MID)={vdd-0.3} v(CA)={vdd-0.3} v(CB)={vdd-0.3} v(BA)={vdd-0.3}
+ v(BB)={vdd-0.3} v(E)={vdd-0.3} v(CR)={vdd-0.3} v(BR)={vdd-0.3} v(ER)={vdd-0.3}

.control
let omega = 2 * pi * 1e9

* side A: sine on BB, current into CA
alter @VBB[sin] = [ 0 1m 1g ]
tran 2p 3n uic
let product = i(vca) * cos(omega * time)
meas tran charge_a integ product from=2n to=3n
let side_a = 2e15 * charge_a / (omega * 1m * 1n)
echo "nx_a_ff = $&side_a"

* each tran makes a new plot, so carry side A over as a variable
set side_a = "$&side_a"

* side B: sine on BA, current into CB
alter @VBB[sin] = [ 0 0 1g ]
alter @VBA[sin] = [ 0 1m 1g ]
tran 2p 3n uic
let product = i(vcb) * cos(omega * time)
meas tran charge_b integ product from=2n to=3n
let side_b = 2e15 * charge_b / (omega * 1m * 1n)
let diff = $side_a - side_b
echo "nx_b_ff = $&side_b"
echo "nx_diff_ff = $&diff"

* collector A: sine on CA, everything else held
alter @VBA[sin] = [ 0 0 1g ]
alter @VCA[sin] = [ 0 1m 1g ]
tran 2p 3n uic
let product = -i(vca) * cos(omega * time)
meas tran charge_c integ product from=2n to=3n
let node_a = 2e15 * charge_c / (omega * 1m * 1n)
echo "collector_a_ff = $&node_a"
.endc
.end
