* logdet_stage gain, droop and tail current, loaded by a second stage and the taps

* Stage 1 drives stage 2 and tap 1, and stage 2 drives tap 2, so stage 1
* sees the input of a loaded stage, as in the chain.
XS1 INA INB OA OB VB1 IR1 VCC1 0 logdet_stage
XS2 OA OB O2A O2B VB IR2 VCC 0 logdet_stage
XT1 OA OB SUM VCC IRT 0 logdet_tap
XT2 O2A O2B SUM VCC IRT2 0 logdet_tap

* PTAT reference as the bias cell makes it: VT ln 8 at 27 C over an rppd
* resistor, scaled by T / 300.15 K
VPT PT 0 53.75m
XRPT PT PTX 0 rppd w=1e-6 l=3.44e-6 b=0 m=1
VPTS PTX 0 0
BIR1 VCC IR1 I = i(VPTS) * (temper + 273.15) / 300.15
BIR2 VCC IR2 I = i(VPTS) * (temper + 273.15) / 300.15
BREF REFV 0 V = i(VPTS) * (temper + 273.15) / 300.15

* base bias: VBE of a diode at a pair side's current, plus 0.3 V for the tail
BBD VCC D I = 4 * i(VPTS) * (temper + 273.15) / 300.15
XQBD D D 0 0 npn13G2 Nx=1
VBO VBO D 0.3
EVB VB 0 VBO 0 1

* zero-TC tap references and the summing node at the supply
IRT VCC IRT 15u
IRT2 VCC IRT2 15u
VSUM VCC SUM 0

* supplies, stage 1 on its own sources so that its currents can be read
VCC VCC 0 {vdd}
VCC1 VCC1 0 {vdd}
VB1 VB VB1 0

* differential drive about the collectors' level
VCM CM 0 {vdd-0.12}
VIN VIN 0 DC 0 AC 1
EINA INA CM VIN 0 0.5
EINB INB CM VIN 0 -0.5

.control
* Every current into stage 1 from its supply and its base bias leaves
* through its tail, less the replica's base current (under 0.05% of it).
op
let tail = -i(vcc1) + i(vb1)
let error = 100 * (tail / (8 * v(refv)) - 1)
echo "tail_error_pct = $&error"
let replica_vce = v(ir1) - v(xs1.ye)
echo "replica_vce_v = $&replica_vce"

* differential gain from the coupling capacitors' inputs to the collectors
ac dec 50 10meg 20g
let gain = db((v(oa) - v(ob)) / (v(ina) - v(inb)))
meas ac gain_1g find gain at=1g
meas ac gain_6g find gain at=6g
let droop = gain_1g - gain_6g
echo "gain_1ghz_db = $&gain_1g"
echo "droop_6ghz_db = $&droop"
let below = gain - gain_1g + 3
meas ac corner when below=0 cross=1
let corner_mhz = corner / 1e6
echo "coupling_corner_mhz = $&corner_mhz"
.endc
.end
