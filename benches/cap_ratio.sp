* capacitor ratio of cap_bank_x2, cap_bank_x4 and cap_bank_x8

* The common bottom plates are driven, and each top plate is held at the
* same DC level through a sense source of its own, so that the current in
* that source gives the plate's capacitance to BOT alone.
X2 TA2 TB2 BOT SUB cap_bank_x2
X4 TA4 TB4 BOT SUB cap_bank_x4
X8 TA8 TB8 BOT SUB cap_bank_x8
VDD VDD 0 {vdd}
EMID MID 0 VDD 0 0.5
VSUB SUB 0 0
VBOT BOT MID 0 AC 1
VTA2 TA2 MID 0
VTB2 TB2 MID 0
VTA4 TA4 MID 0
VTB4 TB4 MID 0
VTA8 TA8 MID 0
VTB8 TB8 MID 0

.control
* drive the bottom plates
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
foreach size 2 4 8
  let ca = scale * imag(i(vta$size))
  let cb = scale * imag(i(vtb$size))
  let error = 100 * (ca / cb - 1)
  echo "ca_x{$size}_ff = $&ca"
  echo "cb_x{$size}_ff = $&cb"
  echo "error_x{$size}_pct = $&error"
end

* drive the A plates for the coupling between the two top plates
alter VBOT ac = 0
alter VTA2 ac = 1
alter VTA4 ac = 1
alter VTA8 ac = 1
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
foreach size 2 4 8
  let coupling = scale * imag(i(vtb$size))
  echo "cab_x{$size}_ff = $&coupling"
end
.endc
.end
