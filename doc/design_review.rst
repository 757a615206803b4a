Design review
=============

The design review of the plan found eight faults in the architecture plan
before any design work started. Every one of them changed the plan, and some
changed the locked specification, but no limit was eased. The table gives each
finding with its failing case and key numbers, its severity, the fix, and the
test or run that covers it. The detector, the sizing code, the conformance
fit, the startup bench and the trims are not built yet, so no cover has run and
nearly all are planned. The last column names the row of the pending list that
tracks that later work. If you take up one of those steps, the cover column
gives the test you must add with it.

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
     - Planned. The sizing model must match an ngspice AC run of one stage within 10%, and a test patch that probes one collector must fail that comparison.
     - ``unbuilt:study:sizing``
   * - DR-2
     - high
     - With 16 dB stages the chain has 77 dB of gain and a noise figure near 17 dB, so stages 4 and 5 limit on their own noise and their taps are at full scale with no input. Even with 10 dB stages about one tap is on at zero input, which puts the input-referred floor near -58 dBm.
     - The sizing code budgets the noise at every tap, keeps it below about a third of the rectifier knee at the last tap, and states the input-referred floor.
     - Planned. An ngspice noise run of the chain is compared with the sizing model at one point, and the conformance bench prints ``vout_floor_v``.
     - ``unbuilt:study:sizing``, ``unbuilt:cell:logdet``
   * - DR-3
     - high
     - The VOUT budget of 1.0 V above a 0.15 V floor left out the standing currents that the plan itself puts on the summing node. These are a pure PTAT intercept compensation (174 mV at 27 C and 207 mV at 85 C), the zero-signal share of the rectifiers and the noise pedestal. At the slow corner and 1.35 V the top of the curve reached 1.24 V to 1.36 V against a ceiling near 1.15 V, and the range fell to about 35 dB.
     - The compensation current is PTAT less zero-TC, equal at 27 C, so it adds nothing to VOUT at 27 C. A mirrored copy subtracts the zero-signal share of the rectifiers. The sizing code carries floor, top and ceiling at 1.35 V.
     - Planned. ``range_1ghz`` at the slow corner, ``vout_floor_v`` and ``vout_top_v`` from the conformance bench, and the fast and hot crossing at 1.35 V.
     - ``unbuilt:study:sizing``, ``logdet:*``, ``unbuilt:study:crossings``
   * - DR-4
     - high
     - The PTAT core was the only reference. After a trim at 27 C, a PTAT tap current moves the slope by -22% at -40 C and by 19% at 85 C, and a VBE/R current moves it by about 7% each way. The row allows 3%.
     - A zero-TC current sets the rectifier tails. It is VBE/R1 plus delta-VBE/R2, with both resistors in rppd and R1 near 5.2 R2.
     - Planned. An own row at the schematic stage holds the slope at -40 C and 85 C within 2% of its 27 C value, and ``slope_after_trim`` runs at every corner.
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
     - Planned. ``startup_time`` and ``startup_branch`` at every corner and temperature, and the ``startup_removed`` fault, which must fail ``startup_time``.
     - ``logdet:*``, ``unbuilt:cell:logdet``, ``unbuilt:fault:startup_removed``
   * - DR-7
     - medium
     - The range was defined by a minimax line, which tilts to take in a compressed point at each end. On numpy model curves it credited 40 dB where the least-squares line, which gives the reported slope, allows 36 dB. Its slope was 3.6% to 5.4% off.
     - The range is the widest run whose points all lie within +-1 dB of the least-squares line fitted over its central 40 dB.
     - Planned. A unit test of the conformance fit on the three-stage 9.7 dB model curve, which must give 36 dB.
     - ``unbuilt:study:successive_model``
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
  against the 60,000 um2 area row. Tracked by ``unbuilt:cell:cap_bank``.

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
