* logdet_bias start-up from a held zero-current state

XB S1 S2 S3 S4 S5 T1 T2 T3 T4 T5 T6 ZERO COMP VCC 0 logdet_bias
VCC VCC 0 PWL(0 0 1u {vdd})

* loads as in the reference bench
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

* ZERO and COMP follow the ramp, so that neither stands below ground or
* above the supply while it rises
BZERO ZERO 0 V = max(v(vcc) - 0.2, 0)
VCOMP COMP 0 PWL(0 0 1u 0.8)

* The start-up device's own current can't be probed on an extracted
* netlist, so a copy of it in the bench is driven with the voltage from PG
* to X and its current read
BCOPY COPY 0 V = v(xb.pg) - v(xb.x)
VCOPY COPY CB 0
XQCOPY CB CB 0 0 npn13G2 Nx=1

* the core and its loop held at zero current
.ic v(xb.x)=0 v(xb.pg)=0 v(xb.ng)=0 v(xb.pd)=0 v(xb.zn)=0

* Runs stopped on a time step too small in the VBIC start-up device: one at
* tt and -40 C with trapezoidal integration, and one at the slow corner and
* -40 C with gear once the loop's capacitors were in. Gear with a relative
* tolerance of 1e-4 finished every run.
.option method=gear reltol=1e-4

.control
* a 1 us ramp from the held state, time step at most 100 ns
tran 10n 10u 0 100n
let last = length(time) - 1
let ramp_end = 1e-6
let span = time[last] - ramp_end

* Each reference settles at the last time it lies 10% or more from its
* value at the end of the run. One that ends under 1 uA never started and
* counts as settling at the end of the run.
foreach source vs1 vs2 vs3 vs4 vs5 vt1 vt2 vt3 vt4 vt5 vt6
  let current = i($source)
  let final = current[last]
  let late = span
  if abs(final) ge 1e-6
    let error = abs(current / final - 1)
    let late = vecmax((error ge 0.1) * time) - ramp_end
  end
  if late lt 0
    let late = 0
  end
  let late = 1e6 * late
  echo "settle_us = $&late"
end

* The core carries a quarter of a stage reference. The start-up device's
* current is taken at the end of the run, in either direction.
let stage = (i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5)) / 5
let core = stage[last] / 4
let copy = i(vcopy)
let share = 100 * abs(copy[last]) / core
echo "branch_pct = $&share"
let core_ua = 1e6 * core
echo "core_ua = $&core_ua"
.endc
.end
