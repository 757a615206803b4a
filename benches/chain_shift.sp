* logdet chain of extracted stages and taps, 1 GHz and 6 GHz at the shift levels

* Written by python3 -m pencillayout.logdet.chain_bench. Edit the generator,
* not this file.
* Every step is 40 ns long: 30 ns for VOUT to settle on 5 kohm
* and the bench load, then 10 ns averaged. The time step is capped at
* 1/100 of a period, because ngspice stopped on a time step too
* small at 1/50.

* stages 1 to 5, each driving the next, stage 1 on RFIN with INB grounded
XS1 RFIN 0 C1A C1B VB IS1 VCC 0 logdet_stage
XS2 C1A C1B C2A C2B VB IS2 VCC 0 logdet_stage
XS3 C2A C2B C3A C3B VB IS3 VCC 0 logdet_stage
XS4 C3A C3B C4A C4B VB IS4 VCC 0 logdet_stage
XS5 C4A C4B C5A C5B VB IS5 VCC 0 logdet_stage

* taps on the input and on every stage output, SUM in common
XT0 T0A T0B SUM VCC IT0 0 logdet_tap
XT1 C1A C1B SUM VCC IT1 0 logdet_tap
XT2 C2A C2B SUM VCC IT2 0 logdet_tap
XT3 C3A C3B SUM VCC IT3 0 logdet_tap
XT4 C4A C4B SUM VCC IT4 0 logdet_tap
XT5 C5A C5B SUM VCC IT5 0 logdet_tap

* Stand-in for the input tap's coupling: ideal capacitors from RFIN and
* from ground, and ideal resistors to a level 0.12 V below the supply,
* where the stage collectors sit at rest.
CT0A RFIN T0A 1e-12
CT0B 0 T0B 1e-12
RT0A T0A TCM 5000
RT0B T0B TCM 5000
VTCM TCM 0 {vdd-0.12}

* Stand-in for the PTAT reference: VT ln 8 at 27 C over an rppd strip,
* scaled by T / 300.15 K, into every stage's IREF
VPT PT 0 53.75m
XRPT PT PTX 0 rppd w=1e-6 l=3.44e-6 b=0 m=1
VPTS PTX 0 0
BIS1 VCC IS1 I = i(VPTS) * (temper + 273.15) / 300.15
BIS2 VCC IS2 I = i(VPTS) * (temper + 273.15) / 300.15
BIS3 VCC IS3 I = i(VPTS) * (temper + 273.15) / 300.15
BIS4 VCC IS4 I = i(VPTS) * (temper + 273.15) / 300.15
BIS5 VCC IS5 I = i(VPTS) * (temper + 273.15) / 300.15

* Stand-in for the base bias: VBE of a diode at a pair side's current,
* plus 0.3 V for the tail
BBD VCC D I = 4 * i(VPTS) * (temper + 273.15) / 300.15
XQBD D D 0 0 npn13G2 Nx=1
VBO VBO D 0.3
EVB VB 0 VBO 0 1

* Stand-in for the zero-TC tap references
IT0 VCC IT0 1.5e-05
IT1 VCC IT1 1.5e-05
IT2 VCC IT2 1.5e-05
IT3 VCC IT3 1.5e-05
IT4 VCC IT4 1.5e-05
IT5 VCC IT5 1.5e-05

* 50 ohm source and ideal 50 ohm termination. VAMP is the EMF's peak
* and VFREQ the frequency in GHz.
VAMP AMP 0 PWL(
+ 0 0 4e-08 0 4.00166667e-08 0.0017825 8e-08 0.0017825
+ 8.00166667e-08 0.00282508 1.2e-07 0.00282508 1.20016667e-07 0.00447744 1.6e-07 0.00447744
+ 1.60016667e-07 0.00709627 2e-07 0.00709627 2.00016667e-07 0.0112468 2.4e-07 0.0112468
+ 2.40016667e-07 0.017825 2.8e-07 0.017825 2.80016667e-07 0.0282508 3.2e-07 0.0282508
+ 3.20016667e-07 0.0447744 3.6e-07 0.0447744 3.60016667e-07 0.0709627 4e-07 0.0709627
+ 4.00016667e-07 0.112468 4.4e-07 0.112468 4.40016667e-07 0.17825)
VFREQ FGHZ 0 1
BSRC SRC 0 V = v(AMP) * sin(6.283185307e9 * v(FGHZ) * time)
RS SRC RFIN 50
RT RFIN 0 50

* Stand-in for the summing node and output: SUM held on the supply
* through an ammeter, and an ideal copy of its current, less the
* zero-signal share that VZERO holds in uA, into 5 kohm and the bench load
VSUM VCC SUM 0
VZERO ZERO 0 0
BOUT 0 VOUT I = i(VSUM) - 1e-6 * v(ZERO)
ROUT VOUT 0 5000
RLOAD VOUT 0 1e+06
CLOAD VOUT 0 1e-12

VCC VCC 0 {vdd}

.control
* measure the zero-signal share at zero input and subtract it from here on
op
let zero_share = 1e6 * i(vsum)
echo "zero_share_ua = $&zero_share"
alter vzero dc = $&zero_share
save vout vcc#branch vsum#branch
echo "pin_01 = -51"
echo "pin_02 = -47"
echo "pin_03 = -43"
echo "pin_04 = -39"
echo "pin_05 = -35"
echo "pin_06 = -31"
echo "pin_07 = -27"
echo "pin_08 = -23"
echo "pin_09 = -19"
echo "pin_10 = -15"
echo "pin_11 = -11"

* 1 GHz
alter vfreq dc = 1
tran 2.5e-10 4.8e-07 0 1e-11
meas tran vout_1g_zero avg v(vout) from=3e-08 to=4e-08
meas tran vpre_1g_zero avg v(vout) from=2e-08 to=3e-08
meas tran icc_1g_zero avg i(vcc) from=3e-08 to=4e-08
meas tran vout_1g_01 avg v(vout) from=7e-08 to=8e-08
meas tran vpre_1g_01 avg v(vout) from=6e-08 to=7e-08
meas tran icc_1g_01 avg i(vcc) from=7e-08 to=8e-08
meas tran vout_1g_02 avg v(vout) from=1.1e-07 to=1.2e-07
meas tran vpre_1g_02 avg v(vout) from=1e-07 to=1.1e-07
meas tran icc_1g_02 avg i(vcc) from=1.1e-07 to=1.2e-07
meas tran vout_1g_03 avg v(vout) from=1.5e-07 to=1.6e-07
meas tran vpre_1g_03 avg v(vout) from=1.4e-07 to=1.5e-07
meas tran icc_1g_03 avg i(vcc) from=1.5e-07 to=1.6e-07
meas tran vout_1g_04 avg v(vout) from=1.9e-07 to=2e-07
meas tran vpre_1g_04 avg v(vout) from=1.8e-07 to=1.9e-07
meas tran icc_1g_04 avg i(vcc) from=1.9e-07 to=2e-07
meas tran vout_1g_05 avg v(vout) from=2.3e-07 to=2.4e-07
meas tran vpre_1g_05 avg v(vout) from=2.2e-07 to=2.3e-07
meas tran icc_1g_05 avg i(vcc) from=2.3e-07 to=2.4e-07
meas tran vout_1g_06 avg v(vout) from=2.7e-07 to=2.8e-07
meas tran vpre_1g_06 avg v(vout) from=2.6e-07 to=2.7e-07
meas tran icc_1g_06 avg i(vcc) from=2.7e-07 to=2.8e-07
meas tran vout_1g_07 avg v(vout) from=3.1e-07 to=3.2e-07
meas tran vpre_1g_07 avg v(vout) from=3e-07 to=3.1e-07
meas tran icc_1g_07 avg i(vcc) from=3.1e-07 to=3.2e-07
meas tran vout_1g_08 avg v(vout) from=3.5e-07 to=3.6e-07
meas tran vpre_1g_08 avg v(vout) from=3.4e-07 to=3.5e-07
meas tran icc_1g_08 avg i(vcc) from=3.5e-07 to=3.6e-07
meas tran vout_1g_09 avg v(vout) from=3.9e-07 to=4e-07
meas tran vpre_1g_09 avg v(vout) from=3.8e-07 to=3.9e-07
meas tran icc_1g_09 avg i(vcc) from=3.9e-07 to=4e-07
meas tran vout_1g_10 avg v(vout) from=4.3e-07 to=4.4e-07
meas tran vpre_1g_10 avg v(vout) from=4.2e-07 to=4.3e-07
meas tran icc_1g_10 avg i(vcc) from=4.3e-07 to=4.4e-07
meas tran vout_1g_11 avg v(vout) from=4.7e-07 to=4.8e-07
meas tran vpre_1g_11 avg v(vout) from=4.6e-07 to=4.7e-07
meas tran icc_1g_11 avg i(vcc) from=4.7e-07 to=4.8e-07

* 6 GHz
alter vfreq dc = 6
tran 4.16667e-11 4.8e-07 0 1.66667e-12
meas tran vout_6g_zero avg v(vout) from=3e-08 to=4e-08
meas tran vpre_6g_zero avg v(vout) from=2e-08 to=3e-08
meas tran icc_6g_zero avg i(vcc) from=3e-08 to=4e-08
meas tran vout_6g_01 avg v(vout) from=7e-08 to=8e-08
meas tran vpre_6g_01 avg v(vout) from=6e-08 to=7e-08
meas tran icc_6g_01 avg i(vcc) from=7e-08 to=8e-08
meas tran vout_6g_02 avg v(vout) from=1.1e-07 to=1.2e-07
meas tran vpre_6g_02 avg v(vout) from=1e-07 to=1.1e-07
meas tran icc_6g_02 avg i(vcc) from=1.1e-07 to=1.2e-07
meas tran vout_6g_03 avg v(vout) from=1.5e-07 to=1.6e-07
meas tran vpre_6g_03 avg v(vout) from=1.4e-07 to=1.5e-07
meas tran icc_6g_03 avg i(vcc) from=1.5e-07 to=1.6e-07
meas tran vout_6g_04 avg v(vout) from=1.9e-07 to=2e-07
meas tran vpre_6g_04 avg v(vout) from=1.8e-07 to=1.9e-07
meas tran icc_6g_04 avg i(vcc) from=1.9e-07 to=2e-07
meas tran vout_6g_05 avg v(vout) from=2.3e-07 to=2.4e-07
meas tran vpre_6g_05 avg v(vout) from=2.2e-07 to=2.3e-07
meas tran icc_6g_05 avg i(vcc) from=2.3e-07 to=2.4e-07
meas tran vout_6g_06 avg v(vout) from=2.7e-07 to=2.8e-07
meas tran vpre_6g_06 avg v(vout) from=2.6e-07 to=2.7e-07
meas tran icc_6g_06 avg i(vcc) from=2.7e-07 to=2.8e-07
meas tran vout_6g_07 avg v(vout) from=3.1e-07 to=3.2e-07
meas tran vpre_6g_07 avg v(vout) from=3e-07 to=3.1e-07
meas tran icc_6g_07 avg i(vcc) from=3.1e-07 to=3.2e-07
meas tran vout_6g_08 avg v(vout) from=3.5e-07 to=3.6e-07
meas tran vpre_6g_08 avg v(vout) from=3.4e-07 to=3.5e-07
meas tran icc_6g_08 avg i(vcc) from=3.5e-07 to=3.6e-07
meas tran vout_6g_09 avg v(vout) from=3.9e-07 to=4e-07
meas tran vpre_6g_09 avg v(vout) from=3.8e-07 to=3.9e-07
meas tran icc_6g_09 avg i(vcc) from=3.9e-07 to=4e-07
meas tran vout_6g_10 avg v(vout) from=4.3e-07 to=4.4e-07
meas tran vpre_6g_10 avg v(vout) from=4.2e-07 to=4.3e-07
meas tran icc_6g_10 avg i(vcc) from=4.3e-07 to=4.4e-07
meas tran vout_6g_11 avg v(vout) from=4.7e-07 to=4.8e-07
meas tran vpre_6g_11 avg v(vout) from=4.6e-07 to=4.7e-07
meas tran icc_6g_11 avg i(vcc) from=4.7e-07 to=4.8e-07
.endc
.end
