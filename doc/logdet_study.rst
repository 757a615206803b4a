Detector sizing study
=====================

The detector's limiting chain is five plain neutralised stages. Each stage is
an ``hbt_pair_cn_x1`` (npn13G2 pair with three junction units a side) with
550 ohm rppd loads and a PTAT tail of 450 uA at 27 C. Six rectifier taps of
60 uA (reference device of four units) sum into 5 kohm. The design meets the
intercept shift row with a predicted margin of at least 0.73 dB at every
corner, temperature and crossing, for 2.9 mA at the typical corner and 3.6 mA
at the fast corner and 85 C. It leaves little room for collector wiring:
between 0.75 fF less and 1.0 fF more than the 5 fF budgeted on every collector
keeps the 0.5 dB margin.

The study was made with three pieces of code, each with its own tests:

* ``pencillayout/logdet/sizing.py``, the stated small-signal model (a
  hybrid-pi for every device, the neutralising units, the next stage, its
  tap and the wiring on every collector), its noise budget and its budget
  lines. ``python3 -m pencillayout.logdet.sizing --table`` writes
  ``pencillayout/logdet/sizing_table.txt``, which the schematic and layout
  will use.
* ``pencillayout/logdet/successive.py``, the numpy model of successive
  detection, through which the sizing code predicts range, slope, intercept
  and the 6 GHz shift.
* ``pencillayout/logdet/netlist.py``, schematic-level ngspice decks of one
  loaded stage and of the whole chain. Ideal sources stand in for the tails,
  the base bias (1.10 V), the summing node and its zero-signal subtraction.

The device parameters come from ``pencillayout/logdet/npn13g2_table.csv``,
an ngspice characterisation of the kit's npn13G2 at 1.0 V across collector and
emitter, at tt, wcs and bcs and at -40, 27 and 85 C, written by
``python3 -m pencillayout.logdet.characterise``.

Every figure below says whether it is a prediction of the model or a
simulation. Predictions come from the sizing code at commit time, and
simulations from runs of ``netlist.py`` on 2026-12-20 (the tests in
``tests/test_sizing.py`` repeat the typical-corner runs in every CI run).

How far the model can be trusted
--------------------------------

The stage model matches ngspice AC runs of one stage, loaded by the next stage
and its tap, within 1% on gain and 2% on the -3 dB frequency, and within
0.05 dB on the droop at 6 GHz:

.. list-table:: One stage of the chosen design
   :header-rows: 1

   * - corner
     - gain at 1 GHz, model / ngspice
     - -3 dB, model / ngspice
     - droop at 6 GHz, model / ngspice
   * - tt, 27 C
     - 10.59 / 10.52 dB
     - 12.71 / 12.87 GHz
     - 0.10 / 0.07 dB
   * - slow, -40 C
     - 10.30 / 10.24 dB
     - 10.90 / 10.99 GHz
     - 0.26 / 0.26 dB
   * - fast, 85 C
     - 10.77 / 10.77 dB
     - 15.06 / 15.32 GHz
     - 0.04 / -0.01 dB

A copy of the stage deck that reads one collector against the differential
input is 6 dB off and fails that comparison (a test applies it as a patch).

The noise model reads 118.7 mV rms at the last tap against 128.5 mV in an
ngspice noise run of the chain (tt, 10 MHz to 20 GHz), and 11.0 against
12.5 mV at tap 3. The model takes r_b as the noise resistance of the base, and
the characterisation found ngspice's input noise density about 1 dB above
that.

The successive model leaves out two things that the chain transient shows:

* It lowers only the stage gain at 6 GHz and never rounds the limited
  waveforms. It predicts +0.39 dB of intercept shift at the typical corner
  where the transient gives -0.33 dB, and a 6 GHz slope 0.6% above the 1 GHz
  slope where the transient gives 8% below. The corner predictions below
  carry the typical corner's difference of -0.71 dB, which is an assumption
  for the other corners. The plan's schematic-level study found about
  -0.7 dB as well.
* It has ideal tanh stages and rectifiers, so it credits 52 dB of range at the
  typical corner where the schematic chain gives 46 dB. The chain compresses
  above -10 dBm. This cross-check fails by 6 dB and is listed in
  ``tests/misses``. Range figures below are therefore upper bounds.

The stage
---------

The stage gain sets the ripple, and neutralisation sets the droop at 6 GHz,
which drives the intercept shift at about 4.8 dB for every dB of droop. The
tail is PTAT (delta-VBE over rppd), so it follows temperature and falls with
the sheet resistance, and the load is rppd, so the gain holds to within
0.5 dB over temperature at any one corner. The junction units follow the HBT
corner, and the prediction takes each unit's base-collector capacitance from
the model card at its own bias (5.41 fF for three units at the typical
corner).

Three junction units a side is the only count that works. With the same stage
the model predicts shifts of +0.98 to +3.66 dB with two units and -4.99 to
-1.96 dB with four, both with the offset above. The load and tail then place
the shifts of the three-unit stage inside the window:

.. list-table:: Five plain stages, three units, 5 fF wiring (predictions)
   :header-rows: 1

   * - tail at 27 C
     - load
     - gain at 1 GHz
     - shift, least to greatest
     - margin
     - current, fast 85 C
   * - 400 uA
     - 600 ohm
     - 10.48 dB
     - -1.19 to +1.71 dB
     - 0.29 dB
     - 3.30 mA
   * - 450 uA
     - 500 ohm
     - 9.80 dB
     - -0.67 to +1.13 dB
     - 0.87 dB
     - 3.63 mA
   * - **450 uA**
     - **550 ohm**
     - **10.59 dB**
     - **-1.27 to +0.93 dB**
     - **0.73 dB**
     - **3.63 mA**
   * - 500 uA
     - 450 ohm
     - 9.60 dB
     - -0.63 to +0.81 dB
     - 1.19 dB
     - 3.96 mA

The 550 ohm stage was chosen over the 500 ohm one for its gain: at 9.8 dB
five stages cover 4 dB less of input, and the range row already relies on the
model's upper bound.

Plain against buffered stages
-----------------------------

Emitter followers between the collectors and the next stage take the next
stage's input off the collector, which raises the bandwidth and narrows the
spread of the shift over the corners. They cost current, and they move the
taps down by a VBE.

.. list-table:: Five stages at 450 uA and 550 ohm (predictions, except where marked)
   :header-rows: 1

   * - design
     - neutralising units, capacitance
     - follower tails
     - -3 dB at tt
     - shift, least to greatest
     - margin
     - current, tt 27 C / fast 85 C
     - wiring window with 0.5 dB margin
   * - plain
     - 3, 5.41 fF
     - none
     - 12.5 GHz
     - -1.27 to +0.93 dB
     - 0.73 dB
     - 2.93 / 3.63 mA
     - -0.75 to +1.0 fF
   * - buffered
     - 3, 5.41 fF
     - 50 uA
     - 16.1 GHz
     - -1.21 to -0.32 dB
     - 0.79 dB
     - 3.43 / 4.29 mA
     - -1.5 to +6.25 fF
   * - buffered
     - 3, 5.41 fF
     - 100 uA
     - 18.1 GHz
     - +0.14 to +1.12 dB
     - 0.88 dB
     - 3.93 / 4.94 mA
     -
   * - buffered
     - 4, 7.21 fF
     - 100 uA
     - 18.2 GHz
     - -0.17 to +0.47 dB
     - 1.53 dB
     - 3.93 / 4.94 mA
     -

The stage model with followers matches ngspice on the stage within 0.1 dB of
gain and 4% of bandwidth (simulation at the three corners of 400 uA, 600 ohm
stages with 100 uA followers). The buffered designs have the wider wiring window, but they are
not chosen:

* At 100 uA the followers take the current above the 3.5 mA that the plan
  allows at the typical corner, and to 4.94 mA at the fast corner against the
  5 mA row.
* With followers, the DC-coupled taps sit a VBE lower. In the schematic chain
  at the slow corner (1.35 V, -40 C) with 200 uA followers, the rectifier tail
  node came to -0.47 V, which only an ideal tail allows. Buffered taps need
  their own level shift or AC coupling, which the plain design does without.

Six stages of about 8.3 dB
--------------------------

Six stages are a reference point, because the specification fixes five. With
the same 450 uA tail, loads of 420 to 460 ohm give 8.3 to 9.1 dB a stage. The
model predicts shifts of -0.11 to +1.82 dB, a margin of 0.18 to 0.22 dB, and
3.46 mA at the typical corner. A sixth stage adds current and one more stage
of droop, and it does not buy shift margin, so the fixed stage count costs
nothing on this row.

Intercept shift of the chosen design
------------------------------------

The shift is fitted over 11 levels 4 dB apart centred on the typical 1 GHz
range, as the shift bench does. These are predictions, each with the
typical corner's transient offset of -0.71 dB:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt (1.5 V)
     - -0.51 dB
     - -0.32 dB
     - -0.10 dB
   * - slow (1.35 V)
     - +0.30 dB
     - +0.64 dB
     - +0.93 dB
   * - fast (1.65 V)
     - -0.82 dB
     - -0.73 dB
     - -0.54 dB
   * - fast HBTs and MOS, slow rppd and cap_cmim (1.5 V)
     - -1.27 dB
     -
     - -0.91 dB
   * - slow HBTs and MOS, fast rppd and cap_cmim (1.5 V)
     - +0.24 dB
     -
     - +0.63 dB

The least margin to the 2 dB row is 0.73 dB, at the crossing of fast HBTs
against slow passives and -40 C. A transient at that crossing did not
converge (ngspice stopped on a time step at a rectifier's reference device),
so the crossings rest on the model alone.

At the typical corner the transient gives a shift of -0.33 dB, a 6 GHz slope
0.92 times the 1 GHz slope, and a largest 6 GHz reading error of -4.5 dB
against the 1 GHz line (simulation).

Collector wiring
----------------

Each dB of droop moves the shift by about 4.8 dB, and every fF on a collector
adds droop. The model, with the offset, keeps the 0.5 dB margin for collector
wiring of 4.25 to 6.0 fF, and stays inside the 2 dB row from 0.75 to 6.75 fF.
The extracted ``hbt_pair_cn_x1`` alone adds about 5.7 fF to each collector
against its schematic (the ``cn_cap`` bench read 18.1 fF on collector A
against 12.4 fF at the typical corner), so the routing to the loads and to the
next stage has almost nothing left. The cell as now drawn adds 6.06 fF, not
5.7 fF, whether its dummy collectors are open or tied to the ring: the same
bench read 18.44 fF against 12.38 fF on the earlier cell and on the tied one,
and its present transient form reads 17.99 against 11.93 fF with the pair
unbiased (typical corner). That is already past the 6.0 fF end of the window. The neutralisation must be set again on
the extracted detector, as the plan requires, and the buffered stage is the
fallback if the routed collectors carry more than about 6 fF.

Range, noise and output span
----------------------------

.. list-table:: Chosen design
   :header-rows: 1

   * - figure
     - value
     - from
   * - range at 1 GHz, tt, without noise
     - 52 dB (model), 46 dB (ngspice)
     - prediction and simulation
   * - range at 1 GHz, tt, with the chain's noise
     - 50 dB
     - prediction
   * - range at the slow and fast corners, with noise
     - 50 and 52 dB
     - prediction
   * - input-referred noise floor
     - -58.5 dBm at tt, -59.7 dBm at slow, -57.5 dBm at fast
     - prediction
   * - noise at the last tap
     - 118.7 mV rms (model), 128.5 mV rms (ngspice), at tt
     - prediction and simulation
   * - slope at 1 GHz, before trim
     - 16.7 to 18.9 mV/dB over corners, temperatures and crossings (model), 16.8 mV/dB at tt (ngspice, against 17.7 in the model)
     - prediction and simulation
   * - slope at 6 GHz against 1 GHz
     - 0.92
     - simulation, tt
   * - supply current
     - 2.93 mA at tt and 27 C, 3.63 mA at fast and 85 C
     - prediction
   * - VOUT floor and top at slow, 1.35 V, -40 C
     - 0.085 V with noise, 1.124 V
     - prediction
   * - VOUT ceiling at 1.35 V
     - 1.15 V
     - budget (0.2 V for the summing mirror)

The last tap carries about 120 mV rms of noise with no input, above the
rectifier knee, so the last tap is partly on at zero input and the floor
rises. The range that this leaves is what the ``range_1ghz_noise`` row holds.

The top of the curve comes within 26 mV of the ceiling at the slow corner.
The schematic chain compresses at the top (0.98 V at +6 dBm at tt, against
1.12 V in the model), which helps the ceiling, but the tap currents must not
grow, so the slope is set by the trim and the output resistor, not by more tap
current.

Slope trim
----------

The untrimmed slope spans 16.7 to 18.9 mV/dB at 1 GHz (prediction), the
schematic chain reads 5% below the model at the typical corner, and the 6 GHz
slope is 0.92 times the 1 GHz slope (simulation). Reaching 20 mV/dB at both
frequencies therefore asks for an output resistance of 1.06 to about 1.37
times its 5 kohm, before mismatch. A 4-bit slope trim over that span has steps
of about 2%, which the 3% row allows only if the trim picks the nearer code.

Supply current
--------------

The supply current counts the five stage tails (PTAT), six rectifier tails of
60 uA (zero-TC), 200 uA for the references and 120 uA of fold standing
current. The reference current is a budget, not a design.

The summing node
----------------

The six taps put a standing current of 120 uA (their zero-signal share) on
the folded summing node, against 4 uA for 1 dB at VOUT (20 mV over 5 kohm),
so the fold is cancelled by a replica at the same VDS. The residual after a
27 C, 1.5 V trim is budgeted from the ``mos_mirror_p4`` characterisation:
with the output at the input's voltage its mean error moves by 0.07% between
corners, which on 120 uA is 0.08 uA, or 0.02 dB at VOUT. That figure stands
in for a fold bench over corners, temperatures and supplies, which the
detector schematic must still run.

Not done
--------

* The transient at the crossings did not converge, and the corner and
  crossing shifts are predictions with the typical corner's offset.
* No transient of the buffered designs or of six stages was run.
* The model's range is 6 dB above the schematic chain's, so the range figures
  are upper bounds.
* The references, the fold and the summing mirror are budgets. Ideal sources
  stood in for them in every simulation.
