* logdet_bias reference currents over temperature and supply

XB S1 S2 S3 S4 S5 T1 T2 T3 T4 T5 T6 ZERO COMP VCC 0 logdet_bias
VCC VCC 0 {vdd}

* Each stage reference feeds a diode of the stage's tail mirror reference
* (16 um by 2 um), each tap reference a diode of the tap's (2 um by 5 um)
VS1 S1 LS1 0
VS2 S2 LS2 0
VS3 S3 LS3 0
VS4 S4 LS4 0
VS5 S5 LS5 0
XLS1 LS1 LS1 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1
XLS2 LS2 LS2 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1
XLS3 LS3 LS3 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1
XLS4 LS4 LS4 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1
XLS5 LS5 LS5 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1
VT1 T1 LT1 0
VT2 T2 LT2 0
VT3 T3 LT3 0
VT4 T4 LT4 0
VT5 T5 LT5 0
VT6 T6 LT6 0
XLT1 LT1 LT1 0 0 sg13_lv_nmos w=2u l=5u ng=2 m=1
XLT2 LT2 LT2 0 0 sg13_lv_nmos w=2u l=5u ng=2 m=1
XLT3 LT3 LT3 0 0 sg13_lv_nmos w=2u l=5u ng=2 m=1
XLT4 LT4 LT4 0 0 sg13_lv_nmos w=2u l=5u ng=2 m=1
XLT5 LT5 LT5 0 0 sg13_lv_nmos w=2u l=5u ng=2 m=1
XLT6 LT6 LT6 0 0 sg13_lv_nmos w=2u l=5u ng=2 m=1

* ZERO sits 0.2 V below the supply, as on the replica fold, and follows the
* supply when it is altered. COMP is held at 0.8 V, inside the range where
* both its PTAT source and its cascoded sink hold their currents.
EZERO ZH 0 VCC 0 1
VZOFF ZH ZL 0.2
VZERO ZL ZERO 0
VCOMP CH 0 0.8
VCOMPI CH COMP 0

* An rppd strip of R1's width and length reads the resistor's own drift, so
* that the zero-TC figure is the voltage its current makes across rppd
VMON MON 0 1
XRMON MON 0 0 rppd w=0.5e-6 l=16.8e-6 b=0 m=1
BKELVIN KELVIN 0 V = temper + 273.15

.control
* at the run's temperature and supply
op
let run_kelvin = v(kelvin)
let run_vdd = v(vcc)
let run_s = vector(5)
let run_t = vector(6)
let run_s[0] = i(vs1)
let run_s[1] = i(vs2)
let run_s[2] = i(vs3)
let run_s[3] = i(vs4)
let run_s[4] = i(vs5)
let run_t[0] = i(vt1)
let run_t[1] = i(vt2)
let run_t[2] = i(vt3)
let run_t[3] = i(vt4)
let run_t[4] = i(vt5)
let run_t[5] = i(vt6)
let run_zero = i(vzero)
let run_comp = -i(vcompi)
let run_ohm = -1 / i(vmon)
let run_supply = -i(vcc)

* the same at 1.5 V
alter vcc dc = 1.5
op
let mid_s = vector(5)
let mid_t = vector(6)
let mid_s[0] = i(vs1)
let mid_s[1] = i(vs2)
let mid_s[2] = i(vs3)
let mid_s[3] = i(vs4)
let mid_s[4] = i(vs5)
let mid_t[0] = i(vt1)
let mid_t[1] = i(vt2)
let mid_t[2] = i(vt3)
let mid_t[3] = i(vt4)
let mid_t[4] = i(vt5)
let mid_t[5] = i(vt6)
let mid_zero = i(vzero)
let mid_comp = -i(vcompi)
let back = op1.run_vdd

* the same at 27 C and the run's supply
alter vcc dc = $&back
option temp = 27
op
let ref_s = vector(5)
let ref_t = vector(6)
let ref_s[0] = i(vs1)
let ref_s[1] = i(vs2)
let ref_s[2] = i(vs3)
let ref_s[3] = i(vs4)
let ref_s[4] = i(vs5)
let ref_t[0] = i(vt1)
let ref_t[1] = i(vt2)
let ref_t[2] = i(vt3)
let ref_t[3] = i(vt4)
let ref_t[4] = i(vt5)
let ref_t[5] = i(vt6)
let ref_zero = i(vzero)
let ref_comp = -i(vcompi)
let ref_ohm = -1 / i(vmon)
let run_s = op1.run_s
let run_t = op1.run_t
let mid_s = op2.mid_s
let mid_t = op2.mid_t

* PTAT stage references: at 27 C, and their ratio against T over 300.15 K
let kelvin_ratio = op1.run_kelvin / 300.15
let run_mean = mean(run_s)
let index = 0
while index < 5
  let value = 1e6 * ref_s[index]
  echo "stage_ref_27c_ua = $&value"
  let value = 100 * (run_s[index] / ref_s[index] / kelvin_ratio - 1)
  echo "ptat_ratio_error_pct = $&value"
  let value = 100 * (run_s[index] / run_mean - 1)
  echo "stage_match_pct = $&value"
  let value = 100 * (run_s[index] / mid_s[index] - 1)
  echo "supply_change_pct = $&value"
  let index = index + 1
end

* zero-TC tap references and the zero-signal sink, as the voltage across rppd
let drift = op1.run_ohm / ref_ohm
let index = 0
while index < 6
  let value = 1e6 * run_t[index]
  echo "tap_ref_ua = $&value"
  let value = 100 * (run_t[index] / ref_t[index] * drift - 1)
  echo "ztc_drift_pct = $&value"
  let value = 100 * (run_t[index] / ref_t[index] - 1)
  echo "ztc_current_drift_pct = $&value"
  let value = 100 * (run_t[index] / mid_t[index] - 1)
  echo "supply_change_pct = $&value"
  let index = index + 1
end
let value = 1e6 * op1.run_zero
echo "zero_ua = $&value"
let value = 100 * (op1.run_zero / ref_zero * drift - 1)
echo "ztc_drift_pct = $&value"
let value = 100 * (op1.run_zero / op2.mid_zero - 1)
echo "supply_change_pct = $&value"

* COMP is near zero at 27 C, so its supply change is given in uA
let value = 1e6 * op1.run_comp
echo "comp_ua = $&value"
let value = 1e6 * ref_comp
echo "comp_27c_ua = $&value"
let value = 1e6 * (op1.run_comp - op2.mid_comp)
echo "comp_supply_change_ua = $&value"
let value = 1e6 * op1.run_supply
echo "supply_ua = $&value"
.endc
.end
