* logdet chain of extracted stages and taps, 1 GHz from -70 to +6 dBm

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
+ 0 0 4e-08 0 4.01e-08 0.0002 8e-08 0.0002
+ 8.01e-08 0.000251785 1.2e-07 0.000251785 1.201e-07 0.000316979 1.6e-07 0.000316979
+ 1.601e-07 0.000399052 2e-07 0.000399052 2.001e-07 0.000502377 2.4e-07 0.000502377
+ 2.401e-07 0.000632456 2.8e-07 0.000632456 2.801e-07 0.000796214 3.2e-07 0.000796214
+ 3.201e-07 0.00100237 3.6e-07 0.00100237 3.601e-07 0.00126191 4e-07 0.00126191
+ 4.001e-07 0.00158866 4.4e-07 0.00158866 4.401e-07 0.002 4.8e-07 0.002
+ 4.801e-07 0.00251785 5.2e-07 0.00251785 5.201e-07 0.00316979 5.6e-07 0.00316979
+ 5.601e-07 0.00399052 6e-07 0.00399052 6.001e-07 0.00502377 6.4e-07 0.00502377
+ 6.401e-07 0.00632456 6.8e-07 0.00632456 6.801e-07 0.00796214 7.2e-07 0.00796214
+ 7.201e-07 0.0100237 7.6e-07 0.0100237 7.601e-07 0.0126191 8e-07 0.0126191
+ 8.001e-07 0.0158866 8.4e-07 0.0158866 8.401e-07 0.02 8.8e-07 0.02
+ 8.801e-07 0.0251785 9.2e-07 0.0251785 9.201e-07 0.0316979 9.6e-07 0.0316979
+ 9.601e-07 0.0399052 1e-06 0.0399052 1.0001e-06 0.0502377 1.04e-06 0.0502377
+ 1.0401e-06 0.0632456 1.08e-06 0.0632456 1.0801e-06 0.0796214 1.12e-06 0.0796214
+ 1.1201e-06 0.100237 1.16e-06 0.100237 1.1601e-06 0.126191 1.2e-06 0.126191
+ 1.2001e-06 0.158866 1.24e-06 0.158866 1.2401e-06 0.2 1.28e-06 0.2
+ 1.2801e-06 0.251785 1.32e-06 0.251785 1.3201e-06 0.316979 1.36e-06 0.316979
+ 1.3601e-06 0.399052 1.4e-06 0.399052 1.4001e-06 0.502377 1.44e-06 0.502377
+ 1.4401e-06 0.632456 1.48e-06 0.632456 1.4801e-06 0.796214 1.52e-06 0.796214
+ 1.5201e-06 1.00237 1.56e-06 1.00237 1.5601e-06 1.26191)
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
echo "pin_01 = -70"
echo "pin_02 = -68"
echo "pin_03 = -66"
echo "pin_04 = -64"
echo "pin_05 = -62"
echo "pin_06 = -60"
echo "pin_07 = -58"
echo "pin_08 = -56"
echo "pin_09 = -54"
echo "pin_10 = -52"
echo "pin_11 = -50"
echo "pin_12 = -48"
echo "pin_13 = -46"
echo "pin_14 = -44"
echo "pin_15 = -42"
echo "pin_16 = -40"
echo "pin_17 = -38"
echo "pin_18 = -36"
echo "pin_19 = -34"
echo "pin_20 = -32"
echo "pin_21 = -30"
echo "pin_22 = -28"
echo "pin_23 = -26"
echo "pin_24 = -24"
echo "pin_25 = -22"
echo "pin_26 = -20"
echo "pin_27 = -18"
echo "pin_28 = -16"
echo "pin_29 = -14"
echo "pin_30 = -12"
echo "pin_31 = -10"
echo "pin_32 = -8"
echo "pin_33 = -6"
echo "pin_34 = -4"
echo "pin_35 = -2"
echo "pin_36 = 0"
echo "pin_37 = 2"
echo "pin_38 = 4"
echo "pin_39 = 6"

* 1 GHz
alter vfreq dc = 1
tran 2.5e-10 1.6e-06 0 1e-11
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
meas tran vout_1g_12 avg v(vout) from=5.1e-07 to=5.2e-07
meas tran vpre_1g_12 avg v(vout) from=5e-07 to=5.1e-07
meas tran icc_1g_12 avg i(vcc) from=5.1e-07 to=5.2e-07
meas tran vout_1g_13 avg v(vout) from=5.5e-07 to=5.6e-07
meas tran vpre_1g_13 avg v(vout) from=5.4e-07 to=5.5e-07
meas tran icc_1g_13 avg i(vcc) from=5.5e-07 to=5.6e-07
meas tran vout_1g_14 avg v(vout) from=5.9e-07 to=6e-07
meas tran vpre_1g_14 avg v(vout) from=5.8e-07 to=5.9e-07
meas tran icc_1g_14 avg i(vcc) from=5.9e-07 to=6e-07
meas tran vout_1g_15 avg v(vout) from=6.3e-07 to=6.4e-07
meas tran vpre_1g_15 avg v(vout) from=6.2e-07 to=6.3e-07
meas tran icc_1g_15 avg i(vcc) from=6.3e-07 to=6.4e-07
meas tran vout_1g_16 avg v(vout) from=6.7e-07 to=6.8e-07
meas tran vpre_1g_16 avg v(vout) from=6.6e-07 to=6.7e-07
meas tran icc_1g_16 avg i(vcc) from=6.7e-07 to=6.8e-07
meas tran vout_1g_17 avg v(vout) from=7.1e-07 to=7.2e-07
meas tran vpre_1g_17 avg v(vout) from=7e-07 to=7.1e-07
meas tran icc_1g_17 avg i(vcc) from=7.1e-07 to=7.2e-07
meas tran vout_1g_18 avg v(vout) from=7.5e-07 to=7.6e-07
meas tran vpre_1g_18 avg v(vout) from=7.4e-07 to=7.5e-07
meas tran icc_1g_18 avg i(vcc) from=7.5e-07 to=7.6e-07
meas tran vout_1g_19 avg v(vout) from=7.9e-07 to=8e-07
meas tran vpre_1g_19 avg v(vout) from=7.8e-07 to=7.9e-07
meas tran icc_1g_19 avg i(vcc) from=7.9e-07 to=8e-07
meas tran vout_1g_20 avg v(vout) from=8.3e-07 to=8.4e-07
meas tran vpre_1g_20 avg v(vout) from=8.2e-07 to=8.3e-07
meas tran icc_1g_20 avg i(vcc) from=8.3e-07 to=8.4e-07
meas tran vout_1g_21 avg v(vout) from=8.7e-07 to=8.8e-07
meas tran vpre_1g_21 avg v(vout) from=8.6e-07 to=8.7e-07
meas tran icc_1g_21 avg i(vcc) from=8.7e-07 to=8.8e-07
meas tran vout_1g_22 avg v(vout) from=9.1e-07 to=9.2e-07
meas tran vpre_1g_22 avg v(vout) from=9e-07 to=9.1e-07
meas tran icc_1g_22 avg i(vcc) from=9.1e-07 to=9.2e-07
meas tran vout_1g_23 avg v(vout) from=9.5e-07 to=9.6e-07
meas tran vpre_1g_23 avg v(vout) from=9.4e-07 to=9.5e-07
meas tran icc_1g_23 avg i(vcc) from=9.5e-07 to=9.6e-07
meas tran vout_1g_24 avg v(vout) from=9.9e-07 to=1e-06
meas tran vpre_1g_24 avg v(vout) from=9.8e-07 to=9.9e-07
meas tran icc_1g_24 avg i(vcc) from=9.9e-07 to=1e-06
meas tran vout_1g_25 avg v(vout) from=1.03e-06 to=1.04e-06
meas tran vpre_1g_25 avg v(vout) from=1.02e-06 to=1.03e-06
meas tran icc_1g_25 avg i(vcc) from=1.03e-06 to=1.04e-06
meas tran vout_1g_26 avg v(vout) from=1.07e-06 to=1.08e-06
meas tran vpre_1g_26 avg v(vout) from=1.06e-06 to=1.07e-06
meas tran icc_1g_26 avg i(vcc) from=1.07e-06 to=1.08e-06
meas tran vout_1g_27 avg v(vout) from=1.11e-06 to=1.12e-06
meas tran vpre_1g_27 avg v(vout) from=1.1e-06 to=1.11e-06
meas tran icc_1g_27 avg i(vcc) from=1.11e-06 to=1.12e-06
meas tran vout_1g_28 avg v(vout) from=1.15e-06 to=1.16e-06
meas tran vpre_1g_28 avg v(vout) from=1.14e-06 to=1.15e-06
meas tran icc_1g_28 avg i(vcc) from=1.15e-06 to=1.16e-06
meas tran vout_1g_29 avg v(vout) from=1.19e-06 to=1.2e-06
meas tran vpre_1g_29 avg v(vout) from=1.18e-06 to=1.19e-06
meas tran icc_1g_29 avg i(vcc) from=1.19e-06 to=1.2e-06
meas tran vout_1g_30 avg v(vout) from=1.23e-06 to=1.24e-06
meas tran vpre_1g_30 avg v(vout) from=1.22e-06 to=1.23e-06
meas tran icc_1g_30 avg i(vcc) from=1.23e-06 to=1.24e-06
meas tran vout_1g_31 avg v(vout) from=1.27e-06 to=1.28e-06
meas tran vpre_1g_31 avg v(vout) from=1.26e-06 to=1.27e-06
meas tran icc_1g_31 avg i(vcc) from=1.27e-06 to=1.28e-06
meas tran vout_1g_32 avg v(vout) from=1.31e-06 to=1.32e-06
meas tran vpre_1g_32 avg v(vout) from=1.3e-06 to=1.31e-06
meas tran icc_1g_32 avg i(vcc) from=1.31e-06 to=1.32e-06
meas tran vout_1g_33 avg v(vout) from=1.35e-06 to=1.36e-06
meas tran vpre_1g_33 avg v(vout) from=1.34e-06 to=1.35e-06
meas tran icc_1g_33 avg i(vcc) from=1.35e-06 to=1.36e-06
meas tran vout_1g_34 avg v(vout) from=1.39e-06 to=1.4e-06
meas tran vpre_1g_34 avg v(vout) from=1.38e-06 to=1.39e-06
meas tran icc_1g_34 avg i(vcc) from=1.39e-06 to=1.4e-06
meas tran vout_1g_35 avg v(vout) from=1.43e-06 to=1.44e-06
meas tran vpre_1g_35 avg v(vout) from=1.42e-06 to=1.43e-06
meas tran icc_1g_35 avg i(vcc) from=1.43e-06 to=1.44e-06
meas tran vout_1g_36 avg v(vout) from=1.47e-06 to=1.48e-06
meas tran vpre_1g_36 avg v(vout) from=1.46e-06 to=1.47e-06
meas tran icc_1g_36 avg i(vcc) from=1.47e-06 to=1.48e-06
meas tran vout_1g_37 avg v(vout) from=1.51e-06 to=1.52e-06
meas tran vpre_1g_37 avg v(vout) from=1.5e-06 to=1.51e-06
meas tran icc_1g_37 avg i(vcc) from=1.51e-06 to=1.52e-06
meas tran vout_1g_38 avg v(vout) from=1.55e-06 to=1.56e-06
meas tran vpre_1g_38 avg v(vout) from=1.54e-06 to=1.55e-06
meas tran icc_1g_38 avg i(vcc) from=1.55e-06 to=1.56e-06
meas tran vout_1g_39 avg v(vout) from=1.59e-06 to=1.6e-06
meas tran vpre_1g_39 avg v(vout) from=1.58e-06 to=1.59e-06
meas tran icc_1g_39 avg i(vcc) from=1.59e-06 to=1.6e-06
.endc
.end
