========================================
Heasly TDC: review of the plan
========================================

1. Findings
===========

The plan was reviewed against the specification before any circuit was
designed. The table below lists each fault that the review showed, with its
failing case, its severity, the fix carried into the plan and the test or run
that covers it. "Corners" marks a cover that lands with the corner and
mismatch closure and the drawn core, "model" one that lands with the
real-number model, and "now" one that runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Mirrors sized for gm/Id of 5 /V needed 0.41 V a source, so the up
       source idling at Vchg sat in triode at ss_cold and a 0.5 ns residual
       lost about 1 LSB.
     - serious
     - Mirrors near gm/Id 12 /V (0.13 V overdrive), matching bought with gate
       area (400 um2 NMOS units, 300 um2 PMOS mirror devices).
     - now: updown bench (30 samples) and stretch bench at ss_cold with
       residuals near 0.5 and 7.5 ns. Corners: a record of each source's
       drain-to-source margin over the Cf range at ss_cold.
   * - 2
     - Stretch-factor split counted 1 ns of comparator delay change as 0.1 %
       (it is 0.39 % of a 256 ns ramp) and had no line for offset change or
       for the random ratio of one stretch unit to eight down units.
     - serious
     - Split redone with the comparator held to 0.25 ns and 0.3 mV of change
       from 0.456 to 0.756 V, mismatch held apart at 400 um2 units.
     - now: stretch bench at three residuals and every corner, and the
       stretch_factor_mismatch row. Model: the comparator delay and offset
       record at 0.456, 0.6 and 0.756 V, from the block runs that feed the
       model.
   * - 3
     - A +5 LSB offset with a discard test of code below 32 let a 3.5 ns
       interval across a clock edge through as a valid code, and every
       interval from about 3.35 to 4 ns leaked.
     - serious
     - Calibration conversion after reset and on request stores the offset K;
       the code is the raw code less K and the discard test uses that.
     - now: main bench, sub-period case across an edge one LSB short of a
       period, every corner. Model: logic bench over the boundary.
   * - 4
     - A start at 0.25 ns and a stop at 1,023.75 ns gave N = 255 and F = 65,
       a raw code of 8,193 that wrapped to 1 and was discarded. The stretch
       limit was shorter than the budgeted ramp.
     - serious
     - Overrange at N of 252 or more and for a stretch over 80 periods, fine
       counter of at least 80 counts, stretch phase bounded at 280 ns.
     - now: the logic's own Icarus test (stop that never comes). Model: logic
       bench at 1,000 ns, 1,008 ns and a missing stop.
   * - 5
     - The models configuration runs no DRC, LVS or extraction, so an open
       Cst unit in the layout would go unseen and the stretch factor would
       stay a schematic figure.
     - serious
     - The drawn core gets its own configuration of kind analog, and the
       models configuration names its layout.
     - Corners: signoff run of the core's configuration (drc, lvs, pex, spec)
       and the planted open Cst unit failing its lvs.
   * - 6
     - The up source's idle node sat at Vchg and joined Cf 150 to 300 mV
       lower at the stop edge, 0.4 to 0.8 LSB that moved with the interval.
     - serious
     - The idle up current goes into a node that a follower holds at the cf
       voltage, with its own stability row.
     - now: follower bench, and the stretch bench's residual of 3.5 ns reached
       with Tff near 4 and near 8 ns (tff_shift_lsb).
   * - 7
     - A 5 fF input pair has about 31 mV of offset at 3 sigma, which either
       gives missing codes below 0.43 ns or pushes the decision under the
       pair's common-mode floor at ss_cold.
     - serious
     - Output offset storage in the preamplifier during precharge, no designed
       offset, replica loads on cst for the 1 to 4 balance.
     - now: noise bench. Corners: stretch bench under mismatch (20 samples)
       at a residual near 0.5 ns.
   * - 8
     - The back window ends on the flop that samples the asynchronous stop,
       which at ss_cold adds about 110 ps (0.9 LSB) for a stop 5 ps before
       the edge, while the front window ends on a settled stage.
     - costs margin
     - Both window-ending flops are of one kind and load, and the error is a
       metastability term of the model and a known limit in the datasheet.
     - Model: code-density run with the term on, and the datasheet note.

2. Cases found later
====================

The cases below were raised after the plan's review, by reading the plan. Each
was checked against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - About 170 pF of gate on vbn charges from 10 uA, so a reset released
       soon after power-up runs the calibration with the sources still
       settling and stores a wrong K. A short reset in a conversion left no
       precharge ahead of calibration.
     - serious
     - After reset the logic runs a full precharge, then the calibration
       conversion, then a precharge before ready, and retries a calibration
       that ends in overrange. Reset must be held 10 us after the supplies
       start to rise, from the power-up settling of the sources.
     - now: main bench (supplies ramped from zero, reset released at 10 us)
       and the logic's Icarus test of the sequence after reset.
