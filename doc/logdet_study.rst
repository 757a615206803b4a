Detector sizing study
=====================

The limiting chain is five plain neutralised stages. Each stage is an
``hbt_pair_cn_x1`` (npn13G2 pair with three junction units a side) with
550 ohm rppd loads and a PTAT tail of 450 uA at 27 C, fed through a 0.2 pF
cap_cmim coupling capacitor into a 16 kohm rppd base bias resistor. Six
rectifier taps of 60 uA (reference device of four units) sum into 5 kohm.

The drawn stage, ``logdet_stage``, uses the stage pair ``hbt_pair_nx3``
instead, with one junction unit of three emitters a side, and its extracted
droop from 1 to 6 GHz is 1.2 to 2.2 dB against a window of -0.06 to +0.50 dB
("The stage cell as drawn", below).

With the capacitance that the layout puts on every node, this chain
does not meet the intercept shift row. The chain transients give shifts of
+4.7 to +9.2 dB against the 2 dB limit. The same chain with no layout
capacitance at all gives -2.1 to -0.2 dB, and it keeps 0.5 dB of margin
only while each collector carries 2.5 to 3.5 fF of layout capacitance and
the bases carry none. The extracted ``hbt_pair_cn_x1`` alone puts about
7.5 fF on each collector and 9.1 fF on each base in differential mode, so the
stage must be drawn again for far less, or the buffered stage taken.

The study was made with three pieces of code, each with its own tests:

* ``pencillayout/logdet/sizing.py``, the stated small-signal model (a
  hybrid-pi for every device, the neutralising units, the coupling network,
  the next stage, its tap and every layout capacitance by the node it sits
  on), its noise budget and its budget lines. ``python3 -m
  pencillayout.logdet.sizing --table`` writes
  ``pencillayout/logdet/sizing_table.txt``, which the schematic and layout
  will use.
* ``pencillayout/logdet/successive.py``, the numpy model of successive
  detection, through which the sizing code predicts range, slope, intercept
  and the 6 GHz shift. Each stage has its own gain in it.
* ``pencillayout/logdet/netlist.py``, schematic-level ngspice decks of one
  loaded stage cell and of the whole chain. Ideal sources stand in for the
  tails, the base bias (1.10 V), the summing node and its zero-signal
  subtraction. The coupling capacitors are cap_cmim, the bias resistors and
  loads are rppd, and every layout capacitance is a capacitor of its own.

The device parameters come from ``pencillayout/logdet/npn13g2_table.csv``,
written by ``python3 -m pencillayout.logdet.characterise``. Every figure
below says whether it is a prediction of the model or a simulation. The
predictions and the sizing table come from the sizing code as committed.
The simulations are runs of ``netlist.py`` made on 2026-12-21 through the
commands named with each table. The corners are those of the specification,
with the two crossings (fast HBTs and MOS against slow rppd and cap_cmim, and
the reverse) at 1.5 V, -40 C and 85 C.

Capacitance on each node
------------------------

Each part of the layout capacitance is a named field of
``sizing.Parasitics``, on the node where it sits. You set the extracted
values of a new stage with ``sizing.with_parasitics(design, name=value)``,
and the sizing table lists every part. The pair figures are the wiring
capacitors of ``hbt_pair_cn_x1`` as Magic extracts it (``signoff extract
signoff/primitives.toml hbt_pair_cn_x1`` on commit e65372f). A capacitor
that joins the two sides of the pair counts twice in differential mode.

.. list-table:: Layout capacitance of one side of a stage
   :header-rows: 1

   * - part
     - node
     - value
     - from
   * - pair, collector to SUB and E
     - collector
     - 2.98 fF
     - extraction
   * - pair, collector to collector
     - both collectors
     - 2.28 fF (4.56 fF in differential mode)
     - extraction
   * - pair, collector to the opposite base
     - across, beside the junction units
     - 0.71 fF
     - extraction
   * - pair, collector to its own base
     - across
     - 0.09 fF
     - extraction
   * - pair, base to SUB and E
     - base
     - 3.89 fF
     - extraction
   * - pair, base to base
     - both bases
     - 2.60 fF (5.19 fF in differential mode)
     - extraction
   * - loads, own capacitance
     - collector
     - 0.22 fF
     - the kit's rppd card, computed
   * - wiring of the loads, of the tap's input and of the next stage's input
     - collector
     - 0.5 fF each
     - estimate, about 6 um of 0.5 um Metal2
   * - coupling capacitor's top plate and its lead
     - collector
     - 0.40 fF
     - estimate of the lead alone
   * - coupling capacitor's bottom plate and its lead
     - base
     - 2.85 fF
     - Magic's Metal5 figures, below
   * - wiring from the capacitor to the base
     - base
     - 0.5 fF
     - estimate
   * - bias resistor, own capacitance
     - base
     - 1.54 fF
     - the kit's rppd card, computed

In differential mode the layout puts 9.44 fF on each inner collector and
12.43 fF on each base, besides the 1.54 fF of the bias resistor. The old
study carried only 5 fF on the collector and nothing on the base. The base
side matters as much as the collector side. At the typical corner each fF on
a base moves the shift by 0.30 dB and each fF on a collector by 0.26 dB
(model, bare design below).

Coupling capacitor and bias resistor
------------------------------------

The kit's cap_cmim card gives 1.5 fF/um2 and 40 aF/um of edge (1.65 and
1.35 fF/um2 at the wcs and bcs corners, the edge unchanged). Its model has no
substrate term. The bottom plate is Metal5, 0.6 um past the MIM on every side
(Mim.c), and Magic's extraction rules for the kit give Metal5 7.136 aF/um2
and 27.527 aF/um to the substrate. The TopMetal1 top plate lies over the
bottom plate, so only its lead reaches the substrate.

.. list-table:: Chosen coupling network
   :header-rows: 1

   * - item
     - value
   * - capacitor
     - 11.49 um square cap_cmim, 199.9 fF (219.7 fF at wcs, 180.1 fF at bcs)
   * - bottom plate to substrate
     - 2.55 fF (1.15 fF area, 1.40 fF edge) and 0.3 fF of lead, on the base
   * - top plate to substrate
     - 0.4 fF of lead, on the collector
   * - bias resistor
     - 16 kohm, rppd 0.5 um by 31.23 um
   * - worst coupling corner
     - 88.6 MHz, first stage from RFIN, crossing of slow HBTs against fast passives, 85 C (prediction)
   * - base current drop in the bias resistor
     - 15 mV at most (prediction)

The bias resistor is the least on a 1 kohm grid that keeps every coupling
corner at or below 90 MHz at every case, 10% under the 100 MHz limit. The
first stage sets it, because tap 0 loads its bases with 50 kohm to the tap's
common mode. The stage cells' own corners are 42 to 76 MHz (simulation,
``--droops``). A 0.1 pF capacitor needs 55 kohm, whose own capacitance then
lands on the base, and the model's greatest shift with it is 0.56 dB above
that with 0.2 pF. With 0.3 pF (13 kohm) the shifts stay within 0.06 dB of
those with 0.2 pF, for 50% more area. The bottom plate goes on the base.
Turned round it would put 2.85 fF on the collector, and the model gives 0.14
to 0.23 dB more shift.

How far the model can be trusted
--------------------------------

The model matches ngspice AC runs of the stage deck (the stage cell driven at
its coupling capacitors and loaded by a second stage cell and its tap) within
0.27 dB on gain, 0.12 dB on droop and 2% on the coupling corner at all 13
cases (``python3 -m pencillayout.logdet.sizing --droops``). The three
specification corners of the chosen design:

.. list-table:: One stage cell of the chosen design, model / ngspice
   :header-rows: 1

   * - corner
     - pair gain at 1 GHz
     - cell gain at 1 GHz
     - cell droop at 6 GHz
     - pair -3 dB
     - coupling corner
   * - tt, 27 C
     - 10.54 / 10.47 dB
     - 10.02 / 9.95 dB
     - 2.04 / 1.98 dB
     - 7.41 / 7.53 GHz
     - 50.9 / 51.7 MHz
   * - slow, -40 C
     - 10.26 / 10.20 dB
     - 9.78 / 9.72 dB
     - 2.70 / 2.63 dB
     - 6.53 / 6.62 GHz
     - 42.1 / 42.7 MHz
   * - fast, 85 C
     - 10.70 / 10.71 dB
     - 10.11 / 10.13 dB
     - 1.49 / 1.42 dB
     - 8.50 / 8.65 GHz
     - 60.5 / 61.4 MHz

A copy of the stage deck that reads one collector against the differential
input is 6 dB off and fails that comparison (a test applies it as a patch).

The successive model lowers only the stage gains at 6 GHz and never rounds
the limited waveforms. Its shift therefore differs from the chain
transient's, by -0.6 to -1.8 dB for the chosen design and by -1.2 to -1.5 dB
for the bare design. That difference is not the same at every corner, so no
single offset is carried any more. The window analyses below add to each
case its own difference, taken from the bare design's transients. The model
also credits 48 dB of range at the typical corner where the chain transient
gives 44 dB, because its ideal stages and rectifiers do not compress at the
top. That cross-check fails and is listed in ``tests/misses``, so range
figures of the model are upper bounds.

Plain stages compared
---------------------

All of the following carry the layout capacitance above, a 0.2 pF coupling
into 16 kohm, and shifts fitted over the chosen design's levels, with no
transient difference added (``python3 -m pencillayout.logdet.sizing
--compare``, which also gives the coupling and Nx variants quoted in this
study).

.. list-table:: Five plain stages with the present layout capacitance (predictions)
   :header-rows: 1

   * - tail at 27 C
     - load
     - units
     - cell gain at 1 GHz, tt
     - droop, least to greatest
     - shift, least to greatest
     - current, fast 85 C
   * - 400 uA
     - 600 ohm
     - 3
     - 9.89 dB
     - 1.62 to 3.39 dB
     - +7.04 to +11.59 dB
     - 4.01 mA
   * - 450 uA
     - 500 ohm
     - 3
     - 9.18 dB
     - 1.17 to 2.51 dB
     - +4.44 to +7.89 dB
     - 4.40 mA
   * - **450 uA**
     - **550 ohm**
     - **2**
     - **9.83 dB**
     - **1.47 to 2.79 dB**
     - **+5.84 to +9.76 dB**
     - **4.40 mA**
   * - **450 uA**
     - **550 ohm**
     - **3**
     - **10.02 dB**
     - **1.34 to 2.90 dB**
     - **+6.05 to +10.38 dB**
     - **4.40 mA**
   * - **450 uA**
     - **550 ohm**
     - **4**
     - **10.20 dB**
     - **1.16 to 3.11 dB**
     - **+5.49 to +11.29 dB**
     - **4.40 mA**
   * - 500 uA
     - 450 ohm
     - 3
     - 8.97 dB
     - 0.95 to 2.08 dB
     - +3.57 to +6.46 dB
     - 4.78 mA
   * - 500 uA
     - 500 ohm
     - 3
     - 9.90 dB
     - 1.09 to 2.44 dB
     - +5.00 to +8.83 dB
     - 4.78 mA

No tail, load or unit count brings the shift near the row while the present
layout capacitance stays. A lower load buys shift only with gain that the
range cannot spare, and more units spread the shift over the corners. The
450 uA, 550 ohm, three-unit stage stays the chosen one, because it has
the gain and the bare design below shows that it meets the row when the
layout is lean enough.

Intercept shift at every corner
-------------------------------

The shift levels are 11 levels 4 dB apart centred on the simulated typical
1 GHz range (44 dB, centred on -32 dBm, so -52 to -12 dBm), for both
designs. The chains ran at 1 and 6 GHz with at most 10 ps a step (100 steps
a period at 1 GHz) through ``python3 -m pencillayout.logdet.sizing
--transients --design plain`` and ``--design bare``. The bare design is the
chosen one with no layout capacitance at all. Its 1 GHz run at the fast
corner and 85 C stopped on a too small time step in tap 0 at the top level,
so the runner ran it again at 5 ps. At the fast corner and 27 C the 1 GHz
intercept moved by 0.012 dB between 10 ps and 5 ps.

.. list-table:: Simulated intercept shift and margin to the 2 dB row
   :header-rows: 1

   * - corner
     - chosen design, present layout
     - bare design
   * - tt, -40 C
     - +7.06 dB (-5.06)
     - -1.45 dB (0.55)
   * - tt, 27 C
     - +6.83 dB (-4.83)
     - -1.27 dB (0.73)
   * - tt, 85 C
     - +6.55 dB (-4.55)
     - -1.05 dB (0.95)
   * - slow, -40 C
     - +9.16 dB (-7.16)
     - -0.69 dB (1.31)
   * - slow, 27 C
     - +8.44 dB (-6.44)
     - -0.46 dB (1.54)
   * - slow, 85 C
     - +7.76 dB (-5.76)
     - -0.16 dB (1.84)
   * - fast, -40 C
     - +4.71 dB (-2.71)
     - -1.84 dB (0.16)
   * - fast, 27 C
     - +4.78 dB (-2.78)
     - -1.67 dB (0.33)
   * - fast, 85 C
     - +4.81 dB (-2.81)
     - -1.50 dB (0.50)
   * - fast HBTs and MOS, slow passives, -40 C
     - +7.33 dB (-5.33)
     - -2.12 dB (-0.12)
   * - fast HBTs and MOS, slow passives, 85 C
     - +7.24 dB (-5.24)
     - -1.75 dB (0.25)
   * - slow HBTs and MOS, fast passives, -40 C
     - +6.34 dB (-4.34)
     - -0.72 dB (1.28)
   * - slow HBTs and MOS, fast passives, 85 C
     - +5.38 dB (-3.38)
     - -0.28 dB (1.72)

The 6 GHz slope is 0.85 to 0.94 times the 1 GHz slope for the chosen design
and 0.90 to 0.95 for the bare one. Even the bare design misses the row at the
crossing of fast HBTs against slow passives and -40 C. It needs some
collector capacitance to lift its shifts towards the middle of the row, which
is what the window below gives.

Collector capacitance window
----------------------------

The bare design keeps 0.5 dB of margin at every case while each inner
collector carries 2.49 to 3.50 fF of layout capacitance in differential mode
and the bases carry none. This comes from the model swept over the collector
capacitance, with each case's own transient difference added
(``python3 -m pencillayout.logdet.sizing --windows --design bare``). Two
transients of the bare design with 3.0 fF on each collector checked it at the
two cases that bind. The crossing of fast HBTs at -40 C gave -1.19 dB against
-1.34 dB predicted, and the slow corner at 85 C gave +1.22 dB against
+1.25 dB.

Each fF on a base costs as much as 1.0 to 1.35 fF on a collector, so the
window holds the sum of the collector capacitance and about 1.2 times the base
capacitance. With the present layout that sum is about 24 fF, seven times the
top of the window. For the chosen design with its present base side, no
collector capacitance from none to 10 fF keeps the margin. The stage layout
must therefore take nearly all of the pair's wiring capacitance away (most
of it joins the two collectors and the two bases), and the plates, leads and
abutted wiring must come to about 3 fF a side in all. If it cannot, the
buffered stage is the fallback, and the plan's conditions for it stand.

Droop window for the stage row
------------------------------

The stage cell's own row is on the droop of its differential gain from 1 GHz
to 6 GHz, loaded by a second stage cell and a tap as in the stage deck. Its
window keeps the shift within 2 dB less 0.5 dB of margin at every case:

.. list-table:: Stage cell droop at 6 GHz
   :header-rows: 1

   * - row
     - least
     - greatest
   * - droop from 1 GHz to 6 GHz
     - -0.07 dB
     - +0.50 dB

It was derived from the bare design's transients and its stage deck AC runs
at all 13 cases, as follows. At each case the model's collector capacitance
was swept, so that the cell droop and the shift moved together, and the shift
carried that case's transient difference. The droops at which the shift
reached -1.5 dB and +1.5 dB were each moved by the case's ngspice droop less
the model's. The window is the part common to all cases. The per-case edges
lie from -0.15 to -0.07 dB and from +0.50 to +0.55 dB. Near the window the
shift moves by about 5 dB for each dB of droop.

The gain at 1 GHz needs no window for this row. At every case the shift moves
by -0.14 to +0.09 dB for each dB of gain at both frequencies (model). The gain
is bounded instead by the range and ripple rows.

Junction units as single devices
--------------------------------

An npn13G2 with Nx emitters has Nx times the base-collector capacitance of
one unit (cbco, cjc and cjep), but its collector-substrate capacitance cjcp
scales as Nx^0.8 (the kit's npn13G2 card). Three units drawn as one Nx = 3
device give the same neutralisation with 0.69 fF less on each collector
(2.78 against 3.47 fF at the typical corner). That moves the model's shifts
down by 0.2 to 0.3 dB, about as much as 0.7 fF of collector wiring, and the
one device should need less wiring than three. The step of neutralisation
stays one unit (1.86 fF at zero bias), so Nx = 2 and Nx = 4 give only the
counts that separate units give.

The tap's common-mode capacitor
-------------------------------

Each tap holds its reference base on the common mode of its inputs through
two 50 kohm resistors and a capacitor. At the typical corner the chosen
chain's transients gave:

.. list-table:: Common-mode capacitor of every tap, tt, 27 C
   :header-rows: 1

   * - capacitor
     - shift
     - VOUT against 1 pF, 1 GHz
     - VOUT against 1 pF, 6 GHz
   * - 1 pF
     - +6.83 dB
     -
     -
   * - 0.2 pF
     - +6.86 dB
     - +0.4 to +1.6 mV
     - 0 to +0.7 mV
   * - none
     - +7.25 dB
     - +6 to +22 mV
     - 0 to +11 mV

A capacitor is needed. Without it the 1 GHz curve rises by up to 1.1 dB at
the top, because tap 0 sees the single-ended input, and the shift moves by
0.41 dB. A 0.2 pF capacitor (about 134 um2 of cap_cmim against 670 um2 for
1 pF) stays within 0.03 dB of the 1 pF shift. It was tried only at the
typical corner, so the sizing table keeps 1 pF until a corner run backs the
smaller one.

Range, noise and output span
----------------------------

.. list-table:: Chosen design
   :header-rows: 1

   * - figure
     - value
     - from
   * - range at 1 GHz, tt, without noise
     - 48 dB (model), 44 dB (ngspice), 44 dB for the bare design (ngspice)
     - prediction and simulation
   * - range with the chain's noise, tt, slow and fast
     - 48, 48 and 50 dB
     - prediction
   * - input-referred noise floor
     - -59.8 dBm at tt, -61.0 dBm at slow, -58.9 dBm at fast
     - prediction
   * - noise at the last tap, tt
     - 73.2 mV rms (model), 82.3 mV rms (ngspice, 10 MHz to 20 GHz)
     - prediction and simulation
   * - slope at 1 GHz, before trim
     - 17.3 to 20.0 mV/dB over corners, temperatures and crossings
     - prediction
   * - VOUT floor and top at slow, 1.35 V, -40 C
     - 0.051 V with noise, 1.121 V
     - prediction
   * - VOUT ceiling at 1.35 V
     - 1.15 V
     - budget (0.2 V for the summing mirror)

The chain transient's 44 dB leaves 4 dB for noise, extraction, real tails and
mismatch over the 40 dB row, 2 dB less than the old study's 46 dB. The noise
model now takes in the noise current of each bias resistor and base current
through the impedance on its base, which the small coupling capacitor makes
large at the coupling corner. It reads 11% to 12% below an ngspice noise run
of the chain at taps 3 and 5.

Supply current
--------------

.. list-table:: Supply current by branch, fast corner, 85 C, 1.65 V (budget)
   :header-rows: 1

   * - branch
     - current
     - basis
   * - stage tails
     - 2.950 mA
     - five PTAT tails of 590 uA
   * - stage tail references
     - 0.369 mA
     - ratio-8 mirrors fed by an eighth of the tail, PTAT
   * - PTAT core
     - 0.148 mA
     - two branches at the stage reference current
   * - tap tails
     - 0.400 mA
     - six zero-TC tails of 60 uA at the fast rppd sheet (66.7 uA)
   * - tap tail references
     - 0.100 mA
     - 1:4 mirrors fed by 15 uA, zero-TC
   * - zero-TC core
     - 0.033 mA
     - two branches at 15 uA
   * - fold standing current
     - 0.133 mA
     - the taps' zero-signal share
   * - replica fold
     - 0.133 mA
     - the same, at the same VDS
   * - zero-signal subtraction
     - 0.133 mA
     - a mirrored copy of the share
   * - total
     - 4.400 mA
     - 3.484 mA at tt and 27 C

The total holds the 5 mA row with 0.6 mA to spare. The two bias cores are
estimates, since the bias cell is not drawn. The fold, its replica and the
subtraction are each counted at the standing current as the design review
counted them. A fold whose source must carry the whole tap sum (up to
0.4 mA at the fast sheet) in both the fold and its replica would add about
0.5 mA, which the detector schematic must settle.

Run times
---------

Times are wall-clock on this host with other jobs sharing its eight cores.
The cross-checks in ``tests/test_sizing.py`` run the typical corner's 1 and
6 GHz curves and the 1 GHz staircase two at once, in 224 s, and the three
study test files took 234 s in all (against about ten minutes before).

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - 1 GHz curve, 11 levels, 10 ps
     - 51 s alone
   * - 6 GHz curve, 11 levels, 3.3 ps
     - 171 s alone
   * - one case, both curves side by side
     - 160 to 250 s
   * - 26 curves, three at once
     - 1,274 s (chosen design) and 1,176 s (bare design)
   * - 1 GHz staircase, 39 levels
     - 181 to 196 s
   * - stage deck AC
     - under 1 s
   * - windows of one design (``--windows``)
     - about 5 minutes, no ngspice
   * - bias bench on the extracted bias cell
     - about 1 s a run
   * - bias startup bench on the extracted bias cell
     - about 1.5 s a run
   * - both bias benches at every corner and temperature, with 20 samples
     - 14 s with eight cores

The stage cell as drawn
-----------------------

``logdet_stage`` is the limiting stage drawn as a cell of primitives
(``pencillayout/logdet/stage.py``), with the sizes that it reads from the
sizing table of the design ``drawn`` (``sizing.DRAWN``, which the table now
carries). It holds the coupling capacitors (``cap_pair``, 0.2 pF, bottom
plates on the bases), a base bias resistor a side (``res_array`` of four
0.5 x 7.6 um strips in series, 16 kohm), the stage pair ``hbt_pair_nx`` with
one junction unit of three emitters a side and a replica of one side, the
loads (``res_array`` of two single 1 x 1.87 um strips, 550 ohm), and a tail
mirror of ratio 8 (``mos_mirror`` with a split gate, 8 um by 2 um fingers).
The replica's base sits at VB, its collector takes the reference current and
drives the gates, and its emitter feeds the reference drain through a
1 x 2.2 um rppd strip, which takes up the VT ln 4 that the replica at a
quarter of a side's current would otherwise leave between the reference
drain and the tail. The outputs stand straight above the inputs, so that
stages stack, each turned over against the one below, because the tail
column stands taller than the signal path.

.. list-table:: Ports of logdet_stage
   :header-rows: 1

   * - port
     - function
   * - INA, INB
     - inputs: the coupling capacitors' top plates, at the bottom edge
   * - OUTA, OUTB
     - the collectors, on Metal2 pads straight above INA and INB
   * - VB
     - base bias, into both bias resistors and the replica's base
   * - IREF
     - reference current, one eighth of the tail, into the replica's collector and the gates
   * - VCC
     - supply of the loads
   * - GND
     - the tail mirror's sources and every ring

The cell is 3,803 um2 and clean in DRC, LVS and extraction
(``signoff run signoff/logdet.toml``, commit b7a58a7). Its capacitance by
part, one side, in fF, from ``signoff extract signoff/logdet.toml
logdet_stage`` and ``signoff extract signoff/primitives.toml hbt_pair_nx3``
on that commit, with the tap's input from ``logdet_tap`` on the same commit:

.. list-table:: Layout capacitance of one side of the drawn stage
   :header-rows: 1

   * - part
     - node
     - drawn stage
     - old estimate
   * - pair, collector to ground and the tail node
     - collector
     - 1.64
     - 2.98
   * - pair and its routing, collector to collector
     - both collectors
     - 0.63
     - 2.28
   * - pair, collector to the opposite base (beside the units)
     - across
     - 0.51
     - 0.71
   * - loads, collector exit and route to the output pad
     - collector
     - 1.96
     - 1.0
   * - tap's input wiring
     - collector
     - 2.33
     - 0.5
   * - next stage's input: top plate, its lead and pad
     - collector
     - 1.93
     - 0.40
   * - pair, base to ground and the tail node
     - base
     - 1.59
     - 3.89
   * - pair, base to base
     - both bases
     - 0.00
     - 2.60
   * - bottom plate and its lead
     - base
     - 2.87
     - 2.85
   * - base routing: plate to base, bias resistor, VB line
     - base
     - 2.19
     - 0.5

The pair itself now carries far less than ``hbt_pair_cn_x1`` did, but the
rest of the cell and the tap carry more than the old estimates, and the
sizing model counts 9.1 fF on each collector in differential mode against a
window of 2.5 to 3.5 fF. Magic also gives the top plate 1.9 fF to substrate,
though the Metal5 plate shields most of it (guide to the primitives,
"Coupling capacitor pairs"); that figure is what the benches simulate.

Rows on the extracted cell, from ``signoff sim signoff/logdet.toml stage``
on commit b7a58a7 (the stage loaded by a second extracted stage and the
extracted taps):

.. list-table::
   :header-rows: 1

   * - corner
     - tail less 8 x IREF, -40 / 27 / 85 C
     - gain at 1 GHz
     - droop to 6 GHz
   * - tt
     - -0.03 / 0.03 / 0.01%
     - 10.20 / 10.12 / 10.01 dB
     - 1.63 / 1.67 / 1.72 dB
   * - slow
     - -0.12 / -0.09 / -0.25%
     - 9.89 / 9.83 / 9.72 dB
     - 2.14 / 2.19 / 2.25 dB
   * - fast
     - 0.22 / 0.25 / 0.26%
     - 10.58 / 10.46 / 10.32 dB
     - 1.21 / 1.25 / 1.29 dB

The tail and gain rows are met (the gain row by 0.02 dB at slow and 85 C),
and the droop row misses its window of -0.06 to +0.50 dB everywhere. The
model gives the drawn design a droop of 1.27 dB at tt and 27 C, against
1.67 dB on the extracted cells. Tests compare the bench's tail with the tail
device's own current on the schematic (within 0.04 points) and its gain and
droop with a transient (within 0.02 dB).

Attempts on the droop
~~~~~~~~~~~~~~~~~~~~~

Every figure below is the droop from 1 to 6 GHz at tt and 27 C, slow and
-40 C, and fast and 85 C, from runs of ``benches/stage.sp`` by ngspice through
the study's runner on extracted netlists, edited by hand where the attempt
says so. Where a row says "schematic tap", the study netlist's tap (ideal
50 kohm and 1 pF common-mode network) stood in for ``logdet_tap``.

.. list-table::
   :header-rows: 1

   * - attempt
     - droop, tt / slow / fast
     - result
   * - first drawing: 0.2 pF, top plates on the bases, 12.7 kohm, schematic tap
     - 0.97 / 1.37 / 0.66 dB
     - out; 0.09 dB for each fF added to any chain node
   * - the same with the first extracted tap (2.7 fF a side and its 50 kohm strips)
     - 1.62 / 2.09 / 1.24 dB
     - out; the tap's resistor strips and wiring cost 0.65 dB
   * - 0.1 pF into 34.5 kohm, shorter bias wiring, schematic tap
     - 1.07 / 1.49 / 0.75 dB
     - out; less plate, but less of the next stage's negative capacitance reaches back
   * - junction units of four and of five emitters (first drawing, schematic tap)
     - 0.69 / 1.16 / 0.37 and 0.41 / 1.01 / 0.04 dB
     - out; the spread over the corners grows with the units
   * - 0.4 pF with units of five, 0.9 pF with units of six (plates added by estimate)
     - 0.55 / 1.12 / 0.20 and 0.58 / 1.27 / 0.14 dB
     - out
   * - loads of 440 ohm with 25% more tail, units of four
     - 0.43 / 0.72 / 0.25 dB (0.81 at slow, 85 C)
     - out, and 0.75 mA more at the fast corner and 85 C
   * - the second tap (2.33 fF a side)
     - 1.59 / 2.06 / 1.21 dB
     - out
   * - the table's design as drawn now: bottom plates on the bases, 16 kohm
     - 1.67 / 2.14 / 1.29 dB
     - out; the committed cell
   * - RC emitter degeneration (50 ohm, 0.2 to 0.3 pF, loads raised for the gain)
     - 1.22 to 1.75 dB at tt
     - worse
   * - emitter followers of 50 uA (PTAT) between the collectors and the next stage, units of five, taps on the collectors
     - 0.19 / 0.41 / 0.10 dB; -0.04 to +0.50 dB over all 13 cases
     - inside the window with ideal sinks and no wiring on the follower outputs

The followers were kit npn13G2 devices with ideal PTAT sinks and no layout
of their own. Each fF on a follower output adds 0.05 dB at tt and 0.10 dB at
slow and 85 C, so 2 fF (less than a sink's drain and a short wire) already
takes slow and 85 C to 0.69 dB. Ten followers of 50 uA also add 0.66 mA at
the fast corner and 85 C to the 4.40 mA of the supply budget above, past the
5 mA row, unless other branches shrink. The buffered stage is therefore not
chosen on these runs, and no stage holds the droop row yet.

Chain of extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/chain_shift.sp`` chains five extracted ``logdet_stage`` and six
extracted ``logdet_tap`` cells, with the summing node, its zero-signal
subtraction and the stand-in bias in the bench, and ``benches/chain_range.sp``
sweeps the 1 GHz range. They run outside CI from ``signoff/chain_study.toml``
(for example ``signoff sim signoff/chain_study.toml chain_shift --corner tt
--at temp=27``), over 11 levels 4 dB apart from -51 to -11 dBm, centred on the
typical 1 GHz range of the chain (46 dB, -54 to -8 dBm, at tt and 27 C). One
shift run takes 20 to 30 minutes on this host.

.. list-table:: Intercept shift of the chain of extracted cells (limit -2 to 2 dB)
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - +7.16 dB
     - +6.87 dB (+7.10 dB)
     - +6.68 dB
   * - slow
     - +9.30 dB (+9.55 dB)
     - +8.77 dB
     - +8.31 dB
   * - fast
     - +4.95 dB
     - +4.76 dB
     - +4.81 dB (+5.00 dB)
   * - fast HBTs and MOS against slow rppd and cap_cmim, 1.5 V
     - +6.84 dB
     -
     - +6.63 dB
   * - slow HBTs and MOS against fast rppd and cap_cmim, 1.5 V
     - +6.70 dB
     -
     - +5.86 dB

The plain figures are for the stage of commit 1444416 (top plates on the
bases, 12.7 kohm) with the first tap (commit 308564f); ``doc/chain_runs.csv``
names the commit and command of each run (written by ``python3 -m
pencillayout.measure.chain_runs table``). The figures in brackets are for the
stage and tap as committed now, from ``signoff sim signoff/chain_study.toml
chain_shift`` on commit 78eb192. The same bench on the schematic cells
(``--schematic``, tt and 27 C) gives +0.36 dB and a slope ratio of 0.98, so
the extraction alone moves the shift by 6.5 dB. Every case misses
the row, by 2.8 to 7.6 dB (least margin -7.55 dB at slow and -40 C), as the droop of 1.2 to 2.2 dB a stage predicts. The
6 GHz slope is 1.00 to 1.07 times the 1 GHz slope, and the largest 6 GHz
reading error against the 1 GHz line is -4.7 to -9.3 dB.


The bias cell
-------------

``logdet_bias`` makes every reference current of the detector from one PTAT
core and one VBE loop. The core is an ``hbt_pair_cc_r8`` (QC1 of one unit and
QC8 of eight) with an rppd resistor of two 1 um by 7.45 um strips in series
under QC8, and sg13_lv_pmos mirrors of 3 um gates. The diode on QC8's side
(PG) sets the PTAT line, and the core branch of 14 uA at 27 C is VT ln 8 over
the resistor. QC1's collector (NG) is the loop's sense node. It drives a
follower whose source sits on the zero-TC diode (ZN), and the follower's drain
current is mirrored by the PD line into X, which holds the bases of QC1 and
QC8 and the top of R1 (eight 0.5 um by 16.8 um strips). The loop settles
where QC1 carries the core current, so X is the VBE of QC1 and the PD line
carries VBE over R1, 10.6 uA at 27 C.

Each tap reference is the sum of a PTAT part from the PG line (a 1 um by
5 um pair of fingers, 4.7 uA) and a VBE part from the PD line. The zero-TC
diode ZN carries the same sum, and ZERO and the sink half of COMP are copies
of ZN under cascodes whose gates sit on NG. The cascodes hold the copies'
drains at the diode's voltage: ZN runs near the threshold, and without them
ZERO came out 13% to 16% high at 1.3 V of drain. COMP is a PTAT source of two core
units less a zero-TC sink of the same size at 27 C. A start-up device (one
side of an ``hbt_pair_cc_x1``, base and collector on PG, emitter on X) conducts
only while the core is off. Running, the core holds PG within 0.3 V of X,
where the device carries under a nanoampere. Two
cap_cmim of 0.2 pF from NG to X, bottom plates on NG, keep the loop steady.

The R1 to core resistor ratio is set for the zero-TC figure, the tap
reference times an rppd resistance, not for a flat current. The slope is the
tap current times the rppd output resistor, so a flat product gives a flat
slope, and the current itself then falls by about 1% from 27 C to 85 C
(0.152 uA of 15.34 uA at the typical corner, in the hand checks below).

The supply must stay above about 1.25 V. At the slow corner and -40 C the
stage and tap references of the extracted cell hold within 1% of their
1.35 V values down to 1.25 V, and at 1.2 V the stage references are 8.8%
low (one ngspice run of the ``bias`` bench's loads, stepped down in 50 mV).

The cell is 104.32 um by 115.38 um (12,036 um2), of which the compensation
capacitors take the bottom 18 um.

Ports
~~~~~

Currents at the typical corner and 27 C on the extracted cell, with each port
held where the ``bias`` bench holds it (``signoff sim signoff/logdet.toml bias
bias_startup``: the ``bias`` rows on a32fc43 and 3f46718, the start-up rows on
the start-up bench whose ZERO and COMP follow the ramp).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - current at 27 C
     - kind
     - held at
   * - S1 to S5
     - out of the cell
     - 56.10 uA each
     - PTAT, a quarter of which is the core branch
     - a 16 um by 2 um diode, as the stage's tail mirror reference
   * - T1 to T6
     - out of the cell
     - 15.34 uA each
     - zero-TC against rppd
     - a 2 um by 5 um diode, as the tap's tail mirror reference
   * - ZERO
     - into the cell
     - 123.3 uA
     - zero-TC, eight times ZN
     - 0.2 V below VCC
   * - COMP
     - out of the cell
     - -0.16 uA (-6.2 uA at -40 C, +5.2 uA at 85 C)
     - PTAT source less zero-TC sink, each about 28 uA
     - 0.8 V
   * - VCC
     - into the cell
     - 454 uA, the references included
     - supply
     -
   * - GND
     -
     -
     - ground, substrate and the outer ring
     -

Rows
~~~~

The rows hold on the extracted cell at every corner and temperature. Each
cell gives -40, 27 and 85 C. Where a figure is printed once for each
reference, the range over the references is given.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ``bias_ptat`` (27 C)
     - 49.5 to 63.6 uA
     - 56.10
     - 50.67
     - 62.45
   * - ``bias_ptat_ratio``
     - -1 to 1%
     - -0.06 / 0 / -0.11
     - -0.11 / 0 / -0.14
     - -0.01 / 0 / -0.13
   * - ``bias_ztc_drift``
     - -1 to 1%
     - -0.14 to 0.00 / 0 / -0.15 to 0.02
     - -0.23 to -0.05 / 0 / -0.06 to 0.12
     - -0.04 to 0.06 / 0 / -0.24 to -0.09
   * - ``bias_supply``
     - -1 to 1%
     - 0 / 0 / 0
     - -0.72 to 0.25 / -0.65 to 0.11 / -0.64 to 0.01
     - -0.20 to 0.43 / -0.12 to 0.37 / -0.06 to 0.34
   * - ``bias_comp_supply``
     - -1 to 1 uA
     - 0 / 0 / 0
     - -0.27 / -0.27 / -0.29
     - 0.22 / 0.22 / 0.22
   * - ``bias_comp_27c`` (27 C)
     - -1.5 to 1.5 uA
     - -0.16
     - 0.18
     - -0.81
   * - ``bias_startup_time``
     - at most 5 us
     - 1.13 to 1.29 / 0.50 to 0.67 / 0.40 to 0.51
     - 2.04 to 2.21 / 0.91 to 1.10 / 0.71 to 0.83
     - 0.59 to 0.73 / 0.26 to 0.43 / 0.23 to 0.34
   * - ``bias_startup_branch``
     - at most 1%
     - under 0.00002% at every point
     - 0.0002% at 85 C
     - 0.0005% at 85 C

``bias_stage_match`` takes 20 samples at the typical corner and 27 C: the
five stage references lay within -0.26% and +0.28% of their mean, against
1%. 200 samples with seed 4242 (``signoff sim signoff/logdet.toml bias
--corner tt --samples 200 --seed 4242``) all converged and gave -0.38% to
+0.52%. The same 200 samples show what the match does not. The stage
reference at 27 C ran from 45.4 to 63.5 uA (sigma 2.98 uA, 5.3%), because the
kit gives each npn13G2 a large area mismatch and the core's VT ln 8 follows it.
Every stage tail follows its reference, so the stage gain moves with it, and
the trims must take this up. The tap references ran from 14.2 to 16.2 uA
(sigma 0.31 uA) and COMP at 27 C from -3.4 to +2.6 uA (sigma 1.0 uA).

Start-up
~~~~~~~~

``benches/bias_startup.sp`` holds X, PG, NG, PD and ZN at zero with ``.ic``,
ramps VCC in 1 us with the time step capped at 100 ns, and runs to 10 us.
ZERO and COMP follow the ramp. It
prints, for each stage and tap reference, the time after the ramp at which
that reference last stood 10% or more from its value at 10 us. A reference
that ends under 1 uA counts as never started (9 us). The start-up device's
current can't be probed in the extracted netlist, so a copy of it in the
bench is driven with the voltage from PG to X. With gear integration and a
relative tolerance of 1e-4 every run of the cell, and of its schematic
without the start-up pair, finished.
At the trapezoidal default one run of the schematic at tt and -40 C stopped
on a time step too small in the start-up device.

The fault ``startup_removed`` leaves the start-up pair out of the layout and
its devices out of the schematic. On the schematic no reference then
settled within the run at any of the nine points. The core stayed off,
except at the fast corner and 85 C, where it began to turn on near the end. ``signoff run
signoff/logdet.toml --only faults`` reported the fault caught on the
extracted cell, with 9 us at every corner and temperature.

The loop rang without the compensation capacitors. With a 50 mV step on VCC
the extracted cell oscillated at about 25 MHz, steadily at the slow corner
and -40 C and growing at the fast corner and 85 C, and at tt and 27 C the
start-up run never settled. With the two capacitors the largest excursion of
X in successive 50 ns windows after the step fell from 4.1 mV to 0.04 mV at
the slow corner and -40 C, and more quickly at tt and at the fast corner. At
the schematic, 0.5 pF from NG to X still settled with 0.5 pF more on X, and
0.2 pF did not.

Crossings
~~~~~~~~~

``signoff/bias_study.toml`` adds four corners outside CI: fast and hot at
1.35 V (``fast_low``), slow and cold at 1.65 V (``slow_high``), and fast HBTs
and MOS against slow rppd and cap_cmim and the reverse at 1.5 V
(``fast_hbt``, ``slow_hbt``). ``signoff sim signoff/bias_study.toml
bias_startup bias --corner slow,fast_low,slow_high,fast_hbt,slow_hbt --at
temp=-40,85`` on a32fc43 gave a start-up time of 0.33 to 2.21 us (the
longest at the slow corner and -40 C, with the start-up bench as committed)
and a start-up branch under 0.0003% everywhere. The bias rows would hold at the crossings too: the PTAT ratio
error lay within -0.18% and +0.03%, the zero-TC drift within -0.42% and
+0.28%, the supply change within -0.72% and +0.52%, COMP's supply change
within -0.33 and +0.20 uA, and COMP at 27 C within -1.32 and +0.64 uA (the
least margin, at ``fast_low``).

Hand checks
~~~~~~~~~~~

``tests/test_bias_hand.py`` extracts the cell and checks two figures by hand
at the typical corner. The core branch, a quarter of a stage reference, was
14.02 uA against 13.89 uA from VT ln 8 over the extracted core resistor
(3,968 ohm), with the model's forward ideality of 1.018 and the single unit's
emitter resistance taken in. Bare VT ln 8 over the resistor is 13.55 uA. From
27 C to 85 C the tap reference fell by 0.152 uA, against 0.104 uA from the
sum of its parts: the PTAT part, 0.338 of the core branch, rose by 0.908 uA,
and the VBE part, V(X) over the extracted R1, fell by 1.013 uA.

Supply current by branch
~~~~~~~~~~~~~~~~~~~~~~~~

The detector's supply current at the fast corner, 85 C and 1.65 V, with the
bias cell and the stage and tap tails from their extracted cells, and the
summing node's branches still from the sizing budget.

.. list-table::
   :header-rows: 1

   * - branch
     - current
     - basis
   * - stage tails
     - 2.985 mA
     - eight times a 74.4 uA stage reference, 0.23% high (``stage_tail`` at fast and 85 C)
   * - stage references
     - 0.372 mA
     - five outputs of the bias cell
   * - tap tails
     - 0.411 mA
     - four times a 16.9 uA tap reference, 1.5% high (``tap_tail`` at fast and 85 C)
   * - tap references
     - 0.101 mA
     - six outputs of the bias cell
   * - bias cell's own branches
     - 0.101 mA
     - core, VBE loop, ZN and COMP's PTAT half: the cell's 574.7 uA less its stage and tap references
   * - fold standing current
     - 0.133 mA
     - sizing budget
   * - replica fold
     - 0.133 mA
     - sizing budget; ZERO (134.7 uA) sinks from it and has no branch of its own
   * - total
     - 4.24 mA
     - 3.31 mA at tt, 27 C and 1.5 V by the same count

The total holds the 5 mA row with 0.76 mA to spare, 0.16 mA more than the
sizing budget's, because the drawn core and loop take 0.10 mA where the budget
allowed 0.18 mA and ZERO sinks from the replica fold. The fold is still an
estimate.

Choices that were tried
~~~~~~~~~~~~~~~~~~~~~~~

At the schematic, before the layout:

* Tap references mirrored once more, through a zero-TC PMOS diode fed from
  ZN, moved by -3.7% and +2.9% between the corner's supply and 1.5 V, against
  -0.1% to -0.4% when each reference sums its two parts straight from the PG
  and PD lines. The summed references also save two 15 uA branches.
* PMOS mirrors of 1 um gates let the stage references move by -1.6% and
  +1.1% with the supply, 2 um gates by -0.9% and +0.6%, 3 um gates by -0.7%
  and +0.4%, and 4 um gates by -0.6% and +0.3%. 3 um was kept for the area.
* The follower with its source on ground left QC1's collector 0.3 to 0.4 V
  below its base. On ZN it sits 0.05 to 0.15 V above it at the three corners.

Not done
--------

* The windows hold only for the bare design's transient differences, checked
  at two cases.
* No transient of a buffered or six-stage chain was run, and the buffered
  comparison of the old study was not repeated with the new capacitance.
* The 0.2 pF common-mode capacitor was tried only at the typical corner.
* The fold and the summing mirror are budgets. Ideal sources stood in for
  them and for the references in every chain simulation; the bias cell was
  not run with the chain.
* The buffered stage was tried only with ideal sinks and no follower layout,
  and its noise and chain transient were not run.
