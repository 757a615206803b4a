Detector sizing study
=====================

The limiting chain is five plain neutralised stages. Each stage is an
``hbt_pair_cn_x1`` (npn13G2 pair with three junction units a side) with
550 ohm rppd loads and a PTAT tail of 450 uA at 27 C, fed through a 0.2 pF
cap_cmim coupling capacitor into a 16 kohm rppd base bias resistor. Six
rectifier taps of 60 uA (reference device of four units) sum into 5 kohm.

With the capacitance that the present layout puts on every node, this chain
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

Not done
--------

* The wiring, plate lead and abutment figures are estimates until the stage
  cell is extracted. The windows hold only for the bare design's transient
  differences, checked at two cases.
* No transient of a buffered or six-stage chain was run, and the buffered
  comparison of the old study was not repeated with the new capacitance.
* The 0.2 pF common-mode capacitor was tried only at the typical corner.
* The references, the fold and the summing mirror are budgets. Ideal sources
  stood in for them in every simulation, and no bench of the stage cell's
  droop row exists yet.
