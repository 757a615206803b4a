* capacitance of cap_pair_100f, cap_pair_200f and cap_pair_300f

* Every plate is held at half the supply through a sense source of its own,
* and SUB at ground, so that the current in a plate's source gives the
* capacitance between that plate and the one driven alone.
X100 TA100 BA100 TB100 BB100 SUB cap_pair_100f
X200 TA200 BA200 TB200 BB200 SUB cap_pair_200f
X300 TA300 BA300 TB300 BB300 SUB cap_pair_300f
VDD VDD 0 {vdd}
EMID MID 0 VDD 0 0.5
VSUB SUB 0 0
VTA100 TA100 MID 0
VBA100 BA100 MID 0
VTB100 TB100 MID 0
VBB100 BB100 MID 0
VTA200 TA200 MID 0
VBA200 BA200 MID 0
VTB200 TB200 MID 0
VBB200 BB200 MID 0
VTA300 TA300 MID 0
VBA300 BA300 MID 0
VTB300 TB300 MID 0
VBB300 BB300 MID 0

.control
* drive the bottom plate of A
foreach size 100 200 300
  alter VBA$size ac = 1
end
ac lin 1 1g 1g
let scale = 1e15 / (2 * pi * 1e9)
foreach size 100 200 300
  let ca{$size} = scale * imag(i(vta$size))
end
set driven_a = $curplot

* drive the bottom plate of B
foreach size 100 200 300
  alter VBA$size ac = 0
  alter VBB$size ac = 1
end
ac lin 1 1g 1g
let scale = 1e15 / (2 * pi * 1e9)
foreach size 100 200 300
  let cb = scale * imag(i(vtb$size))
  let ca = {$driven_a}.ca{$size}
  let difference = ca - cb
  echo "ca_{$size}f_ff = $&ca"
  echo "cb_{$size}f_ff = $&cb"
  echo "diff_{$size}f_ff = $&difference"
end

* drive both plates of A, for their coupling to the plates of B
foreach size 100 200 300
  alter VBB$size ac = 0
  alter VTA$size ac = 1
  alter VBA$size ac = 1
end
ac lin 1 1g 1g
let scale = 1e15 / (2 * pi * 1e9)
foreach size 100 200 300
  let cross = scale * imag(i(vtb$size) + i(vbb$size))
  echo "cross_{$size}f_ff = $&cross"
end

* drive the substrate
foreach size 100 200 300
  alter VTA$size ac = 0
  alter VBA$size ac = 0
end
alter VSUB ac = 1
ac lin 1 1g 1g
let scale = 1e15 / (2 * pi * 1e9)
foreach size 100 200 300
  foreach plate ta ba tb bb
    let plate_sub = scale * imag(i(v{$plate}{$size}))
    echo "{$plate}_sub_{$size}f_ff = $&plate_sub"
  end
end
.endc
.end
