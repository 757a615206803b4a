Design review
=============

The design review of the plan found eight faults in the architecture plan
before any design work started. Every one of them changed the plan, and some
changed the locked specification, but no limit was eased. The table gives each
finding with its failing case and key numbers, its severity, the fix, and the
test or run that covers it. The sizing model, the successive-detection model
and the conformance fit exist with their tests, and the covers that they carry
have run in every CI run since. The stage, tap and bias cells and the bias cell's startup bench are built;
the top cell and the trims are not, so the other covers are planned. The last column names
the row of the pending list that tracks the work still to do, or says that
nothing is left. If you take up one of those steps, the cover column gives the
test you must add with it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 14

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - tracked by
   * - DR-1
     - high
     - The budget read one collector against the differential input, so a stage of 0.4 mA and 1.2 kohm was taken as 9.7 dB with 5.4 GHz of bandwidth. Its real gain is 16.1 dB with the -3 dB point at 4.9 GHz. Taps would sit 16 dB apart, the slope would come out 40% low and VOUT would need a span of 1.6 V.
     - Stage gain is the differential output over the differential input, with the stage loaded by the next stage and its tap. The budget rows were redone, and 600 ohm loads give about 10 dB, -3 dB near 12.5 GHz and 0.7 to 0.9 dB of droop at 6 GHz.
     - Run in CI. ``tests/test_sizing.py`` compares the model's differential stage gain and bandwidth with an ngspice AC run of one stage within 10%, and applies a test patch that probes one collector, which must fail that comparison.
     - nothing left
   * - DR-2
     - high
     - With 16 dB stages the chain has 77 dB of gain and a noise figure near 17 dB, so stages 4 and 5 limit on their own noise and their taps are at full scale with no input. Even with 10 dB stages about one tap is on at zero input, which puts the input-referred floor near -58 dBm.
     - The sizing code budgets the noise at every tap, keeps it below about a third of the rectifier knee at the last tap, and states the input-referred floor.
     - Run in CI: ``tests/test_sizing.py`` compares the model's noise at one tap with an ngspice noise run. Planned: the conformance bench prints ``vout_floor_v`` with the chain's noise injected (``range_1ghz_noise``).
     - ``unbuilt:cell:logdet``
   * - DR-3
     - high
     - The VOUT budget of 1.0 V above a 0.15 V floor left out the standing currents that the plan itself puts on the summing node. These are a pure PTAT intercept compensation (174 mV at 27 C and 207 mV at 85 C), the zero-signal share of the rectifiers and the noise pedestal. At the slow corner and 1.35 V the top of the curve reached 1.24 V to 1.36 V against a ceiling near 1.15 V, and the range fell to about 35 dB.
     - The compensation current is PTAT less zero-TC, equal at 27 C, so it adds nothing to VOUT at 27 C. A mirrored copy subtracts the zero-signal share of the rectifiers. The sizing code carries floor, top and ceiling at 1.35 V.
     - The sizing model carries floor, top and ceiling at 1.35 V (in CI with the model's tests). Planned: ``range_1ghz`` at the slow corner, ``vout_floor_v`` and ``vout_top_v`` from the conformance bench, and the fast and hot crossing at 1.35 V.
     - ``logdet:spec:range_1ghz``, ``unbuilt:study:crossings``
   * - DR-4
     - high
     - The PTAT core was the only reference. After a trim at 27 C, a PTAT tap current moves the slope by -22% at -40 C and by 19% at 85 C, and a VBE/R current moves it by about 7% each way. The row allows 3%.
     - A zero-TC current sets the rectifier tails. It is VBE/R1 plus delta-VBE/R2, with both resistors in rppd and R1 near 5.2 R2.
     - Run in CI: the bias cell's own row ``bias_ztc_drift`` holds each tap reference times an rppd resistance within 1% of its 27 C value at every corner, on the extracted cell (-0.24% to +0.12%). Planned: an own row at the schematic stage that holds the slope at -40 C and 85 C within 2% of its 27 C value, and ``slope_after_trim`` at every corner.
     - ``unbuilt:cell:logdet``, ``unbuilt:trim:slope_and_intercept``
   * - DR-5
     - high
     - The intercept trim switched the resistor that sets the PTAT compensation, so every dB of trim at 27 C left about 0.22 dB of drift at -40 C and 0.19 dB at 85 C. A sample with 10% more core current (the kit gives each npn13G2 an area sigma of 10%) needs about 3.7 dB of trim and drifts by -1.02 dB at -40 C. The fast corner reaches -1.46 dB before mismatch, against a 1 dB row.
     - The intercept trim switches a separate zero-TC offset current, and the PTAT compensation stays fixed. Its coefficient is set against the simulated drift of the whole detector.
     - Planned. A check that one intercept trim step moves the drift at 85 C by less than 0.05 dB, ``intercept_drift`` at the fast corner, and the 40-sample mismatch row.
     - ``unbuilt:trim:slope_and_intercept``, ``unbuilt:trim:mismatch_40``
   * - DR-6
     - high
     - Every bench started from ``.op``, which lands on the working point even without a start-up branch. A bare core held at zero current at the slow corner and -40 C stayed off for about 53 us, so a dead start-up branch would have passed every bench.
     - A startup bench holds the core at zero current with ``.ic``, ramps VCC and caps the time step. Two locked rows were added (``startup_time`` at most 5 us and ``startup_branch`` at most 1%), with a planted fault that leaves out the start-up branch.
     - Run in CI: the bias cell's startup bench at every corner and temperature, with the locked limits as the cell's own rows ``bias_startup_time`` (0.23 to 2.21 us) and ``bias_startup_branch`` (under 0.001%), and the ``startup_removed`` fault, which fails ``bias_startup_time``. Planned: ``startup_time`` and ``startup_branch`` on the top cell.
     - ``logdet:spec:startup_time``, ``logdet:spec:startup_branch``, ``unbuilt:cell:logdet``
   * - DR-7
     - medium
     - The range was defined by a minimax line, which tilts to take in a compressed point at each end. On the three-stage 9.7 dB numpy model curve a minimax line credits 38 dB (the review gave 40 dB, and the project's fit finds 38) where the least-squares line, which gives the reported slope, allows 36 dB. Its slope was 3.6% to 5.4% off.
     - The range is the widest run whose points all lie within +-1 dB of the least-squares line fitted over its central 40 dB.
     - Run in CI. ``tests/test_conformance.py`` fits the three-stage 9.7 dB model curve and must get 36 dB.
     - nothing left
   * - DR-8
     - medium
     - One bench that swept 39 steps at both 1 GHz and 6 GHz took 110 s to 220 s a run on an extracted detector, and the mismatch samples and the tail mirror fault would repeat it. CI came to 55 to 85 minutes on 2 cores against a limit of 60.
     - The 1 GHz sweep (range, ripple, current) and the 6 GHz intercept shift are separate benches. The shift bench runs 11 levels over the fitted window, and the mismatch samples run only the 1 GHz bench. Step length follows the VOUT time constant.
     - Planned. One extracted run of each bench is timed as soon as the detector layout exists, and the CI time table is rebuilt from those runs. CI prints the time of each check.
     - ``unbuilt:cell:logdet``

Left open
---------

The review left three choices to the designers. Each is tracked by a pending
row until the part that settles it is built.

* The exact rectifier topology. The plan fixes only an emitter-coupled HBT
  cell whose zero-signal share is subtracted by a mirrored copy. Tracked by
  ``unbuilt:cell:logdet``.
* The replica base bias and its effect on VCE at the fast corner. The
  estimate is 1.45 V to 1.47 V against the 1.5 V ``hbt_vce`` row, so the
  margin is small and the stress bench must settle it. Tracked by
  ``unbuilt:bench:vce``.
* The area of the dummy rings around the capacitor banks, which counts
  against the 60,000 um2 area row. The banks are built (``cap_bank_x8`` takes
  3,760 um2 with its dummy ring), and the study sizes the coupling capacitors
  far below a bank (review of the detector cells change, R3-1): the drawn
  stage takes a pair of 0.2 pF capacitors without dummies, 628 um2 with its
  ring. Tracked by ``logdet:spec:area``.

Cases from the second reading
-----------------------------

A second reading of the plan and the specification raised three more cases.
Nothing was simulated for them, and the parts they concern are not built yet,
so each is a rule that the part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 16

   * - case
     - failing case
     - rule for the part
     - tracked by
   * - 1
     - A transient has no device noise, so the conformance bench cannot see a chain that limits on its own noise. Five 10 dB stages with -58 dBm of input-referred noise put about 89 mV rms at the last tap against a limit near 17 mV (a third of 2 VT), and the simulated range would still read above 40 dB.
     - The review of the detector change (R2-2) replaced this rule, because noise runs of the neutralised chain put 78 to 85 mV rms at the last tap and meeting a third of the knee would cost 14 to 16 dB of gain. The own binding row ``range_1ghz_noise`` runs the conformance bench with the chain's input-referred noise, from a noise analysis of the extracted detector, injected at RFIN, and holds the range at 40 dB at every corner and temperature.
     - ``unbuilt:cell:logdet``
   * - 2
     - The trim bench calibrates at its corner's own supply, so a slope or intercept that moves with VCC is trimmed out. A part whose mirrors lose 4% of tap current from 1.5 V to 1.35 V, trimmed at 1.5 V and used at 1.35 V, has a slope 4% low, but the slow-corner run reads nearly zero.
     - Every trim run simulates the calibration levels and the 27 C intercept reference at 1.5 V, and measures slope and intercept at the corner's supply with the codes so picked.
     - ``unbuilt:trim:slope_and_intercept``
   * - 3
     - The plan gives no target intercept, so no row sees whether the intercept trim works. A reversed intercept code table doubles a 3 dB error, and ``intercept_drift`` cancels it because both of its intercepts use the same codes. The planned reversed-table fault fails only the slope row.
     - The design states a target intercept. The trim bench prints the trimmed 27 C intercept less that target, an own row limits it to the resolution of the trim, and a second planted fault reverses the intercept code table.
     - ``unbuilt:trim:slope_and_intercept``, ``unbuilt:fault:trim_table_reversed``

Review of the detector change
-----------------------------

A schematic-level chain run at the three corners showed the plain 600 ohm
stage missing the intercept shift row by 1.2 to 3.8 dB, and cross-coupled
neutralisation of about 5.5 fF a side bringing it to -1.2 to +1.2 dB with no
extra current. The plan moved to neutralised stages, a folded summing node and
a tail mirror reference at the tails' VDS. A reviewer given the requirements
and the changed plan worked cases with the kit's models and found five faults.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 14

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - tracked by
   * - R2-1
     - high
     - A 5.5 fF cap_cmim neutraliser passes at the tied corners but not at the crossing of fast HBTs and MOS against slow rppd and cap_cmim (1.65 V): the shift is -3.56 dB at -40 C and -3.02 dB at 85 C. The stage relies on a net negative input capacitance, about three times the 1.86 fF Cbc of an Nx = 1 npn13G2, that grows with cmim wcs and shrinks with Cbc. At 4.9 fF the worst case keeps 0.3 dB, less than 1 fF of wiring.
     - The neutraliser is made of npn13G2 junctions so that it follows the HBT corner (``hbt_pair_cn``), it is set on the extracted netlist against the crossings, and the study must find a stage with at least 0.5 dB of margin at every corner, temperature and crossing.
     - Built: ``hbt_pair_cn_x1``, ``_x2``, ``_x4`` through DRC, LVS, extraction and the ring check, with the ``cn_side_a``, ``cn_side_b`` and ``cn_difference`` rows. Planned: the shift bench at both crossings and both temperatures on the extracted detector.
     - ``unbuilt:cell:logdet``, ``unbuilt:study:crossings``
   * - R2-2
     - high
     - The own row that the second reading planned (noise at the last tap under a third of the knee) cannot be met. Noise runs of the neutralised chain give 84.5, 83.4 and 78.2 mV rms at the last tap against 17.2, 13.4 and 20.6 mV (tt, slow, fast). Meeting it costs 14 to 16 dB of gain and the range with it, while the range with the chain's noise injected is 46 to 48 dB.
     - The row becomes ``range_1ghz_noise``: the conformance bench with the extracted detector's input-referred noise injected at RFIN as a repeatable transient source, at least 40 dB at every corner and temperature.
     - Planned. The row itself.
     - ``unbuilt:cell:logdet``
   * - R2-3
     - high
     - With the intercept row met, a 6 GHz reading is still 4.2 to 6.0 dB off the 1 GHz line, because the 6 GHz slope is 8% to 12% low. The slope row names no frequency, so a bench that judged it at 1 GHz alone would ease it.
     - A part is calibrated at the frequency where it is used, so the trim bench calibrates and measures at 1 GHz and at 6 GHz and ``slope_after_trim`` holds at both. The slope trim range covers the 6 GHz loss. The shift bench prints the slope ratio and the largest 6 GHz reading error, and the ratio has a stretch row.
     - Planned. ``slope_after_trim`` at 6 GHz and the stretch row ``slope_ratio_6ghz``.
     - ``unbuilt:trim:slope_and_intercept``, ``unbuilt:cell:logdet``
   * - R2-4
     - medium
     - The folded summing node's standing current had no budget. With the bases at 1.17 V at the slow corner a PMOS fold source has 0.18 V of headroom, and a W 80 um, L 0.5 um source carries 315 uA against 364 uA at ss and -40 C, about 20 dB at VOUT. After a 27 C trim the residual is -1.2 to +1.1 dB.
     - A replica fold at the same VDS with a long common-gate device cancels the fold current, and the sizing code budgets the residual over corners, temperatures and supplies against the 27 C, 1.5 V trim point.
     - Run in CI: the sizing model's fold residual against a hand calculation (``tests/test_sizing.py``). Planned: a fold bench over corners, temperatures and supplies.
     - ``unbuilt:cell:logdet``
   * - R2-5
     - medium
     - The detector may be built only of primitives, and neither a lone cap_cmim unit nor a bare dummy npn13G2 is one. A dummy HBT outside a ring would also fail the ring check.
     - A neutralised pair primitive (``hbt_pair_cn_x1``, ``_x2``, ``_x4``) holds its junction capacitors inside its ring and has its own xschem reference and sign-off sweep.
     - Run in CI: the primitives sign-off of the three cells and the ring check on them. Planned: the ring check on the detector GDS.
     - ``unbuilt:cell:logdet``

Review of the detector cells change
-----------------------------------

The sizing study chose five plain neutralised stages, and the plan was changed
to draw the detector as a hierarchy of own cells: stage and tap first, then
bias, then the top schematic with the trim segments and switches. A reviewer
given the requirements, the plan and the study worked cases with the kit's
models and Magic's extraction rules and found four faults. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 14

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - tracked by
   * - R3-1
     - high
     - The study's 2 pF coupling capacitor needs 1,333 um2 of cap_cmim, whose Metal5 plate carries about 13.5 fF to substrate (7.1 aF/um2 and 27.5 aF/um). At 6 GHz the capacitor is 13 ohm against the 550 ohm load, so both plates sit on the driving collector, whose window of 4.25 to 6.0 fF the extracted pair already fills. The shift moves by +4.5 to +6.5 dB. The kit's cap_cmim model has no substrate term, so the study never saw it.
     - Coupling capacitors are sized only for the coupling corner (0.2 to 0.3 pF, about 3 fF of plate), the sizing model carries the plate capacitance and the whole collector budget, stage, tap and next input are placed against each other so that the wiring lies inside the extracted stage, and the study is run again before the stage is drawn. The buffered stage stays the fallback.
     - Run in CI: the own row ``stage_droop`` of ``signoff/logdet.toml`` holds the droop of the extracted ``logdet_stage``, loaded by a second extracted stage and the extracted taps, within the study's window of -0.06 to +0.50 dB; it misses at every corner (1.21 to 2.25 dB) and stands in the pending list with its figure. The study records the capacitance of the drawn stage by part and every attempt on the droop. Outside CI: the chain of extracted cells (``signoff/chain_study.toml``).
     - ``logdet:spec:stage_droop``
   * - R3-2
     - high
     - With the bases at 1.10 V the tail node sits at 0.23 V at the slow corner. A plain 1:1 sg13_lv_nmos mirror (20 um by 0.5 or 1 um) fed 318 uA delivers 274 to 283 uA, 11% to 14% low, and 409 uA against 450 uA at the typical corner. A 10% shortfall costs about 4 dB at the bottom of the range.
     - Each stage's tail mirror has its reference device held at the tail's VDS by a replica above it, and the base bias follows VBE.
     - Run in CI: the own row ``stage_tail`` holds the extracted stage's tail within 2% of eight times its reference at tt, slow and fast and at -40, 27 and 85 C (-0.25 to +0.26% on commit b7a58a7); the reference drain is held by a replica of one side, and a resistor in the replica's emitter takes up its lower current density. ``tests/test_stage.py`` compares the bench's tail with the tail device's own current.
     - nothing left
   * - R3-3
     - medium
     - A seventh tap adds about 200 mV at the top of VOUT, 1.32 V against the 1.15 V ceiling at 1.35 V (1.18 V even from the compressed schematic top). Floor to ceiling holds about 53 dB at 20 mV/dB, so at most about 5 dB is gained, and its fixed 10 dB spacing against stages of 9.8 to 11.2 dB adds up to 0.6 dB of ripple.
     - A seventh tap is taken only with the VOUT budget line counting it, and with the curve lowered by the offset current or the ceiling raised.
     - Planned. ``vout_top_v`` of the conformance bench at the slow corner, and the range row.
     - ``unbuilt:cell:logdet``
   * - R3-4
     - medium
     - A 4-bit slope trim over 1.06 to 1.37 has steps of 2.07%, so the nearer code can be 1.03% off against the 0.4% budgeted. An NMOS switch at the VOUT end has 0.23 V of VGS at the top of the curve and turns off. At the ground end a 10 um by 0.13 um switch has 80 to 88 ohm at the slow MOS corner against a smallest segment of 103 ohm, so code 0111 to 1000 moves by more than one step.
     - The segments sit at the ground end with switches of about 100 um whose on-resistance is in the code table, the slope budget carries the 1% half-step, the span is narrowed by design and never by easing the row, and the segment values come from the extracted chain and the mismatch spread.
     - Planned. The trim picker's tests on the code table (monotonic, nearer code), and ``slope_after_trim`` with its mismatch row.
     - ``unbuilt:trim:slope_and_intercept``, ``unbuilt:trim:mismatch_40``

The reviewer found no fault in the CI time. The detector cells add about 10
minutes of single-core work and the fault line about 22 minutes rather than
12, so the whole run comes to about 50 minutes on two cores.

Review of the buffered direction
--------------------------------

The study's own model keeps the plain stage inside the shift row only for
about 4 to 7 fF on each collector, while 50 uA emitter followers widen that to
5 to 11 fF, so the plan named the buffered stage as the way out for a plain
stage whose extracted collectors carry much over 6 fF. A reviewer read that
direction and found four faults. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 14

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - tracked by
   * - R4-1
     - high
     - Counting every branch that the plan asks for (a reference for each stage tail through its replica, 0.75 mA with mirrors of ratio 4, the replica fold at 0.12 mA, zero-TC tap tails at the fast sheet), the buffered detector draws about 5.2 mA at the fast corner and 85 C against the 5 mA row, and the plain one 4.5 mA.
     - Every branch is budgeted at the fast corner, 85 C and 1.65 V before a stage is chosen. Higher mirror ratios, one reference for the followers, or followers only where they load cut the overhead.
     - Run in CI: the sizing table carries every branch at the fast corner, 85 C and 1.65 V (4.40 mA for the plain chain with tail references at one eighth and tap references at one quarter), checked by hand in ``tests/test_sizing.py``. The study adds 0.66 mA for 50 uA followers, past the row. Run once outside CI: the drawn bias cell and the extracted stage and tap tails give 4.24 mA at the fast corner, 85 C and 1.65 V with the fold still budgeted (detector sizing study, "The bias cell"). Planned: ``supply_current`` on the detector.
     - ``logdet:spec:supply_current``, ``unbuilt:cell:logdet``
   * - R4-2
     - high
     - A 50 uA follower has about 520 ohm of output resistance. With the AC-coupled tap and the coupling plates on its output (about 15 fF) it droops 0.37 to 0.59 dB a stage over the corners, each fF moves the shift by 0.17 to 0.25 dB, and at the slow corner and -40 C it slews at full swing (2.4 V/ns against 3.6 V/ns needed), losing another 0.6 to 1.0 dB of fundamental. Zero-TC follower tails would move the shift by about -0.9 and +0.8 dB at the extreme corners.
     - The follower's output capacitance is in the sizing model, the follower tails are PTAT, and the buffered chain is chosen only after a transient at every corner and crossing. The first lever is a lean plain stage.
     - Run once, outside CI: the study's attempt with 50 uA followers after the extracted stage came inside the droop window only with ideal sinks and no follower wiring, and each fF on a follower output adds 0.05 to 0.10 dB, so the buffered stage was not chosen. In CI: the ``stage_droop`` row on the plain stage.
     - ``logdet:spec:stage_droop``
   * - R4-3
     - medium
     - The followers add about 0.7 dB of noise and their wider bandwidth about 1.1 dB, so the floor rises by about 2 dB, about half of what the range at the slow corner has left after noise.
     - Follower noise and bandwidth are in the noise model, and the range with noise at the slow corner is held before the buffered stage is chosen.
     - Planned. ``range_1ghz_noise`` at the slow corner.
     - ``unbuilt:cell:logdet``
   * - R4-4
     - low
     - The start-up time waits only for the stage tails, so a follower or tap tail that starts late passes.
     - The start-up time waits for the follower and tap tails too.
     - Run in CI: the bias cell's startup bench waits for each of the five stage and six tap references, and the ``startup_removed`` fault fails it. There are no followers. Planned: ``startup_time`` on the top cell.
     - ``logdet:spec:startup_time``
