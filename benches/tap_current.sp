* zero-signal and saturated current of logdet_tap

* 15 uA into IREF from the supply, SUM held on the supply, both inputs 0.12 V
* below it, where the stage collectors sit at rest
XTAP INA INB SUM VCC IREF 0 logdet_tap
VCC VCC 0 {vdd}
VSUM SUM 0 {vdd}
IREF VCC IREF 15u
VINA INA 0 {vdd-0.12}
VINB INB 0 {vdd-0.12}

* ngspice takes a node named GND as ground even where it is a subcircuit's
* port, so the tail is counted from what the sources deliver, less IREF
.control
op
let zero = -1e6 * i(vsum)
let tail = -1e6 * (i(vsum) + i(vcc) + i(vina) + i(vinb)) - 15
let share = 100 * zero / tail
let error = 100 * (tail / 60 - 1)
echo "zero_ua = $&zero"
echo "tail_ua = $&tail"
echo "tail_error_pct = $&error"
echo "share_pct = $&share"

* INA 0.2 V above the rest level and INB 0.2 V below it, then the reverse
let high = v(vcc) - 0.12 + 0.2
let low = v(vcc) - 0.12 - 0.2
alter VINA dc = $&high
alter VINB dc = $&low
op
let saturated = -1e6 * i(vsum)
echo "sat_a_ua = $&saturated"
let high = v(vcc) - 0.12 + 0.2
let low = v(vcc) - 0.12 - 0.2
alter VINA dc = $&low
alter VINB dc = $&high
op
let saturated = -1e6 * i(vsum)
let tail = -1e6 * (i(vsum) + i(vcc) + i(vina) + i(vinb)) - 15
let error = 100 * (tail / 60 - 1)
echo "sat_b_ua = $&saturated"
echo "sat_tail_ua = $&tail"
echo "sat_tail_error_pct = $&error"
.endc
.end
